# Pictures of the device tables (devices/plot.tcl -> devices/plots/*.svg).
# The committed SVGs are held against the tables three ways: every picture has the
# curves it should, each with every reachable density; a fresh run writes the same
# bytes; and the numbers gnuplot drew are the CSV rows' numbers, in the units the
# axes name.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

set devs {sg13_hv_nmos sg13_hv_pmos}
set pics {id_vgs vgs_density gmw_density gmid_density gmgds_density ft_density
    cggwl_density cj_density vth_l corners_gmid corners_ft corners_gmgds}
set committed [ilma::root devices plots]
set pi [expr {acos(-1)}]

# The CSVs read directly (not through ilma::table), so that the test does not share
# the plotting script's reader.
proc csvrows {dev corner temp} {
    if {$corner eq "mos_tt" && $temp == 27} {
        set f [ilma::root devices $dev.csv]
    } else {
        set f [ilma::root devices corners ${dev}_${corner}_${temp}C.csv]
    }
    return [ilma::csv_read $f]
}
# lengths of a table in um, ascending, and the number of reachable rows at each
proc reach {dev corner temp} {
    set n [dict create]
    foreach r [csvrows $dev $corner $temp] {
        set l [expr {[dict get $r L] * 1e6}]
        set k [format %.4g $l]
        if {![dict exists $n $k]} { dict set n $k 0 }
        if {[dict get $r region] ne "unreach"} { dict incr n $k }
    }
    set out {}
    foreach k [lsort -real [dict keys $n]] { lappend out $k [dict get $n $k] }
    return $out
}

# The curves a picture must hold, in drawing order: {legend points}, legend "" for a
# curve without a key entry. Legends of L are matched by number ("L = 4.0 um" = 4).
proc expected {pic} {
    set out {}
    switch -glob -- $pic {
        cj_density {
            foreach dev $::devs {
                foreach {l n} [reach $dev mos_tt 27] { lappend out [list "L $l" $n] [list "" $n] }
            }
        }
        vth_l {
            foreach dev $::devs {
                foreach s {{tt 27} {ss 27} {ff 27} {sf 27} {fs 27} {tt -40} {tt 85}} {
                    lappend out [list "[lindex $s 0] [lindex $s 1] C" 4]
                }
            }
        }
        corners_* {
            foreach dev $::devs {
                foreach c {mos_tt mos_ss mos_ff mos_sf mos_fs} {
                    lappend out [list $c [lindex [reach $dev $c 27] 3]]
                }
                foreach t {-40 27 85} {
                    lappend out [list "$t C" [lindex [reach $dev mos_tt $t] 3]]
                }
            }
        }
        default {
            foreach dev $::devs {
                foreach {l n} [reach $dev mos_tt 27] { lappend out [list "L $l" $n] }
            }
        }
    }
    return $out
}

# The plotted curves of a gnuplot SVG, in order: {legend vertices}. gnuplot puts each
# plotted curve in its own group <g id="gnuplot_plot_NNx">, with its key entry (text and
# a two-vertex sample line) first; the group closes with a tab-indented </g> right
# after the </g> of its last style group (its key text sits in a group of its own).
proc curves {svg} {
    set out {}
    set at 0
    while {[set s [string first {<g id="gnuplot_plot_} $svg $at]] >= 0} {
        set e [string first "</g>\n\t</g>" $svg $s]
        if {$e < 0} { error "curve group at $s is not closed" }
        set g [string range $svg $s $e]
        set at $e
        set p [string first <path $g]
        set legend ""
        regexp {<text>([^<]*)</text>} [string range $g 0 $p] -> legend
        set nv 0
        foreach {- d} [regexp -all -inline {<path[^>]* d='([^']*)'} $g] {
            incr nv [llength [regexp -all -inline {[ML]\s*-?[0-9.]+,-?[0-9.]+} $d]]
        }
        if {$legend ne ""} { incr nv -2 }
        lappend out [list $legend $nv]
    }
    return $out
}

proc legend_ok {want got} {
    if {[regexp {^L (\S+)$} $want -> l]} {
        return [expr {[regexp {^L = ([0-9.]+) um$} $got -> g] && abs($g - $l) < 1e-6}]
    }
    return [expr {$want eq $got}]
}

proc slurpb {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }

ilma::test "plots: every picture is a plain SVG with its curves, each with every reachable density" {
    foreach pic $pics {
        set f [file join $committed $pic.svg]
        ilma::expect {[file exists $f]} "$f missing (tclsh devices/plot.tcl)"
        set t [slurpb $f]
        ilma::expect {[string match {<?xml*<svg*} [string range $t 0 300]] && [string match *</svg>* [string range $t end-20 end]]} "$pic is not a whole SVG"
        ilma::expect {[file size $f] < 80000} "$pic is [file size $f] bytes"
        ilma::expect {[string first <script $t] < 0 && ![regexp {onload|onclick|gnuplot_svg\.js} $t]} "$pic carries JavaScript"
        ilma::expect {[string first /work/ $t] < 0 && [string first build/run $t] < 0} "$pic holds a path of the machine"
        foreach w {sg13_hv_nmos sg13_hv_pmos {|Vds| = 1.1 V} {W = 5 um} {27 C}} {
            ilma::expect {[string first $w $t] >= 0} "$pic does not say '$w'"
        }
        set want [expected $pic]
        set got [curves $t]
        ilma::expect {[llength $got] == [llength $want]} "$pic: [llength $got] curves, expected [llength $want]"
        foreach w $want g $got {
            lassign $w wl wn
            lassign $g gl gn
            ilma::expect {[legend_ok $wl $gl]} "$pic: legend '$gl', expected '$wl'"
            ilma::expect {$gn == $wn} "$pic '$gl': $gn points drawn, the table has $wn"
        }
    }
    # no stale picture lies next to them
    set there [lsort [lmap f [glob -nocomplain -directory $committed *.svg] {file rootname [file tail $f]}]]
    ilma::expect {$there eq [lsort $pics]} "devices/plots holds $there"
}

set fresh [ilma::root build run plots_test]
set ran "plot.tcl did not run in the case above"
ilma::test "plots: plot.tcl -out writes the committed SVGs byte for byte" {
    file delete -force $fresh
    # an error of plot.tcl is one line on stderr; a "nokit" one leads it, for NOKIT
    if {[catch {exec tclsh [ilma::root devices plot.tcl] -out $fresh} msg]} { set ran $msg; error $msg }
    set ran ""
    foreach pic $pics {
        set a [file join $committed $pic.svg]; set b [file join $fresh $pic.svg]
        ilma::expect {[file exists $b]} "plot.tcl wrote no $pic.svg"
        ilma::expect {[slurpb $a] eq [slurpb $b]} "$pic.svg differs from the committed copy (tclsh devices/plot.tcl)"
    }
    set n [llength [glob -nocomplain -directory $fresh *.svg]]
    ilma::expect {$n == [llength $pics]} "plot.tcl wrote $n SVGs"
}

# A data file of the run folder as {header-columns blocks}; a block is a list of rows,
# a row a list of fields.
proc datafile {f} {
    set t [ilma::slurp $f]
    set cols {}
    foreach line [split $t \n] {
        if {[string match "# L_um *" $line]} { set cols [lrange $line 1 end] }
    }
    set blocks {}
    foreach b [split [string map [list \n\n\n \x01] [string trim $t]] \x01] {
        set rows {}
        foreach line [split $b \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lappend rows $line
        }
        lappend blocks $rows
    }
    return [list $cols $blocks]
}
proc field {cols row name} {
    set i [lsearch -exact $cols $name]
    if {$i < 0} { error "no column $name in the data file ($cols)" }
    return [lindex $row $i]
}

ilma::test "plots: the numbers drawn are the CSV rows' numbers, in the axes' units" {
    # the data files are those of the run above; its failure (or nokit) is this one's
    if {$ran ne ""} { error $ran }
    set run [ilma::root build run plots]
    # {device corner temp L-index density-index}: the brief's point (nmos 0.45 um,
    # 1.5 uA/um), a long pmos at another corner, a hot nmos
    foreach p {{sg13_hv_nmos mos_tt 27 0 20} {sg13_hv_pmos mos_ss 27 3 12} {sg13_hv_nmos mos_tt 85 1 30}} {
        lassign $p dev corner temp li k
        lassign [datafile [file join $run ${dev}_${corner}_${temp}C.dat]] cols blocks
        set csv [csvrows $dev $corner $temp]
        set r [lindex $csv [expr {$li * 41 + $k}]]
        dict with r {}
        set at "$dev $corner $temp C L=$L Id/W=[expr {$Id / $W}]"
        ilma::expect {[llength $blocks] == 4} "$at: [llength $blocks] blocks"
        # every reachable density is in the file
        set n 0
        foreach q $csv { if {abs([dict get $q L] - $L) < 1e-12 && [dict get $q region] ne "unreach"} { incr n } }
        set rows [lindex $blocks $li]
        ilma::expect {[llength $rows] == $n} "$at: [llength $rows] rows in block $li, the CSV has $n"
        set row ""
        foreach q $rows {
            if {abs([field $cols $q density_uA_um] / ($Id / $W) - 1) < 1e-4} { set row $q }
        }
        ilma::expect {$row ne ""} "$at: no row at this density in the data file"
        # A/m = uA/um, S/m = uS/um, F/m^2 x 1e3 = fF/um^2, F/m x 1e9 = fF/um
        foreach {name want} [list \
            L_um [expr {$L * 1e6}] \
            Vgs_V $Vgs \
            gm_W_uS_um [expr {$gm / $W}] \
            gm_ID_1_V [expr {$gm / $Id}] \
            gm_gds_V_V [expr {$gm / $gds}] \
            fT_GHz [expr {$gm / (2 * $pi * $Cgg) / 1e9}] \
            Cgg_WL_fF_um2 [expr {$Cgg / ($W * $L) * 1e3}] \
            Cjd_W_fF_um [expr {$Cjd / $W * 1e9}] \
            Cjs_W_fF_um [expr {$Cjs / $W * 1e9}]] {
            ilma::near [field $cols $row $name] $want 1e-4 "$at $name"
        }
    }
    # Vth at 1 uA/um: the plotted value against the project's lookup, which
    # interpolates in log density by its own code
    foreach dev $devs {
        lassign [datafile [file join $run vth_l_$dev.dat]] - blocks
        foreach s {{mos_tt 27} {mos_ss 27} {mos_ff 27} {mos_sf 27} {mos_fs 27} {mos_tt -40} {mos_tt 85}} b $blocks {
            lassign $s corner temp
            ilma::expect {[llength $b] == 4} "$dev $s: [llength $b] lengths in the Vth data"
            foreach row $b {
                lassign $row l v
                set q [ilma::table::at_density $dev [expr {$l * 1e-6}] 1.0 -corner $corner -temp $temp]
                ilma::near $v [dict get $q Vth] 2e-5 "$dev $s L=$l Vth"
            }
        }
    }
}
