#!/usr/bin/env tclsh
# tclsh tcl/xschem_netlist.tcl SCH OUTDIR ?spice|lvs|bench?: headless xschem netlist.
lappend auto_path [file dirname [file normalize [info script]]]
package require ilma
lassign $argv sch dir kind
if {$kind eq ""} { set kind spice }
puts [ilma::xschem [file normalize $sch] [file normalize $dir] $kind]
