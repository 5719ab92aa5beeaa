#!/usr/bin/env tclsh
# The transistor view's records (loop/beh_run.tcl -view sch): their figures, their
# agreement with the behavioural view on the same stimulus (the planted Ci1 fault is
# judged by tests/faults.tcl on a patched copy's record).
#   tclsh dsm/dsm_agree.tcl figures DIR        SNDR, SNR, THD (loop/spectrum.py) over the
#       record's last NFFT cycles and the analog current; DIR/figures.txt; the spec rows
#       sndr_peak and i_analog at the record's corner on view sch (a record with the
#       noise scaled writes no row)
#   tclsh dsm/dsm_agree.tcl sndr SCH BEH OUT   both SNDRs within agree_sndr_db (OUT)
#   tclsh dsm/dsm_agree.tcl states SCH BEH OUT every state within agree_states_v and the
#       same bits over the first agree_cycles cycles (OUT)
# Every OUT holds "key value" lines ending in "verdict pass|fail".
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [ilma::root loop beh_model.tcl]

namespace eval dsmagree {
    # the brief's acceptance: "agree within 2 dB in SNDR and within 5 mV in integrator
    # output over the first 64 cycles" (tests/test_dsm.tcl holds these to the brief)
    variable agree_sndr_db 2.0
    variable agree_states_v 5e-3
    variable agree_cycles 64
    # the brief's "CI transistor records are 4096 cycles": a record's spectrum at least
    # this many points, run to its end
    variable record_points 4096
    # a record's SNDR against its independent check, a sine fitted in the time domain to
    # the same bits: the fit leaves the tone's window leakage in its residue, which the
    # spectrum's window does not (loop/spectrum.py --time), hence more than hundredths
    variable fit_db 1.5
    # a record's average supply current against the operating point's, relative to the
    # operating point: the clocked switches' and the CMFB's charge moves it by a percent
    variable current_rel 0.03
}

proc dsmagree::run_info {dir} {
    set f [file join $dir run.txt]
    if {![file exists $f]} { error "no run.txt in $dir: run loop/beh_run.tcl -out $dir first" }
    ilma::results $f
}

# SNDR, SNR, THD of a record's bits over its last NFFT cycles.
proc dsmagree::spectrum {dir} {
    set r [run_info $dir]
    set N [dict get $r cycles]; set n [dict get $r n]
    if {$N < $n} { error "$dir: $N cycles, fewer than the FFT's $n" }
    loop::sndr [file join $dir bits.txt] $n [dict get $r bin] [expr {$N - $n}]
}

proc dsmagree::figures {dir} {
    set r [run_info $dir]
    set s [spectrum $dir]
    set f [dict create view [dict get $r view] corner [dict get $r corner] \
        amp_dbfs [dict get $r amp_dbfs] sndr [dict get $s sndr] snr [dict get $s snr] thd [dict get $s thd] \
        sig_dbfs [dict get $s sig_dbfs]]
    if {[dict get $r view] eq "sch"} {
        # the analog current at 3.3 V: the supply's (the reference current comes from it)
        # and what the DAC draws from vrefp
        set ia [expr {[dict get $r i_vdd] + [dict get $r i_vrefp]}]
        dict set f i_vdd [dict get $r i_vdd]
        dict set f i_vrefp [dict get $r i_vrefp]
        dict set f i_analog $ia
        # the spec's figures come only from records at the noise's true level
        if {[dict get $r noisescale] == 1} {
            set src "dsm record [file tail $dir]: [dict get $r cycles] cycles at [dict get $r amp_dbfs] dBFS"
            ilma::spec::record sndr_peak [dict get $r corner] sch [format %.2f [dict get $s sndr]] $src
            ilma::spec::record sndr_stretch [dict get $r corner] sch [format %.2f [dict get $s sndr]] $src
            ilma::spec::record i_analog [dict get $r corner] sch [format %.2f [expr {$ia * 1e6}]] "$src: vdd and vrefp"
        }
    }
    Write [file join $dir figures.txt] $f
    return $f
}

proc dsmagree::Write {file d} {
    set t ""
    dict for {k v} $d { append t "$k $v\n" }
    ilma::write $file $t
}

# The gates themselves, on numbers (the tests plant their cases here).
proc dsmagree::sndr_verdict {a b} {
    variable agree_sndr_db
    expr {[loop::agree_sndr $a $b $agree_sndr_db] ? "pass" : "fail"}
}
proc dsmagree::states_verdict {a b} {
    variable agree_states_v
    expr {[loop::agree_states $a $b $agree_states_v] ? "pass" : "fail"}
}

# The records' checks over the corners, one verdict each over rows (dicts, one a corner)
# that the tests plant edges in: {pass|fail {corner ...}}, the corners that fail.
#   records_verdict: corner n cycles bits; each spectrum at least record_points points,
#                    run for at least its points, one bit a cycle
#   fit_verdict:     corner sndr sndr_time; the two within fit_db, either side
#   current_verdict: corner i_rec i_op; within current_rel of the operating point's,
#                    either side
proc dsmagree::Verdict {rows test} {
    set bad {}
    foreach r $rows { if {![apply [list r $test ::dsmagree] $r]} { lappend bad [dict get $r corner] } }
    list [expr {[llength $bad] ? "fail" : "pass"}] $bad
}
proc dsmagree::records_verdict {rows} {
    Verdict $rows {
        variable record_points
        dict with r {}
        expr {[string is integer -strict $n] && $n >= $record_points && $cycles >= $n && $bits == $cycles}
    }
}
proc dsmagree::fit_verdict {rows} {
    Verdict $rows {
        variable fit_db
        ilma::agree [dict get $r sndr] [dict get $r sndr_time] $fit_db
    }
}
proc dsmagree::current_verdict {rows} {
    Verdict $rows {
        variable current_rel
        dict with r {}
        expr {[string is double -strict $i_rec] && [string is double -strict $i_op] && $i_op != 0
              && abs($i_rec - $i_op) <= $current_rel * abs($i_op)}
    }
}

# the first agree_cycles cycles of a record's bits and states
proc dsmagree::head {dir} {
    variable agree_cycles
    set b [loop::beh_read $dir]
    if {[llength [dict get $b v]] < $agree_cycles} { error "$dir: [llength [dict get $b v]] cycles, fewer than the $agree_cycles the gate compares" }
    foreach k {v x1 x2} { dict set b $k [lrange [dict get $b $k] 0 $agree_cycles-1] }
    return $b
}

# the two records were run on one stimulus (amplitude, tone, noise): the noise samples a
# seed gives depend on the record's length too (each source's sequence follows the
# previous one's), so a seeded pair must also be of one length
proc dsmagree::same_stimulus {sch beh} {
    set a [run_info $sch]; set b [run_info $beh]
    set keys {amp_dbfs bin n seed noisescale}
    if {[dict get $a seed] ne "none"} { lappend keys cycles }
    foreach k $keys {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : ""}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : ""}]
        if {$x ne $y} { error "$sch and $beh ran on different stimuli: $k $x against $y" }
    }
}

proc dsmagree::sndr {sch beh out} {
    variable agree_sndr_db
    same_stimulus $sch $beh
    set a [dict get [spectrum $sch] sndr]; set b [dict get [spectrum $beh] sndr]
    Write $out [dict create sndr_sch $a sndr_beh $b dsndr [format %.3f [expr {$a - $b}]] limit_db $agree_sndr_db verdict [sndr_verdict $a $b]]
}

proc dsmagree::states {sch beh out} {
    variable agree_states_v; variable agree_cycles
    same_stimulus $sch $beh
    set a [head $sch]; set b [head $beh]
    set d [loop::states_diff $a $b]
    Write $out [dict create cycles $agree_cycles bit [dict get $d bit] dx_v [dict get $d dx] at [dict get $d at] \
        which [dict get $d which] limit_v $agree_states_v report [list [loop::states_report $a $b]] verdict [states_verdict $a $b]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_agree.tcl {
        set usage "usage: tclsh dsm/dsm_agree.tcl figures DIR | sndr SCH BEH OUT | states SCH BEH OUT"
        set args [lassign $argv mode]
        set arity {figures 1 sndr 3 states 3}
        if {![dict exists $arity $mode] || [llength $args] != [dict get $arity $mode]} { error $usage }
        ilma::spec::load
        set out [dsmagree::$mode {*}[lmap a $args {file normalize $a}]]
        if {$mode eq "figures"} {
            puts [format "%s: SNDR %.2f dB, SNR %.2f dB, THD %.2f dBc%s" [lindex $args 0] [dict get $out sndr] [dict get $out snr] [dict get $out thd] \
                [expr {[dict exists $out i_analog] ? [format ", analog current %.2f uA" [expr {1e6 * [dict get $out i_analog]}]] : ""}]]
        } else {
            puts "[lindex $args end]: [string trim [ilma::slurp [lindex $args end]]]"
        }
    }
}
