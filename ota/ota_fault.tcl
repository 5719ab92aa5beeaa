#!/usr/bin/env tclsh
# Planted faults on the schematic side of the OTA core, each in its own run folder.
#   lcas: every cascode (M5..M8) cut to the kit's minimum L; the gain row must fail.
# Writes build/faults/KIND.txt: the figure the gate saw, the gate's verdict, caught 0/1.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [info script]] ota_files.tcl]

ilma::main ota_fault.tcl {
    set kind [lindex $argv 0]
    if {$kind ne "lcas" || [llength $argv] != 1} { error "unknown fault \"$argv\"; the schematic-side fault is lcas" }
    ilma::spec::load
    set dir [ilma::rundir fault_$kind]
    switch $kind {
        lcas {
            set rows {}
            foreach r [ota::sizes] {
                if {[string match "* cascode" [dict get $r role]]} {
                    dict set r l [ilma::lmin [dict get $r model]]
                }
                lappend rows $r
            }
            set f [ilma::csv_write $dir/ota_sizes.csv [dict keys [lindex $rows 0]] $rows]
            set ::env(ILMA_SIZES) $f
            set ::env(ILMA_TAG) fault_$kind
            # the row is held at each of its corners, as for the clean cell
            set out "fault lcas\nplanted M5..M8 (the cascodes) at the kit minimum L in the schematic\ngate ota_gain\n"
            set caught 0
            foreach c [dict get [ilma::spec::row ota_gain] corners] {
                # the row's figure: the least incremental gain over the loop's output swing
                exec tclsh [ilma::root ota ota_bench.tcl] swing $c sch >@ stdout 2>@ stderr
                set res [ilma::results [ilma::root build ota res ota_swing_${c}_sch_fault_$kind.txt]]
                set g [dict get $res a_min_db]
                set verdict [ilma::spec::check ota_gain $g]
                append out "value_$c $g\nverdict_$c $verdict\n"
                if {$verdict eq "fail"} { set caught 1 }
            }
            append out "caught $caught\n"
        }
    }
    ilma::write [ilma::root build faults $kind.txt] $out
    puts $out
}
