#!/usr/bin/env tclsh
# Picture of a Magic layout for a datasheet, drawn by gnuplot from Tcl:
#   tclsh tcl/layout_plot.tcl MAGDIR CELL OUT.png ?WIDTH_PX?
# Magic flattens CELL (from MAGDIR) into a run folder; its rectangles are drawn layer by
# layer, wells and diffusion first, metals last and translucent, with the pin labels.
lappend auto_path [file dirname [file normalize [info script]]]
package require ilma

ilma::main layout_plot.tcl {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        error "usage: tclsh tcl/layout_plot.tcl MAGDIR CELL OUT.png ?WIDTH_PX? (got: $argv)"
    }
    lassign $argv magdir cell png width
    if {$width eq ""} { set width 1200 }
    if {![string is integer -strict $width] || $width < 100} { error "WIDTH_PX \"$width\" is not a width of 100 pixels or more" }
    if {![file exists [file join $magdir $cell.mag]]} { error "no [file join $magdir $cell.mag]: MAGDIR holds the layout, CELL names it" }
    set magdir [file normalize $magdir]
    set png [file normalize $png]
    set kit [ilma::kit]
    set run [ilma::rundir layout_plot_$cell]

    ilma::write $run/flat.tcl "addpath $magdir\nload $cell\nselect top cell\nflatten ${cell}_flat\nload ${cell}_flat\nsave $run/${cell}_flat\nquit -noprompt\n"
    exec magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] $run/flat.tcl \
        < /dev/null >& $run/magic.log
    set mag $run/${cell}_flat.mag
    if {![file exists $mag]} { error "magic wrote no flat cell: see $run/magic.log" }

    # layer -> colour and opacity, in drawing order
    set style {
        nwell          {#cdeccd 1.0}
        hvpsubdiff     {#e6c98a 1.0}   hvnsubdiff   {#a8d8a8 1.0}
        hvpdiff        {#d9b44a 1.0}   hvndiff      {#5cae5c 1.0}
        poly           {#d03030 1.0}   hvpmos       {#b02020 1.0}   hvnmos {#b02020 1.0}
        hvpdiffc       {#303030 1.0}   hvndiffc     {#303030 1.0}   polycont {#303030 1.0}
        hvpsubdiffcont {#303030 1.0}   hvnsubdiffcont {#303030 1.0}
        metal1         {#3a6df0 0.45}  via1 {#102070 0.9}
        metal2         {#c040c0 0.40}  via2 {#501050 0.9}
        metal3         {#20b0b0 0.35}  via3 {#105050 0.9}
        metal4         {#e08020 0.30}  via4 {#704010 0.9}
        metal5         {#a0a0a0 0.30}
        mimcap         {#f0e040 0.45}  mimcapcontact {#f0e040 0.45}
        via5           {#202020 0.9}   metal6 {#60c060 0.25}
    }
    # um per unit of the file: a lambda of 0.01 um, scaled by the file's magscale line
    set unit 0.01
    set layer ""; set rects [dict create]; set labels {}
    foreach line [split [ilma::slurp $mag] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> x1 y1 x2 y2 t]} {
            # a flattened subcell's labels carry its instance name (ota_core_0.f1): the
            # picture names the cell's own nets only
            if {[string first . $t] >= 0} continue
            lappend labels [list [expr {($x1+$x2)/2.0*$unit}] [expr {($y1+$y2)/2.0*$unit}] $t]
        }
    }
    set xs {}; set ys {}
    dict for {l rs} $rects { foreach r $rs { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d } }
    set x0 [expr {[tcl::mathfunc::min {*}$xs]*$unit}]; set x1 [expr {[tcl::mathfunc::max {*}$xs]*$unit}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys]*$unit}]; set y1 [expr {[tcl::mathfunc::max {*}$ys]*$unit}]
    set height [expr {int($width * ($y1-$y0) / ($x1-$x0)) + 60}]

    set g "set terminal pngcairo size $width,$height font 'sans,9'\nset output '$png'\n"
    append g "set size ratio -1\nset xrange \[$x0:$x1\]\nset yrange \[$y0:$y1\]\nset xlabel 'um'\nset ylabel 'um'\nunset key\n"
    set n 0
    foreach {l st} $style {
        if {![dict exists $rects $l]} continue
        lassign $st col alpha
        foreach r [dict get $rects $l] {
            lassign $r a b c d
            append g [format "set object %d rect from %.3f,%.3f to %.3f,%.3f fc rgb '%s' fs transparent solid %.2f noborder\n" \
                [incr n] [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}] $col $alpha]
        }
    }
    set k 0
    foreach lb $labels {
        lassign $lb x y t
        append g [format "set label %d '%s' at %.3f,%.3f center front noenhanced font 'sans,10' tc rgb 'black'\n" [incr k] $t $x $y]
    }
    append g "plot NaN\n"
    ilma::write $run/plot.gp $g
    exec gnuplot $run/plot.gp
    puts "png $png [file size $png] bytes"
}
