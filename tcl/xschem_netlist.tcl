#!/usr/bin/env tclsh
# tclsh tcl/xschem_netlist.tcl SCH OUTDIR ?spice|lvs|bench?: headless xschem netlist.
lappend auto_path [file dirname [file normalize [info script]]]
package require ilma
ilma::main xschem_netlist.tcl {
    set kinds {spice lvs bench}
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: tclsh tcl/xschem_netlist.tcl SCH OUTDIR ?[join $kinds |]? (got: $argv)"
    }
    lassign $argv sch dir kind
    if {$kind eq ""} { set kind spice }
    if {$kind ni $kinds} { error "unknown netlist kind \"$kind\"; the kinds are [join $kinds {, }]" }
    if {![file readable $sch]} { error "$sch: no such schematic" }
    puts [ilma::xschem [file normalize $sch] [file normalize $dir] $kind]
}
