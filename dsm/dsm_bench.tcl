#!/usr/bin/env tclsh
# The transient's cost, a benchmark (never a test): one short record of each view and
# setting, and of the transistor view with one device group made ideal, each on one core:
#   tclsh dsm/dsm_bench.tcl DIR ?-cycles N?
# prints and writes DIR/bench.csv: time points and Newton iterations a cycle, seconds,
# minutes of one core per 1000 cycles and per 4096-cycle record. What a device group
# costs is the record's time less that of the record with the group ideal: the switches
# as the behavioural view's switch (loop/va/dsm_sw.va), the OTAs (both cores, both CMFBs,
# the bias) as the behavioural OTA (loop/va/dsm_ota.va).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [ilma::root loop beh_model.tcl]

namespace eval dsmbench {
    variable cycles 128
    # the stimulus of the records (dsm/dsm.mk), shorter
    variable stim {-amp -5 -bin 13 -n 4096 -seed 1}
}

# Runs beh_run.tcl for one view; returns its run folder (the deck is beh.cir there).
proc dsmbench::base {dir view settings} {
    variable cycles; variable stim
    set out [file join $dir ${view}_$settings]
    set a [list -cycles $cycles {*}$stim -out $out]
    if {$view eq "sch"} { lappend a -view sch -settings $settings }
    exec tclsh [ilma::root loop beh_run.tcl] {*}$a 2>@1
    dict get [ilma::results [file join $out run.txt]] rundir
}

# ngspice's own counts and time from a log
proc dsmbench::counts {log} {
    set t [ilma::slurp $log]
    set r [dict create]
    foreach {k re} {points {Accepted timepoints\s*=\s*(\d+)} rejected {Rejected timepoints\s*=\s*(\d+)}
                    iterations {Transient iterations\s*=\s*(\d+)} seconds {Transient analysis time\s*=\s*([0-9.eE+-]+)}} {
        if {![regexp $re $t -> v]} { error "$log: no \"$k\" in ngspice's statistics" }
        dict set r $k $v
    }
    return $r
}

# A variant of a deck in a folder of its own: edit is a command prefix applied to its text.
proc dsmbench::variant {src name edit} {
    set dir [ilma::rundir bench_$name]
    foreach f [glob -directory $src -tails nz_*.txt .spiceinit] { file copy -force [file join $src $f] [file join $dir $f] }
    ilma::write [file join $dir beh.cir] [{*}$edit [ilma::slurp [file join $src beh.cir]]]
    ilma::spice $dir beh.cir {singular matrix:\s+check nodes n\.xdut\.ncmp#[ms] and n\.xdut\.ncmp#[ms]}
    return [file join $dir beh.log]
}

proc dsmbench::options {opts deck} {
    regsub -line {^\.options .*$} $deck $opts
}

# the switch cells as the behavioural switch (a PMOS cell's active-low gate by its
# active-high twin)
proc dsmbench::ideal_switches {deck} {
    set out {}
    foreach l [split $deck \n] {
        if {[regexp {^X(S\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\s(sw_\S+)$} $l -> n a b c cell]} {
            set c [string map {phi2d_b phi2d phi2db_b phi2db} $c]
            lappend out "N$n $a $b $c dsm_swi"
        } else { lappend out $l }
    }
    set t [join $out \n]
    regsub {\.model dsm_cmpm} $t ".model dsm_swi dsm_sw vhi=\{vdd\} gon=1e-4\n.model dsm_cmpm" t
    return $t
}

# the two cores, their CMFBs and the bias as the behavioural OTA
proc dsmbench::ideal_otas {deck} {
    set out {}
    foreach l [split $deck \n] {
        if {[regexp {^Xxc([12])\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $l -> k inp inn op on]} {
            lappend out "Nota$k $inp $inn $op $on vcm dsm_otam"
        } elseif {[regexp {^(Xxf[12]|Xxbias|Bhold_cmfb)} $l]} {
        } else { lappend out $l }
    }
    set t [join $out \n]
    regsub {\.model dsm_cmpm} $t ".model dsm_otam dsm_ota a0=\{ota_a0\} gm=\{beh_gm\} imax=\{beh_imax\} vsw=\{beh_vsw\} cout=\{beh_cout\}\n.model dsm_cmpm" t
    return $t
}

proc dsmbench::main {dir} {
    variable cycles
    file mkdir $dir
    set rows {}
    set add {apply {{rows what log} {
        upvar $rows r
        set c [dsmbench::counts $log]
        set n $::dsmbench::cycles
        set s [dict get $c seconds]
        lappend r [dict create what $what points_per_cycle [format %.0f [expr {double([dict get $c points]) / $n}]] \
            rejected_per_cycle [format %.0f [expr {double([dict get $c rejected]) / $n}]] \
            iterations_per_cycle [format %.0f [expr {double([dict get $c iterations]) / $n}]] seconds [format %.2f $s] \
            min_per_kcycle [format %.2f [expr {1000.0 * $s / $n / 60.0}]] min_per_4096 [format %.1f [expr {4096.0 * $s / $n / 60.0}]]]
    }}}
    set b [base $dir beh records]
    {*}$add rows "behavioural view" [file join $b beh.log]
    set s [base $dir sch records]
    {*}$add rows "transistor view, records' settings ([string trim [dict get $loop::sch_settings records]])" [file join $s beh.log]
    set st [base $dir sch states]
    {*}$add rows "transistor view, states' settings ([string trim [dict get $loop::sch_settings states]])" [file join $st beh.log]
    foreach {name opts what} {
        defaults {.options method=gear interp} "transistor view, gear at the default tolerances"
        trap {.options interp} "transistor view, trapezoidal at the default tolerances"
        reltol4 {.options method=gear interp reltol=1e-4} "transistor view, gear, reltol 1e-4"
    } {
        {*}$add rows $what [variant $s $name [list dsmbench::options $opts]]
    }
    {*}$add rows "transistor view, switches ideal (records' settings)" [variant $s ideal_sw dsmbench::ideal_switches]
    {*}$add rows "transistor view, OTAs behavioural (records' settings)" [variant $s ideal_ota dsmbench::ideal_otas]
    # what each device group costs: the record's time less that of the record with the
    # group ideal
    set rec [lindex $rows 1]
    foreach {i what} {6 "cost of the switches (the record less the record with them ideal)" 7 "cost of the OTAs, bias and CMFBs (the record less the record with them behavioural)"} {
        set r [lindex $rows $i]
        set ds [expr {[dict get $rec seconds] - [dict get $r seconds]}]
        lappend rows [dict create what $what points_per_cycle - rejected_per_cycle - \
            iterations_per_cycle [expr {[dict get $rec iterations_per_cycle] - [dict get $r iterations_per_cycle]}] \
            seconds [format %.2f $ds] min_per_kcycle [format %.2f [expr {1000.0 * $ds / $cycles / 60.0}]] \
            min_per_4096 [format %.1f [expr {4096.0 * $ds / $cycles / 60.0}]]]
    }
    ilma::csv_write [file join $dir bench.csv] {what points_per_cycle rejected_per_cycle iterations_per_cycle seconds min_per_kcycle min_per_4096} $rows
    foreach r $rows {
        puts [format "%-78s %5s pts %4s rej %6s it /cycle  %7.2f s  %6.2f min/1000  %6.1f min/4096" [dict get $r what] \
            [dict get $r points_per_cycle] [dict get $r rejected_per_cycle] [dict get $r iterations_per_cycle] \
            [dict get $r seconds] [dict get $r min_per_kcycle] [dict get $r min_per_4096]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_bench.tcl {
        set args [lassign $argv dir]
        if {$dir eq "" || ([llength $args] && ([lindex $args 0] ne "-cycles" || [llength $args] != 2))} {
            error "usage: tclsh dsm/dsm_bench.tcl DIR ?-cycles N?"
        }
        if {[llength $args]} {
            set n [lindex $args 1]
            if {![string is integer -strict $n] || $n < 8} { error "-cycles \"$n\" is not a count of 8 or more" }
            set dsmbench::cycles $n
        }
        ilma::kit
        dsmbench::main [file normalize $dir]
    }
}
