#!/usr/bin/env tclsh
# Holds every measured figure against the specification table, writes the report and
# prints the not-met list (the checklist's test evidence from the last whole test run,
# build/test/results.txt). Exit 1 when the gate says CI must fail (once a release is out,
# anything in the list but a row out of reach); with -release, also before, because no
# release is cut while the list holds anything but rows out of reach. A mistake in the options is one line on
# stderr and exit 1 (exit 2 is nokit's).
#
#   tclsh spec/check.tcl ?-spec FILE? ?-meas DIR? ?-report FILE? ?-release?
#   tclsh spec/check.tcl -corners short|full   prints that form's corners (for make)
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

ilma::main check.tcl {
    set usage "usage: check.tcl ?-spec FILE? ?-meas DIR? ?-report FILE? ?-release? | -corners short|full"
    set specfile ""; set meas ""; set out ""; set cutting 0
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        if {$a in {-spec -meas -report -corners} && $k + 1 >= [llength $argv]} {
            error "option $a needs a value; $usage"
        }
        switch -- $a {
            -spec    { set specfile [lindex $argv [incr k]] }
            -meas    { set meas [lindex $argv [incr k]] }
            -report  { set out [lindex $argv [incr k]] }
            -release { set cutting 1 }
            -corners {
                set form [lindex $argv [incr k]]
                if {$form ni {short full}} { error "unknown form \"$form\"; the forms are short, full" }
                ilma::spec::load
                puts [ilma::spec::corners $form]
                exit 0
            }
            default  { error "unknown option \"$a\"; $usage" }
        }
    }
    ilma::spec::load $specfile
    if {$meas ne ""} { ilma::spec::measdir $meas }
    set md [ilma::spec::report $out]
    set n [ilma::spec::notmet_print]
    puts "report: $md"
    if {[ilma::spec::gate]} {
        puts "spec gate: FAIL (release [ilma::spec::release], [ilma::spec::blocking] entries of the not-met list beside the rows out of reach)"
        exit 1
    }
    set b [ilma::spec::blocking]
    if {$cutting && $b} {
        puts "no release while the not-met list holds $b entries beside the rows out of reach"
        exit 1
    }
    exit 0
}
