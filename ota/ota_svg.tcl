#!/usr/bin/env tclsh
# Pictures of the OTA's schematics (the four cells and the nine benches) as SVG, drawn
# by xschem headless (no display) from the committed .sch files.
#   tclsh ota/ota_svg.tcl ?-in DIR? ?-out DIR?   (defaults: ota/ and ota/svg/)
# xschem's own --svg fits the wires and symbols only and cuts the titles off, so the
# area is computed here from every object of the file and handed to `xschem print svg`.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval otasvg {
    variable names {ota_core ota_bias ota_cmfb ota ota_tb_ac ota_tb_dc ota_tb_loop ota_tb_swing
        ota_tb_slew ota_tb_noise ota_tb_psrr ota_tb_cmfb ota_tb_cmloop}
}

# The area {x1 y1 x2 y2} of a schematic: instance origins with a symbol's reach around
# them, wire ends, and texts at their length (xschem's font: about 20 units a character
# at size 1).
proc otasvg::area {file} {
    set xs {}; set ys {}
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend xs $a $c; lappend ys $b $d
        } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+)} $line -> x y]} {
            lappend xs [expr {$x - 60}] [expr {$x + 110}]; lappend ys [expr {$y - 70}] [expr {$y + 70}]
        } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+)} $line -> t x y s]} {
            lappend xs $x [expr {$x + 20.0 * $s * [string length $t]}]
            lappend ys $y [expr {$y + 30 * $s}]
        }
    }
    set m 40
    list [expr {[tcl::mathfunc::min {*}$xs] - $m}] [expr {[tcl::mathfunc::min {*}$ys] - $m}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $m}] [expr {[tcl::mathfunc::max {*}$ys] + $m}]
}

proc otasvg::write_all {in out} {
    variable names
    file mkdir $out
    set rc [ilma::kit libs.tech xschem xschemrc]
    set run [ilma::root build run sch_svg]
    file delete -force $run
    file mkdir [file join $run home]
    # one xschem for all the pictures: load, print the computed area, at 1.5 px a unit
    set sc ""
    foreach n $names {
        set sch [file join $in $n.sch]
        if {![file exists $sch]} { error "no $sch (tclsh ota/ota_sch.tcl; tclsh ota/ota_tb.tcl)" }
        lassign [area $sch] x1 y1 x2 y2
        set w [expr {int(round(($x2 - $x1) * 1.5))}]
        set h [expr {int(round(($y2 - $y1) * 1.5))}]
        set tmp [file join $run $n.svg]
        append sc "xschem load [list [file normalize $sch]]\n"
        append sc "xschem print svg [list $tmp] $w $h $x1 $y1 $x2 $y2\n"
    }
    append sc "xschem exit closewindow\n"
    ilma::write [file join $run pictures.tcl] $sc
    set ::env(XSCHEM_USER_LIBRARY_PATH) [join [list [file normalize $in] [ilma::root ota]] :]
    if {[catch {exec env HOME=[file join $run home] xschem -q -x -r --rcfile $rc \
                    --script [file join $run pictures.tcl] 2>@1} msg]} {
        error "xschem could not draw the pictures: $msg"
    }
    set done {}
    foreach n $names {
        set tmp [file join $run $n.svg]
        if {![file exists $tmp]} { error "xschem wrote no picture of $n.sch: $msg" }
        ilma::update [file join $out $n.svg] [ilma::slurp $tmp]
        lappend done $n.svg
    }
    return $done
}

ilma::main ota_svg.tcl {
    set in [ilma::root ota]
    set out ""
    set args $argv
    while {[llength $args]} {
        set args [lassign $args o v]
        if {$v eq ""} { error "usage: tclsh ota/ota_svg.tcl ?-in DIR? ?-out DIR? (got: $argv)" }
        switch -- $o {
            -in { set in [file normalize $v] }
            -out { set out [file normalize $v] }
            default { error "usage: tclsh ota/ota_svg.tcl ?-in DIR? ?-out DIR? (got: $argv)" }
        }
    }
    if {$out eq ""} { set out [file join $in svg] }
    puts "wrote [join [otasvg::write_all $in $out] { }] in $out"
}
