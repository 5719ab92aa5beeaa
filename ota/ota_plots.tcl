#!/usr/bin/env tclsh
# The OTA datasheet's pictures, drawn by gnuplot from Tcl:
#   tclsh ota/ota_plots.tcl ?-res DIR? ?OUTDIR?
# DIR: the bench results (default ILMA_RES, else build/ota/res); OUTDIR: where the SVGs go
# (default ota/plots, the committed copies; ota/ota_datasheet.tcl passes the folder beside
# the markdown it writes).
#   ota_bode.svg      open-loop gain and phase at every corner, sch solid, pex dashed,
#                     the unity-gain frequency and phase margin marked (ac)
#   ota_noise.svg     input-referred noise density, the 20 Hz..10 kHz band, 1/f corner
#   ota_swing.svg     incremental gain over the output swing with the ota_gain limit
#   ota_mc_vos.svg    Monte Carlo offset histogram, its Gaussian, the vos_sigma_max target
#   ota_cm_settle.svg output common-mode error at each phase end, the cm_err_max band
#   ota_cm_loop.svg   the CMFB loop's gain and phase (probe, schematic)
# Every mark is read from the bench's .txt figures and every curve from its .csv; a
# picture whose results are all missing is not drawn (and an old copy in OUTDIR is
# removed), so the datasheet shows "not run". A curve file missing beside its figures
# is named in the picture. The SVGs are fixed in size and carry no date, so a rerun on
# the same results writes the same bytes; an unchanged file keeps its time. Like the
# datasheet, the committed copies (ota/plots) are written only from a complete full-form
# run; anything less needs an OUTDIR. ILMA_KEEP=1 keeps the run folder
# (build/run/ds_plots_PID) with the gnuplot scripts, to render them another way.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here ota_datasheet.tcl]

namespace eval otaplot {
    # a colour per corner, the same in every picture; the view by the dash
    variable colour {tt #000000 ss_hot #d62728 ff_cold #1f77b4 ss_cold #9467bd
                     ff_hot #ff7f0e sf #8c564b fs #17a589}
    variable dash {sch 1 pex 2}
    variable viewname {sch schematic pex extracted}
    variable font "sans,11"
    variable w 900
    variable names {ota_bode ota_noise ota_swing ota_mc_vos ota_cm_settle ota_cm_loop}
}

proc otaplot::col {c} {
    variable colour
    expr {[dict exists $colour $c] ? [dict get $colour $c] : "#606060"}
}

# A gnuplot double-quoted string of lines (titles, labels).
proc otaplot::q {args} {
    set l [lmap s $args {string map {\\ \\\\ \" \\\"} $s}]
    return "\"[join $l {\n}]\""
}

# The rows of a curve file as lists of the named columns (numbers), or {} when absent.
proc otaplot::curve {file cols} {
    if {![file exists $file]} { return {} }
    ilma::csv_columns $file $cols
    set out {}
    foreach r [ilma::csv_read $file] {
        set row [lmap c $cols { dict get $r $c }]
        set ok 1
        foreach v $row { if {![string is double -strict $v]} { set ok 0 } }
        if {$ok} { lappend out $row }
    }
    return $out
}

# The points of a curve that the picture resolves: a point is dropped when the segment
# between its kept neighbours passes within tol of it (tol a fraction of the axes, taken
# in the axes' own scales). A Bode plot's 400 points come down to the few dozen where it
# bends, which keeps the SVGs small without a visible change.
proc otaplot::thin {pts {xlog 0} {ylog 0} {tol 0.0012}} {
    set n [llength $pts]
    if {$n < 3} { return $pts }
    set us {}; set vs {}
    foreach p $pts {
        lassign $p x y
        lappend us [expr {$xlog ? log10($x) : double($x)}]
        lappend vs [expr {$ylog ? log10($y) : double($y)}]
    }
    set su [expr {max([tcl::mathfunc::max {*}$us] - [tcl::mathfunc::min {*}$us], 1e-30)}]
    set sv [expr {max([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs], 1e-30)}]
    set us [lmap u $us {expr {$u / $su}}]
    set vs [lmap v $vs {expr {$v / $sv}}]
    set keep [list 0]
    set a 0
    for {set i 2} {$i < $n} {incr i} {
        set ua [lindex $us $a]; set va [lindex $vs $a]
        set dx [expr {[lindex $us $i] - $ua}]; set dy [expr {[lindex $vs $i] - $va}]
        set len [expr {hypot($dx, $dy)}]
        for {set j [expr {$a + 1}]} {$j < $i} {incr j} {
            set ex [expr {[lindex $us $j] - $ua}]; set ey [expr {[lindex $vs $j] - $va}]
            set d [expr {$len > 0 ? abs($dx * $ey - $dy * $ex) / $len : hypot($ex, $ey)}]
            if {$d > $tol} {
                lappend keep [expr {$i - 1}]
                set a [expr {$i - 1}]
                break
            }
        }
    }
    lappend keep [expr {$n - 1}]
    lmap k $keep { lindex $pts $k }
}

# A gnuplot datablock of rows.
proc otaplot::block {name rows} {
    set t "\$$name << EOD\n"
    # colours (0xRRGGBB as integers) must keep every digit
    foreach r $rows { append t [join [lmap v $r {expr {[string is integer -strict $v] ? $v : [format %.6g $v]}}] " "] \n }
    append t "EOD\n"
}

proc otaplot::head {name h title} {
    variable font; variable w
    return "reset\nset terminal svg size $w,$h font '$font' noenhanced background rgb 'white'\nset output '$name.svg'\nset title [q {*}$title]\nset grid lc rgb '#dddddd'\nset border lc rgb '#404040'\n"
}

# The key: one line per corner in its colour, then the views' dashes.
proc otaplot::keys {corners views} {
    variable dash; variable viewname
    set k {}
    foreach c $corners { lappend k "keyentry with lines lw 2 lc rgb '[col $c]' title '$c'" }
    if {[llength $views] > 1} {
        foreach v $views { lappend k "keyentry with lines lw 2 dt [dict get $dash $v] lc rgb '#404040' title '[dict get $viewname $v] ($v)'" }
    }
    return $k
}

# Runs gnuplot on NAME.gp in run; a word from gnuplot (a warning is a wrong picture) is an
# error. Copies NAME.svg to out only when it differs, so an unchanged picture keeps its time.
proc otaplot::run {run name out} {
    ilma::write [file join $run $name.gp] $::otaplot::gp
    set back [pwd]
    cd $run
    set rc [catch {exec gnuplot $name.gp 2>@1} msg]
    cd $back
    if {$rc || [string trim $msg] ne ""} { error "gnuplot: [string range $msg 0 600] (script $run/$name.gp)" }
    set svg [ilma::slurp [file join $run $name.svg]]
    # gnuplot opens a style group at every change of pen and leaves most of them empty:
    # dropping those halves a picture without touching what it draws
    while {[regsub -all {<g [^>]*>\s*</g>\n?} $svg {} svg]} {}
    # and repeats SVG's own defaults on every group
    set svg [string map {{ stroke-linecap="butt" stroke-linejoin="miter"} {}} $svg]
    ilma::update [file join $out $name.svg] $svg
    return [file join $out $name.svg]
}

# The corners and views with a result, and the curves missing beside them.
proc otaplot::have {res bench corners views {ext csv}} {
    set cv {}; set nocurve {}
    foreach c $corners {
        foreach v $views {
            set t [file exists [file join $res ota_${bench}_${c}_$v.txt]]
            set k [file exists [file join $res ota_${bench}_${c}_$v.$ext]]
            if {$t || $k} { lappend cv [list $c $v] }
            if {$t && !$k} { lappend nocurve "$c $v" }
        }
    }
    list $cv $nocurve
}

proc otaplot::note {nocurve} {
    if {![llength $nocurve]} { return "" }
    return "set label [q "no curve file at [join $nocurve {, }] (marks from the figures only)"] at screen 0.01, screen 0.015 left font ',9' tc rgb '#a00000'\n"
}

proc otaplot::figs {res bench c v} {
    set f [file join $res ota_${bench}_${c}_$v.txt]
    expr {[file exists $f] ? [ilma::results $f] : [dict create]}
}
proc otaplot::num {d k} { expr {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} }

# A Bode plot of one family (the OTA's open loop, or the CMFB's loop): gain above, phase
# below, the crossings marked and listed at the right.
#   cols: the csv's {f gain phase}; ukey pkey: the figures' UGF and phase-margin keys
proc otaplot::bode {res out run name bench cols ukey pkey views title ylab} {
    variable dash; variable gp
    lassign [have $res $bench [ilma::spec::corners full] $views] cv nocurve
    if {![llength $cv]} { return "" }
    set gp [head $name 680 $title]
    set corners [lsort -unique [lmap x $cv {lindex $x 0}]]
    set corners [lmap c [ilma::spec::corners full] { if {$c ni $corners} continue; set c }]
    set g {}; set p {}; set list {}
    # the marks of a view in one element each (colour by row): one SVG group, not one a corner
    set mk [dict create sch {} pex {}]
    set i 0
    foreach x $cv {
        lassign $x c v
        set rows [curve [file join $res ota_${bench}_${c}_$v.csv] $cols]
        set d [figs $res $bench $c $v]
        set style "lw 1.5 dt [dict get $dash $v] lc rgb '[col $c]'"
        if {[llength $rows]} {
            incr i
            append gp [block g$i [thin [lmap r $rows {lrange $r 0 1}] 1 0]]
            append gp [block p$i [thin [lmap r $rows {list [lindex $r 0] [lindex $r 2]}] 1 0]]
            lappend g "\$g$i using 1:2 with lines $style notitle"
            lappend p "\$p$i using 1:2 with lines $style notitle"
        }
        if {[num $d $ukey] && [num $d $pkey]} {
            set u [dict get $d $ukey]; set m [dict get $d $pkey]
            dict lappend mk $v [list $u 0 [expr {$m - 180}] $m [scan [string range [col $c] 1 end] %x]]
            lappend list [format "%-8s %-3s %7.2f %6.1f" $c $v [expr {$u * 1e-6}] $m]
        }
    }
    set pm {}
    foreach v $views {
        if {![llength [dict get $mk $v]]} continue
        append gp [block mk$v [dict get $mk $v]]
        set pt [expr {$v eq "sch" ? 7 : 6}]
        lappend g "\$mk$v using 1:2:5 with points pt $pt ps 1.1 lc rgb variable notitle"
        # the margin: a bar from -180 up to the phase at the crossing
        lappend p "\$mk$v using 1:(-180):(0):4:5 with vectors nohead lw 2 dt [dict get $dash $v] lc rgb variable notitle"
        lappend p "\$mk$v using 1:3:5 with points pt $pt ps 1.1 lc rgb variable notitle"
    }
    # the listing at the right: the figures the marks stand for
    set lt [concat [list [format "%-12s %7s %6s" "" "UGF" "PM"] [format "%-12s %7s %6s" "" "MHz" "deg"]] $list]
    append gp "set multiplot\nset logscale x\nset xrange \[1:1e10\]\nset lmargin at screen 0.08\nset rmargin at screen 0.72\n"
    # top panel
    append gp "set tmargin at screen 0.88\nset bmargin at screen 0.52\nset ylabel '$ylab gain (dB)'\nset xlabel ''\nset format x ''\n"
    append gp "set key at screen 0.74, screen 0.88 left top Left reverse samplen 3 spacing 1.1 font ',10'\n"
    append gp "plot [join [concat [keys $corners $views] [list "0 with lines lc rgb '#888888' dt 3 notitle"] $g] ", \\\n  "]\n"
    # bottom panel
    append gp "unset title\nset tmargin at screen 0.48\nset bmargin at screen 0.10\nset ylabel 'phase (deg)'\nset xlabel 'frequency (Hz)'\nset format x '%.0e'\nset ytics 45\nunset key\n"
    append gp "set label [q {*}$lt] at screen 0.74, screen 0.46 left font 'monospace,9'\n"
    append gp [note $nocurve]
    append gp "plot [join [concat [list "-180 with lines lc rgb '#888888' dt 3 notitle"] $p] ", \\\n  "]\nunset multiplot\n"
    run $run $name $out
}

proc otaplot::noise {res out run desc} {
    variable dash; variable gp
    lassign [have $res noise [ilma::spec::corners full] {sch pex}] cv nocurve
    if {![llength $cv]} { return "" }
    set gp [head ota_noise 560 [list "Input-referred noise density, differential (ota_tb_noise), at every corner" \
        "schematic solid, extracted dashed; shaded: 20 Hz..10 kHz; points: 1/f corner" $desc]]
    set corners [lmap c [ilma::spec::corners full] { if {$c ni [lmap x $cv {lindex $x 0}]} continue; set c }]
    set pl {}; set list {}; set i 0
    foreach x $cv {
        lassign $x c v
        set rows [curve [file join $res ota_noise_${c}_$v.csv] {f vn}]
        set d [figs $res noise $c $v]
        set style "lw 1.5 dt [dict get $dash $v] lc rgb '[col $c]'"
        if {[llength $rows]} {
            incr i
            append gp [block n$i [thin [lmap r $rows {list [lindex $r 0] [expr {[lindex $r 1] * 1e9}]}] 1 1]]
            lappend pl "\$n$i using 1:2 with lines $style notitle"
        }
        if {[num $d f_corner] && [num $d vn_white]} {
            # the corner's definition: the density's square twice the floor's
            incr i
            set fc [dict get $d f_corner]
            append gp [block c$i [list [list $fc [expr {sqrt(2.0) * [dict get $d vn_white] * 1e9}]]]]
            lappend pl "\$c$i using 1:2 with points pt [expr {$v eq "sch" ? 7 : 6}] ps 1.2 lc rgb '[col $c]' notitle"
        }
        if {[num $d vn_band]} {
            lappend list [format "%-8s %-3s %6.2f %6.1f" $c $v [expr {[dict get $d vn_band] * 1e6}] \
                [expr {[num $d f_corner] ? [dict get $d f_corner] * 1e-3 : "nan"}]]
        }
    }
    set lt [concat [list [format "%-12s %6s %6s" "" "band" "1/f"] [format "%-12s %6s %6s" "" "uVrms" "kHz"]] $list]
    append gp "set logscale xy\nset xrange \[1:1e9\]\nset format x '%.0e'\nset xlabel 'frequency (Hz)'\nset ylabel 'input-referred noise (nV/rtHz)'\n"
    append gp "set lmargin at screen 0.09\nset rmargin at screen 0.72\nset bmargin at screen 0.12\n"
    append gp "set object 1 rect from first 20, graph 0 to first 1e4, graph 1 behind fc rgb '#dce9f7' fs solid 1.0 noborder\n"
    append gp "set label [q "20 Hz..10 kHz"] at first 450, graph 0.96 center font ',10' tc rgb '#2a5d9f'\n"
    append gp "set key at screen 0.74, screen 0.90 left top Left reverse samplen 3 font ',10'\n"
    append gp "set label [q {*}$lt "" "1/f corner: the density^2" "twice the white floor's"] at screen 0.75, screen 0.52 left font 'monospace,9'\n"
    append gp [note $nocurve]
    append gp "plot [join [concat [keys $corners {sch pex}] $pl] ", \\\n  "]\n"
    run $run ota_noise $out
}

proc otaplot::swing {res out run desc} {
    variable dash; variable gp
    lassign [have $res swing [ilma::spec::corners full] {sch pex}] cv nocurve
    if {![llength $cv]} { return "" }
    set row [ilma::spec::row ota_gain]
    set lim [dict get $row limit]
    set gp [head ota_swing 560 [list "Incremental gain d vod / d vid over the output swing (ota_tb_swing servo) at every corner" \
        "schematic solid, extracted dashed; points: each curve's least gain" $desc]]
    set corners [lmap c [ilma::spec::corners full] { if {$c ni [lmap x $cv {lindex $x 0}]} continue; set c }]
    set pl {}; set i 0; set top $lim; set sw ""
    foreach x $cv {
        lassign $x c v
        set rows [curve [file join $res ota_swing_${c}_$v.csv] {vod gain_db}]
        set d [figs $res swing $c $v]
        if {[num $d gain_swing]} { set sw [dict get $d gain_swing] }
        if {![llength $rows]} continue
        incr i
        foreach r $rows { set top [expr {max($top, [lindex $r 1])}] }
        append gp [block s$i [thin $rows 0 0 0.0008]]
        lappend pl "\$s$i using 1:2 with lines lw 1.5 dt [dict get $dash $v] lc rgb '[col $c]' notitle"
        if {[num $d a_min_db] && [num $d vod_at_min]} {
            incr i
            append gp [block m$i [list [list [dict get $d vod_at_min] [dict get $d a_min_db]]]]
            lappend pl "\$m$i using 1:2 with points pt [expr {$v eq "sch" ? 7 : 6}] ps 1.1 lc rgb '[col $c]' notitle"
        }
    }
    append gp "set xlabel 'differential output vod (V)'\nset ylabel 'incremental gain (dB)'\n"
    append gp "set yrange \[[expr {floor($lim) - 2}]:[expr {ceil($top) + 1}]\]\n"
    append gp "set lmargin at screen 0.09\nset rmargin at screen 0.78\nset bmargin at screen 0.12\n"
    append gp "set key at screen 0.80, screen 0.90 left top Left reverse samplen 3 font ',10'\n"
    append gp "set label [q "ota_gain row: least gain over the swing >= $lim [dict get $row unit]"] at graph 0.5, first [expr {$lim + 0.6}] center tc rgb '#d62728'\n"
    if {$sw ne ""} { append gp "set label [q "swing +-$sw V (loop_sizes.csv)"] at graph 0.5, graph 0.05 center font ',10'\n" }
    append gp [note $nocurve]
    append gp "plot [join [concat [keys $corners {sch pex}] [list "$lim with lines lw 2 lc rgb '#d62728' dt 2 notitle"] $pl] ", \\\n  "]\n"
    run $run ota_swing $out
}

proc otaplot::mc {res out run desc} {
    variable gp
    set rows [curve [file join $res ota_mc_tt_sch.csv] {vos}]
    set d [figs $res mc tt sch]
    if {![llength $rows] || ![num $d vos_sigma]} { return "" }
    set target ""
    foreach r [ota::params] { if {[dict get $r name] eq "vos_sigma_max"} { set target [expr {[dict get $r value] * 1e3}] } }
    set n [llength $rows]
    set xs [lmap r $rows {expr {[lindex $r 0] * 1e3}}]
    # the figures' own mean and sigma (the bench's, from the same samples)
    set mu [expr {[dict get $d vos_mean] * 1e3}]
    set s [expr {[dict get $d vos_sigma] * 1e3}]
    # about 2 sqrt(n) bins over +-4 sigma (a dozen at 30 samples, three dozen at 300), the
    # nearest 1-2-5 step, so that the bins fall on round millivolts
    set raw [expr {8.0 * $s / (2.0 * sqrt($n))}]
    set e [expr {10.0 ** floor(log10($raw))}]
    set bw $e
    foreach m {1 2 5 10} {
        if {abs(log($m * $e / $raw)) < abs(log($bw / $raw))} { set bw [expr {$m * $e}] }
    }
    array set h {}
    foreach x $xs { incr h([expr {int(floor($x / $bw))}]) }
    set hist [lmap k [lsort -integer [array names h]] {list [expr {($k + 0.5) * $bw}] $h($k)}]
    set span [expr {max(4.0 * $s, [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x - $mu)}}]] + $bw)}]
    if {$target ne ""} { set span [expr {max($span, 3.5 * $target)}] }
    set gp [head ota_mc_vos 560 [list "Input offset over $n Monte Carlo samples (mismatch, tt, schematic, fixed seed)" $desc]]
    append gp [block h $hist]
    append gp "set xlabel 'input offset Vos (mV)'\nset ylabel 'samples per [format %g $bw] mV bin'\nset xrange \[[format %.3f [expr {$mu - $span}]]:[format %.3f [expr {$mu + $span}]]\]\n"
    # room above the tallest bin for the key
    set hmax [tcl::mathfunc::max {*}[lmap b $hist {lindex $b 1}]]
    append gp "set yrange \[0:[expr {int(ceil($hmax * 1.4))}]\]\n"
    append gp "set style fill solid 0.35 border lc rgb '#1f77b4'\nset boxwidth [format %g $bw]\nset samples 300\nset key top right font ',10'\n"
    append gp "gs(x, m, s) = $n * [format %g $bw] / (s * sqrt(2 * pi)) * exp(-(x - m)**2 / (2 * s * s))\n"
    set pl [list "\$h using 1:2 with boxes lc rgb '#1f77b4' title 'samples'" \
        "gs(x, [format %.6g $mu], [format %.6g $s]) with lines lw 2 lc rgb '#000000' title [q "Gaussian: mean [format %.2f $mu] mV, sigma [format %.2f $s] mV"]"]
    if {$target ne ""} {
        foreach sg {-1 1} {
            set x [expr {$mu + $sg * $target}]
            append gp "set arrow from [format %.4f $x], graph 0 to [format %.4f $x], graph 1 nohead dt 3 lw 1.5 lc rgb '#d62728'\n"
        }
        lappend pl "gs(x, [format %.6g $mu], $target) with lines lw 1.5 dt 2 lc rgb '#d62728' title [q "target vos_sigma_max: a Gaussian of sigma [format %g $target] mV; dotted: mean +- [format %g $target] mV"]"
    }
    append gp "plot [join $pl ", \\\n  "]\n"
    run $run ota_mc_vos $out
}

proc otaplot::cmsettle {res out run desc} {
    variable dash; variable gp
    lassign [have $res cmfb [ilma::spec::corners full] {sch pex}] cv nocurve
    if {![llength $cv]} { return "" }
    set pv [dict create]
    foreach r [ota::params] { dict set pv [dict get $r name] [dict get $r value] }
    set em [expr {[dict get $pv cm_err_max] * 1e3}]
    set sm [dict get $pv cm_settle_max]
    set gp [head ota_cm_settle 560 [list "Output common-mode error (outp + outn)/2 - vocm at each phase end (ota_tb_cmfb)" \
        "clocked CMFB from a start [dict get $pv cm_kick] V above vocm; schematic solid, extracted dashed" $desc]]
    set corners [lmap c [ilma::spec::corners full] { if {$c ni [lmap x $cv {lindex $x 0}]} continue; set c }]
    set pl {}; set i 0
    foreach x $cv {
        lassign $x c v
        set rows [curve [file join $res ota_cmfb_${c}_$v.csv] {cycle vcm_err}]
        if {![llength $rows]} continue
        incr i
        append gp [block e$i [lmap r $rows {list [lindex $r 0] [expr {[lindex $r 1] * 1e3}]}]]
        lappend pl "\$e$i using 1:2 with lines lw 1.5 dt [dict get $dash $v] lc rgb '[col $c]' notitle"
    }
    append gp "set xlabel 'clock cycles'\nset ylabel 'common-mode error (mV)'\nset xrange \[0:*\]\nset yrange \[[format %g [expr {-1.4 * $em}]]:*\]\n"
    append gp "set lmargin at screen 0.09\nset rmargin at screen 0.78\nset bmargin at screen 0.12\n"
    append gp "set object 1 rect from graph 0, first -$em to graph 1, first $em behind fc rgb '#e3f1e3' fs solid 1.0 noborder\n"
    append gp "set arrow from $sm, graph 0 to $sm, graph 1 nohead dt 2 lw 1.5 lc rgb '#d62728'\n"
    append gp "set label [q "cm_err_max +-[format %g $em] mV"] at graph 0.98, first [expr {$em * 1.35}] right tc rgb '#2c7a2c' font ',10'\n"
    append gp "set label [q "cm_settle_max: inside from cycle $sm"] at first $sm, graph 0.93 left offset 0.5,0 tc rgb '#d62728' font ',10'\n"
    append gp "set key at screen 0.80, screen 0.90 left top Left reverse samplen 3 font ',10'\n"
    append gp [note $nocurve]
    append gp "plot [join [concat [keys $corners {sch pex}] [list "0 with lines lc rgb '#888888' dt 3 notitle"] $pl] ", \\\n  "]\n"
    run $run ota_cm_settle $out
}

# Every picture the results allow into out; returns the files written.
proc otaplot::all {res out} {
    variable names
    set res [file normalize $res]
    set out [file normalize $out]
    set desc [ds::run_desc $res]
    file mkdir $out
    # a folder of its own per process: two writers never share a script
    set run [ilma::root build run ds_plots_[pid]]
    file delete -force $run
    file mkdir $run
    set made {}
    lappend made [bode $res $out $run ota_bode ac {f gain_db phase_deg} ugf pm {sch pex} \
        [list "Open-loop differential gain and phase into cl (ota_tb_ac) at every corner" \
            "schematic solid, extracted dashed; points: unity gain; bars: phase margin" $desc] "open-loop"]
    lappend made [noise $res $out $run $desc]
    lappend made [swing $res $out $run $desc]
    lappend made [mc $res $out $run $desc]
    lappend made [cmsettle $res $out $run $desc]
    lappend made [bode $res $out $run ota_cm_loop cmloop {f t_db t_deg} ugf_cm pm_cm {sch} \
        [list "CMFB loop gain and phase by the probe between the CMFB's output and the sinks" \
            "(ota_tb_cmloop, schematic only) at every corner; points: unity gain; bars: phase margin" $desc] "CM loop"]
    set made [lmap f $made { if {$f eq ""} continue; set f }]
    # a picture these results cannot draw must not stay behind from another run
    foreach n $names {
        set f [file join $out $n.svg]
        if {$f ni $made && [file exists $f]} { file delete $f }
    }
    if {![info exists ::env(ILMA_KEEP)]} { file delete -force $run }
    return $made
}

if {[file normalize $::argv0] ne [file normalize [info script]]} return

ilma::main ota_plots.tcl {
    ilma::spec::load
    set res [ds::resdir]
    set out [ilma::root ota plots]
    set args $argv
    while {[llength $args]} {
        set args [lassign $args a]
        if {$a eq "-res" && [llength $args]} {
            set args [lassign $args res]
        } elseif {[string match -* $a] || $out ne [ilma::root ota plots]} {
            error "usage: tclsh ota/ota_plots.tcl ?-res DIR? ?OUTDIR? (got: $argv)"
        } else {
            set out $a
        }
    }
    if {![file isdirectory $res]} { error "no results folder $res (make ota-sim)" }
    set miss [ds::missing $res]
    if {[file normalize $out] eq [ilma::root ota plots] && [llength $miss]} {
        error "the committed ota/plots come from a complete full-form run only ([join $miss {; }]); name OUTDIR"
    }
    foreach f [otaplot::all $res $out] {
        puts [format "%-18s %6d bytes" [file tail $f] [file size $f]]
    }
}
