#!/usr/bin/env tclsh
# Planted faults on the schematic side of the OTA, each in its own run folder.
#   lcas:      every cascode (M5..M8) cut to the kit's minimum L; the gain row must fail
#              at every corner of the row.
#   cmfb_open: the top drawn with the core's sink gates on a net of their own, apart from
#              the CMFB's output (the brief's "CMFB net opened"); the CMFB bench must
#              fail at every corner it runs.
# Writes build/faults/lcas.txt or build/faults/cmfb_open_sch.txt: the figure each gate
# saw, its verdict, caught 0/1.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [info script]] ota_files.tcl]

ilma::main ota_fault.tcl {
    set kind [lindex $argv 0]
    set kinds {lcas cmfb_open}
    if {$kind ni $kinds || [llength $argv] != 1} { error "unknown fault \"$argv\"; the schematic-side faults are [join $kinds {, }]" }
    ilma::spec::load
    set dir [ilma::rundir fault_$kind]
    set ::env(ILMA_TAG) fault_$kind
    set caught 0
    switch $kind {
        lcas {
            set rows {}
            foreach r [ota::sizes] {
                if {[dict get $r cell] eq "ota_core" && [string match "* cascode" [dict get $r role]]} {
                    dict set r l [ilma::lmin [dict get $r model]]
                }
                lappend rows $r
            }
            set f [ilma::csv_write $dir/ota_sizes.csv [dict keys [lindex $rows 0]] $rows]
            set ::env(ILMA_SIZES) $f
            # the row is held at each of its corners, as for the clean cell
            set out "fault lcas\nplanted M5..M8 (the cascodes) at the kit minimum L in the schematic\ngate ota_gain\n"
            foreach c [dict get [ilma::spec::row ota_gain] corners] {
                # the row's figure: the least incremental gain over the loop's output swing
                exec tclsh [ilma::root ota ota_bench.tcl] swing $c sch >@ stdout 2>@ stderr
                set res [ilma::results [ilma::root build ota res ota_swing_${c}_sch_fault_$kind.txt]]
                set g [dict get $res a_min_db]
                set verdict [ilma::spec::check ota_gain $g]
                append out "value_$c $g\nverdict_$c $verdict\n"
                if {$verdict eq "fail"} { incr caught }
            }
            set caught [expr {$caught == [llength [dict get [ilma::spec::row ota_gain] corners]]}]
            set file [ilma::root build faults lcas.txt]
        }
        cmfb_open {
            set ::env(ILMA_FAULT) cmfb_open
            set out "fault cmfb_open\nplanted the core's sink gates on a net of their own (the CMFB's output opened) in the top schematic\ngate cmfb bench (output common mode within cm_err_max)\n"
            set corners [dict get [ilma::spec::row ota_gain] corners]
            foreach c $corners {
                exec tclsh [ilma::root ota ota_bench.tcl] cmfb $c sch >@ stdout 2>@ stderr
                set res [ilma::results [ilma::root build ota res ota_cmfb_${c}_sch_fault_$kind.txt]]
                set verdict [dict get $res cm_verdict]
                append out "value_$c [dict get $res cm_err_last_max]\nverdict_$c $verdict\n"
                if {$verdict eq "fail"} { incr caught }
            }
            set caught [expr {$caught == [llength $corners]}]
            set file [ilma::root build faults cmfb_open_sch.txt]
        }
    }
    append out "caught $caught\n"
    ilma::write $file $out
    puts $out
}
