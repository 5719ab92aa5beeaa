#!/usr/bin/env tclsh
# The brief's planted faults. Each is a patch, tests/cases/faults/KIND.patch, applied to
# a copy of the sources (tcl/ilma/plant.tcl, build/plant/KIND) whose own flow runs the
# step that must catch it; the product has no switch that draws a fault. The verdict,
# judged by the repository's own gate on the copy's figures, goes to
# build/faults/KIND.txt: fault, planted (the patch's first line), gate, the figures the
# gate saw, caught yes|no (the file a test and `make report` read).
#   tclsh tests/faults.tcl lcas            the cascodes at the kit minimum L: the gain row
#                                          (least gain over the swing) at every corner
#   tclsh tests/faults.tcl cmfb_open_sch   the CMFB's output opened in the top schematic:
#                                          the clocked CMFB bench at every corner
#   tclsh tests/faults.tcl spacing|missize|open|short|cmfb_open
#                                          the OTA layout's faults: DRC (spacing) or LVS
#                                          of the top
#   tclsh tests/faults.tcl cint_sch RECORD-ARGS...
#                                          Ci1 halved in the modulator's schematic: its
#                                          transistor record at tt (loop/beh_run.tcl's
#                                          record options) against the SNDR row
#   tclsh tests/faults.tcl beh_gain1 RECORD-ARGS...
#                                          the behavioural first integrator 10 % high:
#                                          its noiseless record against the reference
#                                          loop (the same bits for 256 cycles, states
#                                          within 1 mV)
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

namespace eval faults {
    # the gate each layout fault must meet
    variable layout_gate {spacing drc missize lvs open lvs short lvs cmfb_open lvs}
    variable kinds {lcas cmfb_open_sch spacing missize open short cmfb_open cint_sch beh_gain1}
}

# Runs a script of the copy: its own tclsh, its own build/.
proc faults::run {tree args} {
    exec tclsh {*}$args >@ stdout 2>@ stderr
}

# The fault's verdict file in the repository's build/faults.
proc faults::write {kind lines} {
    set f [ilma::root build faults $kind.txt]
    ilma::write $f "[join $lines \n]\n"
    puts [join $lines \n]
}

# What the copy's patch plants, its first line without the mark, as one list element so
# that the result file reads back by ilma::results.
proc faults::planted_line {tree} {
    set l [lindex [split [ilma::slurp [file join $tree PLANTED.txt]] \n] 0]
    list [regsub "^[set ilma::plant::mark]:\\s*" $l ""]
}

# A corner figure of the copy's bench, judged by the repository's row.
proc faults::ota_bench_fault {kind bench key judge} {
    set tree [ilma::plant::patched $kind]
    ilma::spec::load
    set corners [dict get [ilma::spec::row ota_gain] corners]
    set lines [list "fault $kind" "planted [planted_line $tree]" "tree $tree"]
    set n 0
    foreach c $corners {
        run $tree [file join $tree ota ota_bench.tcl] $bench $c sch
        set res [ilma::results [file join $tree build ota res ota_${bench}_${c}_sch.txt]]
        set v [dict get $res $key]
        set verdict [apply [list {v res} $judge] $v $res]
        lappend lines "value_$c $v" "verdict_$c $verdict"
        if {$verdict eq "fail"} { incr n }
    }
    return [list $lines [expr {$n == [llength $corners]}]]
}

proc faults::main {argv} {
    variable kinds
    variable layout_gate
    set args [lassign $argv kind]
    if {$kind ni $kinds} { error "unknown fault \"$kind\"; the planted faults are [join $kinds {, }]" }
    if {$kind ni {cint_sch beh_gain1} && [llength $args]} { error "fault $kind takes no options" }
    ilma::kit
    ilma::spec::load
    switch -- $kind {
        lcas {
            lassign [ota_bench_fault lcas swing a_min_db {ilma::spec::check ota_gain $v}] lines caught
            set lines [linsert $lines 3 "gate ota_gain (least incremental gain over the loop's swing), every corner of the row"]
        }
        cmfb_open_sch {
            lassign [ota_bench_fault cmfb_open_sch cmfb cm_err_last_max {dict get $res cm_verdict}] lines caught
            set lines [linsert $lines 3 "gate cmfb bench (output common mode within cm_err_max), every corner of ota_gain"]
        }
        cint_sch {
            if {![llength $args]} { error "fault cint_sch needs the record's options (loop/beh_run.tcl -amp -bin -n -cycles -seed)" }
            set tree [ilma::plant::patched cint_sch]
            set rec [file join $tree build dsm fault cint]
            run $tree [file join $tree loop beh_run.tcl] -view sch -corner tt {*}$args -out $rec
            uplevel #0 [list source [ilma::root dsm dsm_agree.tcl]]
            set s [dict get [dsmagree::spectrum $rec] sndr]
            set v [ilma::spec::check sndr_peak $s]
            set caught [expr {$v eq "fail"}]
            set r [ilma::results [file join $rec run.txt]]
            set lines [list "fault cint" "planted [planted_line $tree]" "tree $tree" "record $rec" \
                "gate sndr_peak on the transistor record" "corner [dict get $r corner]" \
                "points [dict get $r n]" "sndr $s" "row sndr_peak" "row_verdict $v"]
        }
        beh_gain1 {
            if {![llength $args]} { error "fault beh_gain1 needs the record's options (loop/beh_run.tcl -cycles -amp -bin -n -noiseless)" }
            set tree [ilma::plant::patched beh_gain1]
            set rec [file join $tree build loop beh gain1]
            run $tree [file join $tree loop beh_run.tcl] {*}$args -out $rec
            # the reference loop is the repository's own, on the copy's record
            uplevel #0 [list source [ilma::root loop beh_model.tcl]]
            set c [loop::beh_compare $rec]
            set caught [expr {![dict get $c agree256]}]
            set lines [list "fault beh_gain1" "planted [planted_line $tree]" "tree $tree" "record $rec" \
                "gate agreement with the reference loop: the same bits for 256 cycles, states within 1 mV" \
                "states [dict get $c states]" "agree256 [dict get $c agree256]"]
        }
        default {
            set tree [ilma::plant::patched $kind]
            # the copy's own layout, reference netlist, DRC and LVS of the top
            set env [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL]
            exec {*}$env make -C $tree -j1 build/ota/drc.txt build/ota/lvs.txt >@ stdout 2>@ stderr
            set d [ilma::slurp [file join $tree build ota drc.txt]]
            set l [ilma::slurp [file join $tree build ota lvs.txt]]
            if {![regexp -line {^drc_count (-?\d+)} $d -> ndrc]} { error "$tree/build/ota/drc.txt has no drc_count" }
            if {![regexp -line {^lvs (\S+)} $l -> lvs]} { error "$tree/build/ota/lvs.txt has no lvs verdict" }
            set gate [dict get $layout_gate $kind]
            set caught [expr {$gate eq "drc" ? $ndrc > 0 : $lvs ne "match"}]
            set what {}
            regexp -line {^fault \S+: (.*)$} [ilma::slurp [file join $tree build ota layout.txt]] -> what
            set lines [list "fault $kind" "planted [planted_line $tree]" "tree $tree" [list drawn $what] \
                "gate $gate" "drc_count $ndrc" "lvs $lvs"]
            foreach x [split [string trim $l] \n] { if {[string match "reason:*" $x]} { lappend lines "lvs_$x" } }
            foreach x [split [string trim $d] \n] { if {[string match "rule *" $x]} { lappend lines "drc_$x" } }
        }
    }
    lappend lines "caught [expr {$caught ? "yes" : "no"}]"
    write $kind $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main faults.tcl { faults::main $argv }
}
