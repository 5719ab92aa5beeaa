# The noise check the brief asks for (loop/noise_check.tcl): the record the flow leaves at tt
# (make noise-check), the 1 dB gate's own boundaries, the source bank against the
# models it stands for, and a planted fault (the white source's sigma doubled) that a
# short record must catch while the same short record without the fault passes. The
# short records run here, each in its own run folder (build/run/nchk_test_*); the full
# record is the flow's, read, never rewritten.
set here [file dirname [file normalize [info script]]]
source [file join $here .. loop noise_check.tcl]

set res [ilma::root build ota res]
set record [file join $res noise_check_tt.txt]
set bench [file join $res ota_noise_tt_sch.txt]
set checker [ilma::root loop noise_check.tcl]

# --- the gate's own boundaries --------------------------------------------------------------
ilma::test "gate: just inside 1 dB passes, just past fails, both signs" {
    foreach d {0.99 -0.99 0.0 1.0 -1.0} {
        ilma::expect {[loop::noise_gate [list $d] 1.0]} "$d dB passes"
    }
    foreach d {1.01 -1.01} {
        ilma::expect {![loop::noise_gate [list $d] 1.0]} "$d dB fails"
    }
    ilma::expect {[loop::noise_gate {0.2 -0.99 0.99 0.5} 1.0]} "every deviation inside passes"
    ilma::expect {![loop::noise_gate {0.2 -0.99 1.01 0.5} 1.0]} "one past among many fails"
    ilma::expect {![loop::noise_gate {0.2 -1.01} 1.0]} "one past below among many fails"
    ilma::expect {![loop::noise_gate {} 1.0]} "nothing checked is not a pass"
    ilma::expect {![loop::noise_gate {0.1 NaN} 1.0]} "NaN fails"
    ilma::expect {![loop::noise_gate {0.1 x} 1.0]} "a word fails"
}

# --- the sources' bank against the models (no simulation) ----------------------------------
ilma::test "bank: the sections follow kf/f and k/f^alpha within 0.1 dB over 20 Hz..100 kHz" {
    set w2 0.0
    foreach alpha {1.0 1.04 0.9} {
        set m [list $w2 1e-10 $alpha]
        set bank [nchk::bank $m 3.16227766e6]
        set worst 0.0
        foreach f {20 50 100 200 500 1000 2000 5000 10000 20000 50000 100000} {
            set d [nchk::db [nchk::bench_psd $w2 $bank 0 $f] [nchk::model $m $f]]
            if {abs($d) > abs($worst)} { set worst $d }
        }
        ilma::expect {abs($worst) <= 0.1} "alpha $alpha: the bank is [format %+.3f $worst] dB off its model"
    }
}

# --- the flow's record ----------------------------------------------------------------------
ilma::test "recorded check at tt: transient and model within 1 dB of .noise, 20 Hz..100 kHz" {
    if {![file exists $record]} { error "no $record: run make noise-check (it needs the OTA noise bench's $bench)" }
    if {![file exists $bench]} { error "no $bench: the record has no bench result to stand on (make ota-sim)" }
    set r [ilma::results $record]
    ilma::expect {[file normalize [dict get $r figures]] eq [file normalize $bench]} "the record was made from [dict get $r figures], not from the flow's $bench"
    ilma::expect {[file mtime $record] >= [file mtime $bench]} "the record is older than the bench result: run make noise-check"
    ilma::expect {[dict get $r model] eq "1f" && [dict get $r white_scale] == 1.0} "the record is the behavioural view's model, unscaled"
    set devs {}
    foreach f $nchk::freqs {
        foreach k {noise model tran dev_tran dev_model scatter} {
            ilma::expect {[dict exists $r ${k}_$f]} "the record has ${k}_$f"
        }
        lappend devs [dict get $r dev_tran_$f]
        ilma::expect {[dict get $r scatter_$f] <= 0.3} "the estimate at $f Hz scatters [dict get $r scatter_$f] dB (1 sigma), not well under 1 dB"
    }
    lappend devs [dict get $r dev_model_band_max]
    set gate [loop::noise_gate $devs [dict get $r tol_db]]
    ilma::expect {$gate == ([dict get $r verdict] eq "pass")} "the recorded verdict [dict get $r verdict] disagrees with the gate on the recorded deviations"
    ilma::expect {[dict get $r tol_db] == 1.0} "the tolerance is our 1 dB (the brief gives none)"
    puts [format "  noise check tt: transient %+.2f dB at %s Hz, model %+.2f dB at %s Hz (band), scatter <= %.2f dB, %s s" \
        [dict get $r dev_tran_max] [dict get $r dev_tran_max_at] [dict get $r dev_model_band_max] \
        [dict get $r dev_model_band_max_at] [dict get $r scatter_max] [dict get $r seconds]]
    ilma::expect {[dict get $r verdict] eq "pass"} "verdict [dict get $r verdict]: transient [dict get $r dev_tran_max] dB at [dict get $r dev_tran_max_at] Hz, model [dict get $r dev_model_band_max] dB at [dict get $r dev_model_band_max_at] Hz"
}

# --- the planted fault ----------------------------------------------------------------------
# 2^16 steps of the high record only (10..100 kHz, where the white part counts): about
# 0.1-0.3 dB of scatter, while the doubled sigma lifts the density 2.3 dB at 10 kHz and
# 5.2 dB at 100 kHz.
proc short {name args} {
    global checker record bench
    set sp [file rootname $bench].csv
    if {[file exists $record]} { set sp [dict get [ilma::results $record] spectrum] }
    if {![file exists $sp]} { error "no $sp: the short records need the OTA noise bench's spectrum (make ota-sim)" }
    set out [ilma::root build run nchk_test_$name]
    exec tclsh $checker -spectrum $sp -out $out -n 16 -freqs {10000 20000 50000 100000} -seed 3 {*}$args 2>@1
    return [ilma::results [file join $out noise_check_tt.txt]]
}

ilma::test "planted fault: the white source's sigma doubled fails the 1 dB check; unfaulted, the same short record passes" {
    set ok [short short]
    set bad [short fault -white 2]
    set worst 0.0
    foreach f {10000 20000 50000 100000} {
        # the fault's deviation is the one its sources should give, within the scatter
        set want [expr {20.0 * log10([dict get $bad bench_$f] / [dict get $bad noise_$f])}]
        set got [dict get $bad dev_tran_$f]
        ilma::expect {abs($got - $want) <= 4.0 * [dict get $bad scatter_$f] + 0.05} "at $f Hz the faulted record is $got dB off .noise where its sources give $want dB"
        set worst [expr {max($worst, $got)}]
    }
    puts [format "  short record: transient %+.2f dB at %s Hz (scatter <= %.2f dB) %s; doubled white sigma: %+.2f dB at 10 kHz, %+.2f dB at 100 kHz %s" \
        [dict get $ok dev_tran_max] [dict get $ok dev_tran_max_at] [dict get $ok scatter_max] [dict get $ok verdict] \
        [dict get $bad dev_tran_10000] [dict get $bad dev_tran_100000] [dict get $bad verdict]]
    ilma::expect {[dict get $ok verdict] eq "pass"} "the unfaulted short record fails ([dict get $ok dev_tran_max] dB at [dict get $ok dev_tran_max_at] Hz): it cannot tell the fault"
    ilma::expect {[dict get $bad white_scale] == 2.0} "the faulted record ran with the doubled sigma"
    ilma::expect {[dict get $bad verdict] eq "fail"} "the doubled white sigma passes ([dict get $bad dev_tran_max] dB at [dict get $bad dev_tran_max_at] Hz)"
    ilma::expect {$worst > 4.0} "the doubled sigma shows only $worst dB at most"
}
