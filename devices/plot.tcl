#!/usr/bin/env tclsh
# Pictures of the device tables (brief item 1, the plots of the course notes' Matlab
# part), drawn by gnuplot from Tcl:
#
#   tclsh devices/plot.tcl ?-out DIR?      (default DIR devices/plots, the committed copies)
#
# Tcl reads the tables through ilma::table, writes one data file per table and one
# gnuplot script per picture into build/run/plots/, runs gnuplot there and copies the
# SVGs to DIR. The data files stay in the run folder: tests/test_plots.tcl holds their
# numbers against the CSV rows, and the committed SVGs against a fresh run.
#
# At mos_tt, 27 C, nmos | pmos side by side, one curve per L (x: Id/W, log):
#   id_vgs (Id/W against Vgs), vgs_density, gmw_density, gmid_density,
#   gmgds_density, ft_density, cggwl_density, cj_density (Cjd solid, Cjs dashed);
# vth_l: Vth against L at 1 uA/um, the five corners at 27 C and tt at -40 and 85 C;
# corners_gmid, corners_ft, corners_gmgds: at L = 2 x min, four panels (nmos and
# pmos, across the corners at 27 C and across temperature at tt).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

namespace eval ilma::plot {
    variable devs [ilma::table::devices]
    # Styles are keyed by the multiple of the kit minimum, not by L in um, so that the
    # nmos 0.45 um and the pmos 0.40 um curve (both the shortest) look alike, and a
    # colour means the same length class in every picture. Corners and temperatures
    # get colours of their own so that no corner curve is mistaken for a length.
    variable lmult {1 2 4 10}
    variable lcolour {1 #d62728 2 #ff7f0e 4 #2ca02c 10 #1f77b4}
    variable ccolour {mos_tt #000000 mos_ss #7b3294 mos_ff #e7298a mos_sf #8c6d31 mos_fs #17becf}
    # temperatures at tt are dashed: tt at 27 C is the same curve as in the corner
    # panel, so it keeps the corner panel's solid black
    variable tcolour {-40 #3366cc 27 #000000 85 #cc3311}
    variable lw 2
    # the L of the corner pictures: the length a designer reaches for first, where
    # both gain and speed are still useful
    variable cmult 2
    # Vth is read at one density, in weak-to-moderate inversion for every L; the
    # table has no row at exactly 1 uA/um (0.946 and 1.19 are its neighbours), so
    # Vth is interpolated in log density between them.
    variable vth_density 1.0
    # ~900 px is what a markdown page shows; 2 panels wide, 1 or 2 high
    variable size2 {900 420}
    variable size4 {900 760}
    variable font "sans,11"
    # every density picture spans the same decades, so two pictures compare by eye
    variable xrange {0.01 200}
    # columns of the data files (gnuplot counts from 1); units as plotted
    variable cols {L_um density_uA_um Vgs_V gm_W_uS_um gm_ID_1_V gm_gds_V_V fT_GHz
        Cgg_WL_fF_um2 Cjd_W_fF_um Cjs_W_fF_um region}
    variable cond "|Vds| = 1.1 V, W = 5 um"
}

proc ilma::plot::col {name} {
    variable cols
    set i [lsearch -exact $cols $name]
    if {$i < 0} { error "no data column $name" }
    return [expr {$i + 1}]
}

# The data file of one table: one gnuplot block (index) per length, ascending, rows in
# density order; unreachable points are left out (they have no values). Five digits:
# more than a picture resolves, few enough to keep the files small and stable.
proc ilma::plot::table_data {run dev corner temp} {
    variable cols
    set rows [ilma::table::rows [ilma::table::path $dev $corner $temp]]
    set blocks [dict create]
    foreach r $rows {
        if {[dict get $r region] eq "unreach"} continue
        dict with r {}
        # SI in the table: A/m is uA/um, S/m is uS/um, F/m2 x 1e3 is fF/um2,
        # F/m x 1e9 is fF/um
        set line [format "%.4g %.5g %.5g %.5g %.5g %.5g %.5g %.5g %.5g %.5g %s" \
            [expr {$L * 1e6}] [expr {$Id / $W}] $Vgs [expr {$gm / $W}] [expr {$gm / $Id}] \
            [expr {$gm / $gds}] [expr {$gm / (2 * acos(-1) * $Cgg) / 1e9}] \
            [expr {$Cgg / ($W * $L) * 1e3}] [expr {$Cjd / $W * 1e9}] [expr {$Cjs / $W * 1e9}] $region]
        dict lappend blocks [format %.4g [expr {$L * 1e6}]] $line
    }
    set ls [lsort -real [dict keys $blocks]]
    if {[llength $ls] != 4} { error "$dev $corner $temp C: [llength $ls] lengths, expected 4" }
    set t "# $dev $corner ${temp} C, |Vds| = 1.1 V, W = 5 um; one block per L: [join $ls { }] um\n"
    append t "# [join $cols { }]\n"
    set sep ""
    foreach l $ls {
        append t $sep [join [dict get $blocks $l] \n] \n
        set sep \n\n
    }
    set f [data_name $dev $corner $temp]
    ilma::write [file join $run $f] $t
    return [list $f $ls]
}

# L in um as the legends give it: the table lengths with one decimal at least
# (4.0, not 4), so that 0.4 and 4.0 read as the tenfold they are.
proc ilma::plot::lfmt {l} {
    if {$l == round($l)} { return [format %.1f $l] }
    return [format %g $l]
}

proc ilma::plot::data_name {dev corner temp} { return ${dev}_${corner}_${temp}C.dat }

# Vth at `density` (A/m) at one L from a table's rows, linear in Vth, log in density,
# between the two rows that bracket it.
proc ilma::plot::vth_at {rows L density} {
    set prev {}
    foreach r $rows {
        if {abs([dict get $r L] - $L) > 1e-3 * $L || [dict get $r region] eq "unreach"} continue
        set d [expr {[dict get $r Id] / [dict get $r W]}]
        if {$prev ne "" && $d >= $density} {
            lassign $prev d0 v0
            set t [expr {log($density / $d0) / log($d / $d0)}]
            return [expr {(1 - $t) * $v0 + $t * [dict get $r Vth]}]
        }
        set prev [list $d [dict get $r Vth]]
    }
    error "no rows bracket $density A/m at L=$L"
}

# The Vth-vs-L data of one device: one block per curve, in the order of `sets`.
proc ilma::plot::vth_data {run dev sets} {
    variable vth_density
    set t "# $dev Vth (V) at Id/W = $vth_density uA/um (interpolated in log density), |Vds| = 1.1 V\n"
    append t "# blocks: [join [lmap s $sets {join $s @}] { }]\n# L_um Vth_V\n"
    set sep ""
    foreach s $sets {
        lassign $s corner temp
        set rows [ilma::table::rows [ilma::table::path $dev $corner $temp]]
        set ls [lsort -real -unique [lmap r $rows {dict get $r L}]]
        append t $sep
        foreach l $ls {
            append t [format "%.4g %.5g\n" [expr {$l * 1e6}] [vth_at $rows $l $vth_density]]
        }
        set sep \n\n
    }
    set f vth_l_$dev.dat
    ilma::write [file join $run $f] $t
    return $f
}

# gnuplot's head of one picture: plain SVG (no mouse JavaScript, fixed size) and
# noenhanced text, or the underscores of the device names would become subscripts.
proc ilma::plot::head {svg size title rows} {
    variable font
    variable lcolour
    variable ccolour
    variable tcolour
    variable lw
    lassign $size w h
    set g "reset\nset terminal svg size $w,$h font \"$font\" noenhanced\n"
    append g "set output '$svg'\nset grid xtics ytics lc rgb '#d0d0d0' lw 1 dt solid\nset xtics nomirror\nset ytics nomirror\n"
    append g "set key noopaque nobox samplen 2.5 spacing 1.1\n"
    # numbered styles (1.. by L multiple, 21.. by corner, 31.. by temperature), set
    # the same in every script, are what keeps a curve's look the same across files
    set i 0
    foreach {m c} $lcolour { append g "set style line [incr i] lc rgb '$c' lw $lw dt solid\n" }
    set i 20
    foreach {k c} $ccolour { append g "set style line [incr i] lc rgb '$c' lw $lw dt solid\n" }
    set i 30
    foreach {k c} $tcolour {
        set dt [expr {$k == 27 ? "solid" : "(8,4)"}]
        append g "set style line [incr i] lc rgb '$c' lw $lw dt $dt\n"
    }
    # the margins are fixed in screen units so that the panels of every picture line
    # up and a long tic label never shifts one panel against the other
    if {$rows == 1} {
        append g "set multiplot layout 1,2 title \"$title\" font \"sans,12\" margins 0.08,0.985,0.13,0.86 spacing 0.08,0\n"
    } else {
        append g "set multiplot layout 2,2 title \"$title\" font \"sans,12\" margins 0.08,0.985,0.07,0.915 spacing 0.08,0.1\n"
    }
    return $g
}

proc ilma::plot::lstyle {m} {
    variable lmult
    return [expr {[lsearch -exact $lmult $m] + 1}]
}
proc ilma::plot::cstyle {corner} {
    variable ccolour
    return [expr {[lsearch -exact [dict keys $ccolour] $corner] + 21}]
}
proc ilma::plot::tstyle {temp} {
    variable tcolour
    return [expr {[lsearch -exact [dict keys $tcolour] $temp] + 31}]
}

# Axis settings of one panel. ylog 1: log y axis; yr {lo hi} or {} for gnuplot's own.
proc ilma::plot::axes {xlabel ylabel xlog ylog yr {xr {}}} {
    set g ""
    append g [expr {$xlog ? "set logscale x\nset format x '%g'\n" : "unset logscale x\nset format x '%g'\n"}]
    append g [expr {$ylog ? "set logscale y\nset format y '%g'\n" : "unset logscale y\nset format y '%g'\n"}]
    append g "set mxtics default\nset mytics default\n"
    append g "set xlabel \"$xlabel\"\nset ylabel \"$ylabel\"\n"
    if {[llength $xr]} { append g "set xrange \[[lindex $xr 0]:[lindex $xr 1]\]\n" } else { append g "set autoscale x\n" }
    if {[llength $yr]} { append g "set yrange \[[lindex $yr 0]:[lindex $yr 1]\]\n" } else { append g "set autoscale y\n" }
    return $g
}

# One panel of a quantity against density (or Vgs), one curve per L of a table.
proc ilma::plot::lpanel {file ls title xcol ycol key} {
    variable lmult
    set g "set title \"$title\"\nset key $key\n"
    set p {}
    foreach l $ls m $lmult i {0 1 2 3} {
        lappend p "'$file' index $i using $xcol:$ycol with lines ls [lstyle $m] title 'L = [lfmt $l] um'"
    }
    append g "plot [join $p ", \\\n     "]\n"
    return $g
}

proc ilma::plot::main {argv} {
    variable devs
    variable lmult
    variable xrange
    variable size2
    variable size4
    variable cond
    variable cmult
    variable vth_density
    variable ccolour
    variable tcolour
    set out [ilma::root devices plots]
    foreach {k v} $argv {
        switch -- $k {
            -out { set out [file normalize $v] }
            default { error "unknown option \"$k\"; usage: tclsh devices/plot.tcl ?-out DIR?" }
        }
    }
    if {[llength $argv] % 2} { error "option [lindex $argv end] has no value; usage: tclsh devices/plot.tcl ?-out DIR?" }
    set run [ilma::rundir plots]
    if {[string first $run/ $out/] == 0} { error "-out $out lies inside the run folder $run, which each run empties" }
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (make setup installs gnuplot-nox)" }

    set corners [ilma::table::corners]
    set temps [ilma::table::temps]
    # the tables every picture reads: tt 27 C at every L, the other corners at 27 C
    # and tt at the other temperatures for the corner pictures
    set sets [list {mos_tt 27}]
    foreach c $corners { if {$c ne "mos_tt"} { lappend sets [list $c 27] } }
    foreach t $temps { if {$t != 27} { lappend sets [list mos_tt $t] } }
    foreach dev $devs {
        foreach s $sets {
            lassign [table_data $run $dev {*}$s] f ls
            set data($dev,[join $s @]) $f
            set lens($dev) $ls
        }
    }
    set pics {}
    set xr $xrange
    set dx "Id/W (uA/um)"
    set tt "mos_tt, 27 C, $cond"

    # --- quantity vs density (or Vgs) at tt 27 C, nmos | pmos, one curve per L ---
    # Log y where the quantity spans decades: Id/W (read off in uA/um, rather than the
    # notes' log10(Id) in A), gm/W and fT (3 to 4 decades over the density sweep, a
    # linear axis would flatten the low end), gm/gds in V/V (the unit the device
    # README and the lookup quote, on the log axis the notes' dB give).
    # name  title  xcol  ycol  xlabel  ylabel  xlog ylog yrange key(nmos) key(pmos)
    set specs [list \
        id_vgs "Id/W vs Vgs" Vgs_V density_uA_um "Vgs (V)" "Id/W (uA/um)" 0 1 {0.01 200} \
            {bottom right} {bottom right} \
        vgs_density "Vgs vs Id/W" density_uA_um Vgs_V $dx "Vgs (V)" 1 0 {0 3.5} \
            {top left} {top left} \
        gmw_density "gm/W vs Id/W" density_uA_um gm_W_uS_um $dx "gm/W (uS/um)" 1 1 {0.1 300} \
            {top left} {top left} \
        gmid_density "gm/ID vs Id/W" density_uA_um gm_ID_1_V $dx "gm/ID (1/V)" 1 0 {0 30} \
            {bottom left} {bottom left} \
        gmgds_density "Intrinsic gain gm/gds vs Id/W" \
            density_uA_um gm_gds_V_V $dx "gm/gds (V/V)" 1 1 {0.5 10000} \
            {bottom left} {bottom left} \
        ft_density "fT = gm/(2 pi Cgg) vs Id/W" density_uA_um fT_GHz $dx "fT (GHz)" 1 1 {0.003 30} \
            {top left} {top left} \
        cggwl_density "Cgg/(W L) vs Id/W (Cgg with overlaps)" density_uA_um Cgg_WL_fF_um2 $dx "Cgg/(W L) (fF/um^2)" 1 0 {0 6} \
            {bottom right} {bottom right} \
    ]
    # the steep right ends of the gain curves are the bias, not the device: a reader
    # should not size from them
    set notes [dict create gmgds_density \
        "right ends: Vdsat nears |Vds| = 1.1 V"]
    foreach {name what xq yq xlabel ylabel xlog ylog yr k1 k2} $specs {
        set g [head $name.svg $size2 "$what: $tt" 1]
        set xrr [expr {$xq eq "Vgs_V" ? {0 3.5} : $xr}]
        append g [axes $xlabel $ylabel $xlog $ylog $yr $xrr]
        if {[dict exists $notes $name]} {
            append g "set label 1 \"[dict get $notes $name]\" at graph 0.97, graph 0.93 right front\n"
        }
        foreach dev $devs key [list $k1 $k2] {
            append g [lpanel $data($dev,mos_tt@27) $lens($dev) $dev [col $xq] [col $yq] $key]
        }
        append g "unset label 1\nunset multiplot\n"
        ilma::write [file join $run $name.gp] $g
        lappend pics $name
    }

    # --- junction capacitances: Cjd solid, Cjs dashed, one colour per L ---
    set g [head cj_density.svg $size2 "Cjd/W (solid), Cjs/W (dashed) vs Id/W: $tt" 1]
    append g [axes $dx "Cjd/W, Cjs/W (fF/um)" 1 0 {0 0.5} $xr]
    foreach dev $devs {
        set f $data($dev,mos_tt@27)
        append g "set title \"$dev\"\nset key bottom right\n"
        # with Vdb and Vsb fixed and AD = AS = W x 0.34 um for every L, the junctions
        # see neither the gate nor L: the four L lie on top of each other, and the
        # label says so rather than leaving three legend entries unexplained
        append g "set label 1 \"all four L coincide: Vdb = 1.1 V (Cjd), Vsb = 0 (Cjs)\" at graph 0.03, graph 0.93 front\n"
        set p {}
        foreach l $lens($dev) m $lmult i {0 1 2 3} {
            lappend p "'$f' index $i using [col density_uA_um]:[col Cjd_W_fF_um] with lines ls [lstyle $m] title 'L = [lfmt $l] um'"
            lappend p "'$f' index $i using [col density_uA_um]:[col Cjs_W_fF_um] with lines ls [lstyle $m] dt (8,4) notitle"
        }
        append g "plot [join $p ", \\\n     "]\n"
        append g "unset label 1\n"
    }
    append g "unset multiplot\n"
    ilma::write [file join $run cj_density.gp] $g
    lappend pics cj_density

    # --- Vth vs L at one density: corners at 27 C, tt at the other temperatures ---
    set vsets {}
    foreach c [dict keys $ccolour] { lappend vsets [list $c 27] }
    foreach t $temps { if {$t != 27} { lappend vsets [list mos_tt $t] } }
    set g [head vth_l.svg $size2 "Vth vs L at Id/W = $vth_density uA/um (interpolated in log Id/W), $cond" 1]
    # one y range for both panels, so that the nmos and pmos thresholds compare by eye;
    # L on a log axis, as the lengths are 1, 2, 4, 10 x min (a linear one crowds three
    # of the four into its first third)
    append g [axes "L (um)" "Vth (V)" 1 0 {0.45 0.8} {0.3 6}]
    foreach dev $devs key {{top right} {bottom right}} {
        set f [vth_data $run $dev $vsets]
        append g "set title \"$dev\"\nset key $key maxrows 4 samplen 2\n"
        append g "set xtics ([join [lmap l $lens($dev) {format {"%s" %s} [lfmt $l] $l}] {, }])\nunset mxtics\n"
        set p {}
        foreach s $vsets i [lsearch -all $vsets *] {
            lassign $s c t
            set ls [expr {$t == 27 ? [cstyle $c] : [tstyle $t]}]
            lappend p "'$f' index $i using 1:2 with linespoints ls $ls pt 7 ps 0.5 title '[string range $c 4 end] $t C'"
        }
        append g "plot [join $p ", \\\n     "]\n"
    }
    append g "unset multiplot\n"
    ilma::write [file join $run vth_l.gp] $g
    lappend pics vth_l

    # --- one L (2 x min) across corners and temperatures ---
    set li [lsearch -exact $lmult $cmult]
    set cspecs [list \
        corners_gmid gm_ID_1_V "gm/ID (1/V)" 0 {0 40} {bottom left} {graph 0.97, graph 0.93} \
        corners_ft fT_GHz "fT (GHz)" 1 {0.01 20} {top left} {graph 0.97, graph 0.07} \
        corners_gmgds gm_gds_V_V "gm/gds (V/V)" 1 {0.5 3000} {bottom left} {graph 0.97, graph 0.93} \
    ]
    foreach {name yq ylabel ylog yr key note} $cspecs {
        set lt "L = [lfmt [lindex $lens(sg13_hv_nmos) $li]] um (nmos), [lfmt [lindex $lens(sg13_hv_pmos) $li]] um (pmos)"
        set g [head $name.svg $size4 "[lindex [split $ylabel] 0] vs Id/W at $lt, $cond" 2]
        append g [axes $dx $ylabel 1 $ylog $yr $xr]
        foreach dev $devs {
            set l [lfmt [lindex $lens($dev) $li]]
            append g "set title \"$dev, L = $l um: MOS corners at 27 C\"\nset key $key\n"
            # at a fixed density the corners' Vth shifts cancel out; without the note
            # one visible curve would leave four legend entries unexplained
            append g "set label 1 \"at a fixed Id/W the corners nearly coincide\" at $note right front\n"
            set p {}
            foreach c [dict keys $ccolour] {
                lappend p "'$data($dev,$c@27)' index $li using [col density_uA_um]:[col $yq] with lines ls [cstyle $c] title '$c'"
            }
            append g "plot [join $p ", \\\n     "]\n"
            append g "unset label 1\nset title \"$dev, L = $l um: mos_tt across temperature\"\n"
            set p {}
            foreach t [dict keys $tcolour] {
                lappend p "'$data($dev,mos_tt@$t)' index $li using [col density_uA_um]:[col $yq] with lines ls [tstyle $t] title '$t C'"
            }
            append g "plot [join $p ", \\\n     "]\n"
        }
        append g "unset multiplot\n"
        ilma::write [file join $run $name.gp] $g
        lappend pics $name
    }

    # one gnuplot for all pictures, in the run folder, so that the scripts name their
    # data files relatively and nothing of the run folder's path reaches an SVG
    set here [pwd]
    cd $run
    set rc [catch {exec gnuplot {*}[lmap p $pics {string cat $p .gp}] 2>@1} msg]
    cd $here
    ilma::write [file join $run gnuplot.log] $msg
    # a gnuplot warning (an empty range, a missing block) means a wrong picture
    if {$rc || [string trim $msg] ne ""} { error "gnuplot: [string range $msg 0 600] (scripts in $run)" }
    file mkdir $out
    foreach p $pics {
        file copy -force [file join $run $p.svg] [file join $out $p.svg]
        puts [format "%-20s %6d bytes" $p.svg [file size [file join $out $p.svg]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ilma::main plot.tcl { ilma::plot::main $argv }
}
