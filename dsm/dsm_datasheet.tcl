#!/usr/bin/env tclsh
# The modulator's datasheet (dsm/dsm_datasheet.md) and its pictures (dsm/plots/*.svg)
# from the records present under build/dsm (make dsm-records dsm-agree dsm-fault
# loop-bench, and the on-resistance table of dsm/dsm_ron.tcl):
#   tclsh dsm/dsm_datasheet.tcl ?-out FILE?
# What a record it needs does not hold is said in the sheet, never left out silently.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] dsm_agree.tcl]
source [file join [file dirname [file normalize [info script]]] dsm_sch.tcl]
source [ilma::root loop loop_plot.tcl]
source [ilma::root loop beh_run.tcl]

namespace eval dsmds {
    variable b [ilma::root build dsm]
    # the make targets whose loop/beh_run.tcl records the sheet shows (dsm/dsm.mk)
    variable targets {dsm-records dsm-agree dsm-fault dsm-supply build/dsm/beh/rec/figures.txt}
}

proc dsmds::have {f} { file exists $f }
# The row of the greatest key (r_sim: a switch's worst corner; ratio: where the tables'
# estimate is the most conservative) among rows of the on-resistance table, "" for none;
# and the least and greatest of a list of numbers. Held on unequal inputs in both orders
# by tests/test_extremes.tcl.
proc dsmds::top_row {rows key} {
    lindex [lsort -real -decreasing -command [list apply {{k a b} {expr {[dict get $a $k] < [dict get $b $k] ? -1 : 1}}} $key] $rows] 0
}
proc dsmds::worst_row {rows} { top_row $rows r_sim }
proc dsmds::span {l} { list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] }

# The records as `make` runs them now, each {name args fingerprint} (the fingerprint of
# what the record in build/ simulated, or "not run"); tests/test_dsm.tcl rebuilds each
# fingerprint from the committed sources (loop/beh_run.tcl -deck).
proc dsmds::record_rows {} {
    variable targets
    lmap r [ilma::records::make_runs $targets loop/beh_run.tcl] {
        lassign $r name args
        list $name $args [behrun::record_print [ilma::root $name]]
    }
}

# What the tables' estimate is against the simulation, from the on-resistance rows: the
# span of their ratio over every switch and corner, and where it is largest.
proc dsmds::estimate_text {rr} {
    if {![llength $rr]} { return "No on-resistance rows (make dsm-ron)." }
    lassign [span [lmap r $rr {dict get $r ratio}]] lo hi
    set top [top_row $rr ratio]
    set kind [dict get {n "one NMOS" p "one PMOS" tg "a transmission gate"} [dict get [dsmx::switches] [dict get $top role] kind]]
    format "The tables' estimate (a saturated device's gm at the same overdrive) is conservative by design: %.2f to %.2f times the simulated resistance over every switch and corner, the most for %s (%s) at %s, where velocity saturation lowers the saturated gm far below the triode conductance." \
        $lo $hi [dict get $top role] $kind [dict get $top corner]
}

# The switches' table rows for the on-resistance rows of dsm/dsm_ron.tcl (its CSV): per
# role the corner whose simulated resistance is the largest.
proc dsmds::switch_rows {rr} {
    set md ""
    dict for {role r} [dsmx::switches] {
        set w {}
        foreach x $rr { if {[dict get $x role] eq $role} { lappend w $x } }
        set w [worst_row $w]
        append md [format "| %s | %s | %s / %s | %s..%s | %s | %s | %s | %.0f |\n" $role [dict get $r kind] [dict get $r wn] [dict get $r wp] \
            [dict get $r vlo] [dict get $r vhi] [dict get $r cap] \
            [expr {$w eq "" ? "-" : "[format %.1f [expr {[dict get $w r_sim] / 1e3}]] ([dict get $w corner])"}] \
            [expr {$w eq "" ? "-" : [format %.1f [expr {[dict get $w r_table] / 1e3}]]}] [expr {[dict get $r r_limit] / 1e3}]]
    }
    return $md
}
# The cost section's sentence on the records themselves (runs: their run.txt dicts), ""
# for none: the range of their minutes and of their time points a cycle. Held on
# unequal records in both orders by tests/test_extremes.tcl.
proc dsmds::cost_text {runs} {
    if {![llength $runs]} { return "" }
    set mins [lmap r $runs {expr {[dict get $r seconds] / 60.0}}]
    set ppc [lmap r $runs {expr {double([dict get $r points]) / [dict get $r cycles]}}]
    format "The records themselves (the table above) took %.1f to %.1f min each with %.0f to %.0f time points a cycle, the benchmark's count: the same work, slower per point with several records running at once (two in CI) than the benchmark's one on an otherwise idle machine. CI runs three such records (the corners) and two of half their length (the agreement's and the fault's) beside the rest of the flow on two cores.\n\n" \
        {*}[span $mins] {*}[span $ppc]
}
proc dsmds::res {f} { ilma::results $f }

# PSD lines "bin f/fs dBFS" of a record's last NFFT cycles
proc dsmds::psd {dir out} {
    set r [res $dir/run.txt]
    loop::sndr $dir/bits.txt [dict get $r n] [dict get $r bin] [expr {[dict get $r cycles] - [dict get $r n]}] 64 [list --psd $out]
}

proc dsmds::spectra {corners out} {
    variable b
    set run [ilma::rundir dsm_datasheet_plots]
    set fs [dict get [loop::sizes] fs]
    set plots {}
    set i 0
    foreach {name dir} [concat {*}[lmap c $corners {list "transistor view, $c" $b/rec/$c}] [list "behavioural view" $b/beh/rec]] {
        if {![have $dir/figures.txt]} continue
        psd $dir $run/p$i.txt
        # every bin up to four times the band; above it the largest of each twentieth of
        # a decade (the picture stays small, its envelope the spectrum's)
        set d ""
        set fb4 [expr {4.0 * [dict get [loop::sizes] fb]}]
        set cell ""; set top -inf; set at 0
        foreach l [split [string trim [ilma::slurp $run/p$i.txt]] \n] {
            lassign $l k x db
            set f [expr {$x * $fs}]
            if {$f <= $fb4} { append d [format "%.6g %.3f\n" $f $db]; continue }
            set c [expr {int(floor(20.0 * log10($f)))}]
            if {$c ne $cell && $cell ne ""} { append d [format "%.6g %.3f\n" $at $top]; set top -inf }
            set cell $c
            if {$db > $top} { set top $db; set at $f }
        }
        if {$cell ne ""} { append d [format "%.6g %.3f\n" $at $top] }
        ilma::write $run/p$i.dat $d
        lappend plots "'p$i.dat' with lines lw [expr {$i == 0 ? 1.5 : 1}] title '$name ([format %.1f [dict get [res $dir/figures.txt] sndr]] dB)'"
        incr i
    }
    if {![llength $plots]} { return 0 }
    set gp [loop::plot::Head spectra "Output spectra at [dict get [loop::sizes] amp_peak] dBFS (Hann, [dict get [res $b/rec/[lindex $corners 0]/run.txt] n] points)"]
    append gp "set logscale x\nset xlabel 'frequency (Hz)'\nset ylabel 'dBFS'\nset xrange \[[expr {$fs / 4096.0}]:[expr {$fs / 2}]\]\nset yrange \[-160:0\]\nset key left top\n"
    append gp "set arrow from [dict get [loop::sizes] fb], graph 0 to [dict get [loop::sizes] fb], graph 1 nohead dt 2 lc rgb '#888888'\n"
    append gp "plot [join $plots ", \\\n  "]\n"
    ilma::write $run/spectra.gp $gp
    loop::plot::Run $run spectra $out
    return 1
}

proc dsmds::states {sch beh out} {
    set run [ilma::rundir dsm_datasheet_states]
    set a [dsmagree::head $sch]; set c [dsmagree::head $beh]
    set d ""
    foreach k {x1 x2} {
        foreach src [list $a $c] {
            set i 0
            foreach x [dict get $src $k] { append d "$i $x\n"; incr i }
            append d "\n\n"
        }
    }
    ilma::write $run/st.dat $d
    set gp [loop::plot::Head states "States at the end of phi1, first $dsmagree::agree_cycles cycles: transistor and behavioural views, tt"]
    append gp "set xlabel 'cycle'\nset ylabel 'differential state (V)'\nset key left top\n"
    append gp "plot 'st.dat' index 0 with linespoints pt 7 ps 0.5 lc rgb '#1f77b4' title 'x1 transistor', 'st.dat' index 1 with lines lc rgb '#aec7e8' lw 3 title 'x1 behavioural', \\\n"
    append gp "  'st.dat' index 2 with linespoints pt 7 ps 0.5 lc rgb '#ff7f0e' title 'x2 transistor', 'st.dat' index 3 with lines lc rgb '#ffbb78' lw 3 title 'x2 behavioural'\n"
    ilma::write $run/states.gp $gp
    loop::plot::Run $run states $out
}

proc dsmds::main {out} {
    variable b
    set S [loop::sizes]
    set corners [lsort -unique [lmap d [glob -nocomplain -directory $b/rec -tails *] {expr {[file exists $b/rec/$d/figures.txt] ? $d : ""}}]]
    set corners [lsearch -all -inline -not $corners {}]
    # the spec table's order
    set corners [lmap c [ilma::spec::corners full] {expr {$c in $corners ? $c : ""}}]
    set corners [lsearch -all -inline -not $corners {}]
    file mkdir [ilma::root dsm plots]
    set md "# dsm: the modulator at transistor level\n\n"
    append md "Written by `dsm/dsm_datasheet.tcl` from the records under `build/dsm` ([expr {[llength $corners] ? "corners [join $corners {, }]" : "no records yet"}]). "
    append md "A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator: fs [expr {[dict get $S fs] / 1e6}] MHz, OSR [dict get $S osr], [expr {[dict get $S fb] / 1e3}] kHz band, references VDD and VSS (full scale +-[dict get $S vref] V differential). "
    append md "Its loop, coefficients and capacitors are the system note's (`loop/loop_note.md`); its switches and common modes `dsm/dsm_sizing.md`; its OTA `ota/ota_datasheet.md`; its behavioural twin `loop/beh_datasheet.md`.\n\n"
    append md "**Not built yet** (the not-met list names them): the comparator and the non-overlapping clock generator are stand-ins in this view (`loop/dsm_cmp.sym`, Verilog-A; `dsm/clk_ideal.sym`, ideal sources on the clock plan, synchronous with `clk` by construction); the layout, its extraction and the records on it; DR from an amplitude sweep on this view; LEF.\n\n"
    append md "## Pins\n\n| pin | dir | what |\n|---|---|---|\n"
    foreach {p what} [list vdd "3.3 V supply" vss "ground" inp "input, p side (common mode vcm)" inn "input, n side" vrefp "DAC reference high: VDD (decoupled on chip to vrefn)" \
                      vrefn "DAC reference low: VSS" vcm "common mode of inputs, outputs and references, VDD/2" vicm "summing nodes' common mode, [dict get $S vicm] V: the top plates reset to it" \
                      iref "1 uA into the pin: the OTAs' shared bias" clk "the [expr {[dict get $S fs] / 1e6}] MHz clock" dout "the bitstream (high: +1)"] {
        append md "| $p | [Pindir $p] | $what |\n"
    }
    append md "\n## Schematic\n\n!\[dsm\](svg/dsm.svg)\n\n"
    append md "The p half above the axis, the n half its mirror. Cs1 (7 units) samples the input in phi1 and takes the DAC level in phi2 (bottom-plate sampling: its top plate opens first, on phi1e); the resonator's T network (Ca, Cc, Cb: 1, 4, 1 units) feeds -x2 back onto Cs1's top plate; Cs2 and Cd2 share the second integrator's top plate. The two OTA cores (`ota_core`) share one bias cell (`ota_bias`, one reference current); each has its switched-capacitor CMFB (`ota_cmfb`). Every capacitor is a count of one 4 um cap_cmim square, its MIM top plate on the summing-node side.\n\n"
    append md "Switch cells: !\[sw\](svg/sw_tg095_420.svg)\n\n"

    # --- switches
    append md "## Switches\n\nSized from the tables for the settling each capacitor needs (`dsm/dsm_sizing.md`): every device at the kit's minimum length, widths the fewest that settle; one device where the node's level lets one conduct (references, vicm, vcm), a transmission gate where the level swings (the input, the OTA outputs).\n\n"
    set ron $b/ron.csv
    set rr [expr {[have $ron] ? [ilma::csv_read $ron] : {}}]
    append md "| switch | kind | W n / p (um) | range (V) | capacitor | R simulated, worst corner (kOhm) | R tables, same corner (kOhm) | limit (kOhm) |\n|---|---|---|---|---|---|---|---|\n"
    append md [switch_rows $rr]
    append md "\n[estimate_text $rr] The simulated figure is held against an .ac measurement of the same cell (`tests/test_dsm.tcl`).\n\n"

    # --- records
    append md "## Records\n\n"
    if {[llength $corners]} {
        set r0 [res $b/rec/[lindex $corners 0]/run.txt]
        append md "Each record: [dict get $r0 cycles] cycles at [dict get $r0 amp_dbfs] dBFS (the loop's peak-SNDR amplitude), a [dict get $r0 n]-point Hann FFT over the last [dict get $r0 n] cycles, tone on bin [dict get $r0 bin]; the behavioural view's seeded kT/C and OTA noise at the same points (seed [dict get $r0 seed]); the comparator and clocks stand-ins. Transient: `[string trim [dict get $loop::sch_settings records]]` with no step limit.\n\n"
        append md "| corner | SNDR (dB) | SNR (dB) | THD (dBc) | signal (dBFS) | supply (uA) | from vrefp (uA) | analog current (uA) | reference error at the phase end (mV) | one core (min) |\n|---|---|---|---|---|---|---|---|---|---|\n"
        foreach c $corners {
            set f [res $b/rec/$c/figures.txt]; set r [res $b/rec/$c/run.txt]
            append md [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f | %.2f | %s | %.1f |\n" $c [dict get $f sndr] [dict get $f snr] [dict get $f thd] [dict get $f sig_dbfs] \
                [expr {1e6 * [dict get $f i_vdd]}] [expr {1e6 * [dict get $f i_vrefp]}] [expr {1e6 * [dict get $f i_analog]}] \
                [expr {[dict exists $r vref_err_max] ? [format %.3f [expr {1e3 * [dict get $r vref_err_max]}]] : "-"}] [expr {[dict get $r seconds] / 60.0}]]
        }
        if {[have $b/beh/rec/figures.txt]} {
            set f [res $b/beh/rec/figures.txt]
            append md [format "| behavioural | %.2f | %.2f | %.2f | %.2f | | | | | |\n" [dict get $f sndr] [dict get $f snr] [dict get $f thd] [dict get $f sig_dbfs]]
        }
        append md "\nThe spec rows: sndr_peak and i_analog on this view at each corner (`build/report/spec.md`); the binding SNDR row is judged on the extraction, which is not built yet. The analog current is the supply's (both OTA cores, the bias and the reference current) and what the DAC draws from vrefp; the stand-ins draw nothing.\n\n"
        if {[spectra $corners [ilma::root dsm plots spectra.svg]]} { append md "!\[spectra\](plots/spectra.svg)\n\n" }
    } else {
        append md "No record under build/dsm/rec: make dsm-records.\n\n"
    }

    # --- agreement and the fault
    append md "## Agreement with the behavioural view (tt)\n\n"
    foreach k {sndr states} {
        set f $b/agree/${k}_tt.txt
        if {![have $f]} { append md "- $k: no record (make dsm-agree)\n"; continue }
        set a [res $f]
        if {$k eq "sndr"} {
            append md [format "- SNDR: transistor %.2f dB, behavioural %.2f dB, difference %+.2f dB (gate %g dB): %s\n" [dict get $a sndr_sch] [dict get $a sndr_beh] [dict get $a dsndr] [dict get $a limit_db] [dict get $a verdict]]
        } else {
            append md [format "- states over the first %d cycles: %s (gate %g mV): %s\n" [dict get $a cycles] [dict get $a report] [expr {1e3 * [dict get $a limit_v]}] [dict get $a verdict]]
        }
    }
    if {[have $b/head/sch/states.txt] && [have $b/head/beh/states.txt]} {
        states $b/head/sch $b/head/beh [ilma::root dsm plots states.svg]
        append md "\n!\[states\](plots/states.svg)\n\n"
    }
    append md "\nThe SNDR's records have the noise 30 times its level (a 4096-point record's SNDR at true noise is quantization noise, whose realizations spread 5 dB between seeds of one view: 71.7 to 77.1 dB, seeds 1 to 7 of the behavioural view; louder noise makes the SNDR measure the signal and noise paths both views share); the states' records, the first 64 cycles of the records' own stimulus at true noise. The states' record of the first cycles runs at ngspice's default tolerances; against reltol 1e-6 its states keep the same bits within 0.03 mV (x1) and 0.5 mV (x2) over 64 cycles, the long records' settings within 0.2 and 1.0 mV.\n\n"
    append md "## Planted fault: Ci1 halved\n\n"
    set ff [ilma::root build faults cint_sch.txt]
    if {[have $ff]} {
        set a [res $ff]
        set fr [res [dict get $a record]/run.txt]
        append md [format "Ci1 at %d units in the schematic (`tests/cases/faults/cint_sch.patch` on a copy of the sources, `tests/faults.tcl cint_sch`): SNDR %.2f dB at %s (a %d-point record), against the row's %s dB: caught %s. Its layout half (LVS) comes with the layout.\n\n" \
            [expr {[dict get $S n_ci1] / 2}] [dict get $a sndr] [dict get $a corner] [dict get $fr n] [dict get [ilma::spec::row sndr_peak] limit] [dict get $a caught]]
    } else { append md "No record (make dsm-fault).\n\n" }

    # --- supply
    append md "## What the modulator asks of its supply\n\n"
    set pk $b/package/run.txt
    if {[have $pk]} {
        set r [res $pk]
        append md [format "With the references through %s Ohm and %s nH (bond wire and package, `dsm/dsm_sizes.csv`) and %s units of on-chip decoupling between vrefp and vrefn, the reference on the pins is within %.3f mV of the source's at the end of every integrating phase (%d cycles at tt): the DAC's charge a cycle, Cs1 vref, rings the package's L against the decoupling near 1 GHz for tens of ns and is gone long before the phase ends. The records use the resistance only (the ringing costs most of a record's time points and changes no phase-end value).\n\n" \
            [dsmx::Sizes ref_r] [expr {[dsmx::Sizes ref_l] * 1e9}] [dsmx::Sizes n_cu_dec] [expr {1e3 * [dict get $r vref_err_max]}] [dict get $r cycles]]
    } else { append md "No record with the package (loop/beh_run.tcl -view sch -package).\n\n" }

    # --- cost
    append md "## Cost of a record\n\n"
    set bc $b/bench/bench.csv
    if {[have $bc]} {
        append md "`make loop-bench`, one core each, 128 cycles at tt (minutes scaled to 1000 and 4096 cycles):\n\n| view and setting | time points a cycle | rejected | Newton iterations a cycle | s | min per 1000 cycles | min per 4096 |\n|---|---|---|---|---|---|---|\n"
        foreach r [ilma::csv_read $bc] {
            append md "| [dict get $r what] | [dict get $r points_per_cycle] | [dict get $r rejected_per_cycle] | [dict get $r iterations_per_cycle] | [dict get $r seconds] | [dict get $r min_per_kcycle] | [dict get $r min_per_4096] |\n"
        }
        append md "\n"
        append md [cost_text [lmap c $corners {res $b/rec/$c/run.txt}]]
    } else { append md "No benchmark (make loop-bench).\n\n" }
    append md [ilma::records::section [record_rows] "The records' figures above (the\
    corners, the behavioural view's record, the agreement, the Ci1 fault, the supply) come\
    from these records, which `make` runs with `loop/beh_run.tcl` (`dsm/dsm.mk`, the full\
    form: 16384 points at every corner, each such record about an hour of one core) and\
    `make dsm-datasheet` reads; CI runs shorter ones. The switches' table is held\
    against `dsm/dsm_ron.tcl` at every corner by the same test; the cost table is a\
    benchmark of this machine."]
    ilma::write $out $md
    return $out
}

proc dsmds::Pindir {p} {
    foreach l [split [ilma::slurp [ilma::root dsm dsm.sym]] \n] {
        if {[regexp "name=$p dir=(\\S+)\\\}" $l -> d]} { return $d }
    }
    return "?"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_datasheet.tcl {
        set out [ilma::root dsm dsm_datasheet.md]
        if {[llength $argv]} {
            if {[lindex $argv 0] ne "-out" || [llength $argv] != 2} { error "usage: tclsh dsm/dsm_datasheet.tcl ?-out FILE?" }
            set out [file normalize [lindex $argv 1]]
        }
        ilma::kit
        ilma::spec::load
        puts "wrote [dsmds::main $out]"
    }
}
