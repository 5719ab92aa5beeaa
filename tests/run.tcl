#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named) in its own tclsh and counts the cases.
# Prints the not-met list, then the closing line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
#   tclsh tests/run.tcl ?-tracked LIST? ?test_x.tcl ...?
# -tracked: after every test file, one more case holds the tracked files against the
# checksum list make test took before its flow (ilma::tracked_changes).
set tracked ""
if {[lindex $argv 0] eq "-tracked"} {
    set tracked [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set files [lsort [glob -nocomplain [file join $here test_*.tcl]]]
if {[llength $argv]} {
    set files {}
    foreach a $argv { lappend files [file normalize $a] }
}
set pass 0; set fail 0; set nokit 0; set failed {}
foreach f $files {
    set rc [catch {exec tclsh $f 2>@1} out]
    set seen 0
    foreach line [split $out \n] {
        switch -glob -- $line {
            "PASS *"  { incr pass; incr seen; puts $line }
            "FAIL *"  { incr fail; incr seen; lappend failed $line; puts $line }
            "NOKIT *" { incr nokit; incr seen; puts $line }
        }
    }
    # test files exit 0 whatever their cases did; a non-zero exit is a crash
    if {$rc} {
        incr fail; lappend failed "FAIL [file tail $f]: crashed"
        puts "FAIL [file tail $f]: crashed: [string range $out end-800 end]"
    }
}
if {$tracked ne ""} {
    set name "make test: no tracked file changed since the flow began"
    if {[catch {ilma::tracked_changes $tracked [ilma::root]} ch]} {
        set line "FAIL $name: $ch"
    } elseif {[llength $ch]} {
        set line "FAIL $name: changed: [join $ch {, }]"
    } else {
        set line "PASS $name"
    }
    puts $line
    if {[string match PASS* $line]} { incr pass } else { incr fail; lappend failed $line }
}
# the not-met list is printed by the spec checker from every figure measured so far
if {![catch {ilma::spec::notmet_print} msg]} {} else { puts "not-met list unavailable: $msg" }
puts ""
foreach l $failed { puts $l }
if {$nokit} { puts "nokit: $nokit" }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
