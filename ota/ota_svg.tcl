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

proc otasvg::write_all {in out} {
    variable names
    ilma::sch::pictures $in $out $names [list $in [ilma::root ota]]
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
