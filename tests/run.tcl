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
set whole [expr {![llength $argv]}]
if {[llength $argv]} {
    set files {}
    foreach a $argv { lappend files [file normalize $a] }
}
set pass 0; set fail 0; set nokit 0; set failed {}
# every case's result, for the checklist's evidence and build/test/results.txt
set results [dict create]
set lines {}
# one case's line; name: the case's name when known (a "#case" line said it)
proc count {line {name ""}} {
    global pass fail nokit failed results lines
    lappend lines $line
    set res [lindex [split $line] 0]
    if {$name eq ""} { regexp {^\S+ (.*?)(?:: .*)?$} $line -> name }
    dict set results $name $res
    switch $res {
        PASS  { incr pass }
        FAIL  { incr fail; lappend failed $line }
        NOKIT { incr nokit }
    }
    puts $line
}
# The test files run side by side, one process each, as many at once as the machine's
# cores (TEST_JOBS overrides): each writes only its own run folders. Their cases are
# counted and printed in the files' order.
set jobs [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "run.tcl: TEST_JOBS \"$jobs\" is not a count of 1 or more"; exit 1 }
set queue $files
set running 0
proc start_tests {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue f]
        set ch [open |[list tclsh $f 2>@1] r]
        fconfigure $ch -blocking 0
        set ::buf($ch) ""
        set ::of($ch) $f
        fileevent $ch readable [list read_test $ch]
        incr running
    }
    if {!$running} { set ::tests_done 1 }
}
proc read_test {ch} {
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set ::result($::of($ch)) [list $rc [string trimright $::buf($ch) \n]]
    unset ::buf($ch) ::of($ch)
    incr ::running -1
    start_tests
}
start_tests
if {![info exists tests_done]} { vwait tests_done }
foreach f $files {
    lassign $result($f) rc out
    set name ""
    foreach line [split $out \n] {
        switch -glob -- $line {
            "#case *" { set name [lindex [string range $line 6 end] 1] }
            "PASS *" - "FAIL *" { count $line $name; set name "" }
            "NOKIT *" {
                # NOKIT only while PDK names no kit of ours; under it, the kit must be there
                if {[ilma::no_kit_named]} { count $line $name } else {
                    count "FAIL [string range $line 6 end] (a NOKIT with PDK=$::env(PDK): the kit must be there)" $name
                }
                set name ""
            }
        }
    }
    # test files exit 0 whatever their cases did; a non-zero exit is a crash
    if {$rc} {
        count "FAIL [file tail $f]: crashed: [string map {\n { | }} [string range $out end-800 end]]" [file tail $f]
    }
}
# A case of the runner's own: script returns the problems (none: pass); an error fails.
proc own_case {name script} {
    if {[catch {uplevel #0 $script} p]} {
        count "FAIL $name: $p" $name
    } elseif {[llength $p]} {
        count "FAIL $name: [join $p {; }]" $name
    } else {
        count "PASS $name" $name
    }
}
if {$tracked ne ""} {
    own_case "make test: no tracked file changed since the flow began" {
        set ch [ilma::tracked_changes $tracked [ilma::root]]
        expr {[llength $ch] ? [list "changed: [join $ch {, }]"] : {}}
    }
}
# The checklist's test evidence names cases: after a whole run each must have run, or an
# item would stand unbuilt for a renamed test.
if {$whole} {
    own_case "checklist: every test its evidence names ran" {
        ilma::spec::load
        set miss {}
        foreach x [ilma::brief::test_globs] {
            lassign $x id g
            set hit 0
            dict for {n r} $results { if {[string match $g $n]} { set hit 1; break } }
            # an item whose block is not drawn yet names tests still to be written
            if {!$hit && ![ilma::brief::waiting $id]} { lappend miss "no case matches $id: $g" }
        }
        set miss
    }
}
# a whole run's cases are the evidence `make report` reads for the checklist
if {$whole} {
    file mkdir [ilma::root build test]
    set t ""
    dict for {n r} $results { append t "[list $r $n]\n" }
    ilma::write [ilma::root build test results.txt] $t
}
# the not-met list from every figure measured so far and this run's cases
if {[catch {ilma::spec::load; ilma::spec::notmet_print "" $results} msg]} { puts "not-met list unavailable: $msg" }
puts ""
foreach l $failed { puts $l }
if {$nokit} { puts "nokit: $nokit" }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
