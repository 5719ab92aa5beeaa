#!/usr/bin/env tclsh
# Writes ota/ota.sch (xschem) from ota/ota_sizes.csv, the one source of sizes: the
# schematic is never edited by hand, so it cannot drift from the sizing script.
# Placement follows the textbook folded-cascode drawing: the tail and the top current
# sources in the top row, the input pair in the middle, the two cascode branches on the
# outer columns with the folding sinks at the bottom. Nets are joined by labels.
#   tclsh ota/ota_sch.tcl ?OUT.sch? ?SIZES.csv?   (defaults: ota/ota.sch, ota/ota_sizes.csv)
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [info script]] ota_files.tcl]

ilma::main ota_sch.tcl {
    if {[llength $argv] > 2} { error "usage: tclsh ota/ota_sch.tcl ?OUT.sch? ?SIZES.csv? (got: $argv)" }
    set sizes [ota::sizes [lindex $argv 1]]
    set out [expr {[llength $argv] ? [lindex $argv 0] : [ilma::root ota ota.sch]}]

    # column, row and mirror of each device in the drawing
    set place {
        M9  {-400 -300 0}  M0 {0 -300 0}     M10 {400 -300 1}
        M7  {-400 -150 0}  M1 {-150 -150 1}  M2  {150 -150 0}  M8 {400 -150 1}
        M5  {-400 0 0}                                         M6 {400 0 1}
        M3  {-400 150 0}                                       M4 {400 150 1}
    }
    ilma::sch::begin
    ilma::sch::text -460 -420 "Fully differential folded-cascode OTA core, PMOS input.\
     Written by ota_sch.tcl from ota_sizes.csv: do not edit."
    foreach r $sizes {
        set dev [dict get $r dev]
        lassign [dict get $place $dev] x y f
        set model [dict get $r model]
        ilma::sch::place sg13g2_pr/$model.sym $x $y $f \
            [dict create name $dev l [dict get $r l]u w [dict get $r w]u ng [dict get $r nf] \
                 m [dict get $r m] model $model spiceprefix X] \
            [dict create D [dict get $r d] G [dict get $r g] S [dict get $r s] B [dict get $r b]]
    }
    # ports in the symbol's pin order, which is the subcircuit's
    set y -300
    foreach {p kind} {vdd iopin vss iopin inp ipin inn ipin outp opin outn opin
                      vbp ipin vcp ipin vcn ipin cmfb ipin} {
        ilma::sch::port $kind -800 $y $p
        incr y 40
    }
    ilma::sch::save $out
    puts "wrote $out"
}
