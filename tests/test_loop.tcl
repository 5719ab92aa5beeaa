# The reference loop (loop/loop_model.tcl) against answers known without it, and the
# loop's sizing (loop/loop_size.tcl -> loop_sizes.csv, loop_note.md, plots) against a
# fresh run and against its own rules.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [ilma::root loop loop_files.tcl]

set work [ilma::root build test loop]
file mkdir $work
set N 65536

# caps in arbitrary units; b1 = 0.1, c2 = 0.357, g c2 near the optimum
set caps {vref 3.3 cs1 3.0 ci1 30.0 cg 0.0667 cs2 5.0 cd2 1.0 ci2 14.0}

proc spectrum {bits bin {extra {}}} {
    set f [file join $::work bits_[incr ::nspec].txt]
    ilma::write $f "[join $bits \n]\n"
    return [loop::sndr $f $::N $bin 1000 64 $extra]
}

# --- the difference equations -------------------------------------------------------

# With the DAC off (vref 0) and no resonator, the first integrator with a finite gain A
# settles where the summing node sits at -u (Cs1 then moves no charge): x1 = A u. The
# approach is geometric with the leak of the exact charge equation.
ilma::test loop_leaky_integrator_settles_at_A_u {
    set p [loop::ideal {vref 0.0 cs1 1.0 ci1 10.0 cg 0.0 cs2 1.0 cd2 0.2 ci2 5.0}]
    # A = 20: a leak of S/(Ci A) = 1/200 a cycle, settled to 1e-13 in 6000 cycles
    dict set p a1 20.0
    set u 1e-3
    set r [loop::run $p 6000 [lrepeat 6000 $u]]
    set x [lindex [dict get $r x1] end]
    ilma::near $x [expr {20.0 * $u}] 1e-9 "x1 steady state"
    # one step from zero: x1[1] = b1 u / (1 + (1 + S/Ci)/A)  (Ci (1 + 1/A) + S/A at the summing node)
    set x1 [lindex [dict get $r x1] 1]
    ilma::near $x1 [expr {0.1 * $u / (1.0 + 1.1 / 20.0)}] 1e-12 "x1 after one cycle"
}

# An ideal loop is charge-balanced: the mean of the DAC equals a DC input.
ilma::test loop_dc_input_charge_balance {
    set p [loop::ideal $caps]
    foreach u {0.5 -1.2 0.05} {
        set n 20000
        set r [loop::run $p $n [lrepeat $n $u]]
        set s 0; foreach v [lrange [dict get $r v] 100 end] { incr s $v }
        set m [expr {3.3 * $s / double($n - 100)}]
        # one bit of the mean is 2 vref / n; the states hold at most a volt or two
        ilma::expect {abs($m - $u) < 3e-3} "DAC mean $m for input $u"
    }
}

# The NTF: an ideal loop's in-band noise at -6 dBFS, and the resonator's gain of the
# zeros at +-pi/(OSR sqrt 3) over zeros at DC (about 3.5 dB for order 2).
ilma::test loop_ideal_sqnr_and_resonator_gain {
    set p [loop::ideal $caps]
    set s1 [spectrum [dict get [loop::run $p [expr {$::N + 1000}] [list amp [expr {3.3 * 0.5}] bin 37 n $::N]] v] 37]
    set p0 $p; dict set p0 cg 0.0
    set s0 [spectrum [dict get [loop::run $p0 [expr {$::N + 1000}] [list amp [expr {3.3 * 0.5}] bin 37 n $::N]] v] 37]
    set q1 [dict get $s1 sndr]; set q0 [dict get $s0 sndr]
    ilma::expect {$q1 > 71.5 && $q1 < 76.5} "SQNR with the resonator $q1 dB at -6 dBFS"
    ilma::expect {$q0 > 68.0 && $q0 < 72.5} "SQNR without it $q0 dB"
    ilma::expect {$q1 - $q0 > 1.5 && $q1 - $q0 < 6.0} "resonator gain [expr {$q1 - $q0}] dB"
}

# Comparator offset: the decision is sign(x2 + vos); states and bits follow it.
ilma::test loop_comparator_offset_decides {
    set p [loop::ideal $caps]
    dict set p vos 0.05
    set r [loop::run $p 2000 {amp 1.0 bin 37 n 65536}]
    foreach v [dict get $r v] x [dict get $r x2] {
        set want [expr {$x + 0.05 + $loop::tie >= 0 ? 1 : -1}]
        if {$v != $want} { error "x2 $x decided $v" }
    }
    # the offset referred to x2 only moves the bits: a wrong sign would show here
    set seen 0
    foreach v [dict get $r v] x [dict get $r x2] { if {$x < 0 && $x > -0.05} { incr seen; ilma::expect {$v == 1} "x2 $x" } }
    ilma::expect {$seen > 5} "only $seen states between -vos and 0"
}

# Clipping holds the states inside +-clip.
ilma::test loop_clipping_bounds_states {
    set p [loop::ideal $caps]
    dict set p clip1 0.3; dict set p clip2 0.2
    set r [loop::run $p 3000 {amp 2.5 bin 37 n 65536}]
    foreach k {x1 x2} lim {0.3 0.2} {
        foreach x [dict get $r $k] { if {abs($x) > $lim + 1e-12} { error "$k $x beyond $lim" } }
    }
}

# A gain that falls over the swing: the solver meets x + m h(x) = Y to round-off, and
# a constant-gain curve (a1sw = a1) gives the linear path's states.
ilma::test loop_gain_curve_solver {
    foreach Y {-1.3 -0.2 0.0 0.7 1.4} m {1.1 1.5 1.1 1.9 1.2} {
        set ia 1e-3; set c3 2e-4
        set x [loop::Solve $Y $m $ia $c3]
        ilma::expect {abs($x + $m * ($ia * $x + $c3 * $x ** 3) - $Y) < 1e-13} "residual at Y=$Y"
    }
    set p [loop::ideal $caps]
    dict set p a1 1000.0; dict set p a2 1000.0
    set a [loop::run $p 500 {amp 1.5 bin 37 n 65536}]
    dict set p a1sw 1000.0; dict set p a2sw 1000.0; dict set p xsw1 1.0; dict set p xsw2 1.0
    set b [loop::run $p 500 {amp 1.5 bin 37 n 65536}]
    ilma::expect {[dict get $a v] eq [dict get $b v]} "bits differ"
    foreach x [dict get $a x1] y [dict get $b x1] { if {abs($x - $y) > 1e-9} { error "x1 $x vs $y" } }
}

# Noise at the input: white samples of known variance add sigma^2/OSR in band, so a
# loop whose input noise dominates reads SNR = P_signal / (sigma^2 / OSR) (STF = z^-2).
ilma::test loop_input_noise_reads_its_power {
    expr {srand(7)}
    set sig 0.05
    set nz {}
    for {set i 0} {$i < $::N + 1000} {incr i} {
        set u1 [expr {max(rand(), 1e-300)}]; set u2 [expr {rand()}]
        lappend nz [expr {$sig * sqrt(-2.0 * log($u1)) * cos(2 * acos(-1) * $u2)}]
    }
    set p [loop::ideal $caps]
    set a [expr {3.3 * 0.1}]
    set r [loop::run $p [expr {$::N + 1000}] [list amp $a bin 37 n $::N] [dict create s1 $nz]]
    set s [spectrum [dict get $r v] 37]
    set want [expr {10 * log10(($a ** 2 / 2) / ($sig ** 2 / 64.0))}]
    # the loop's own quantization noise sits 20 dB below this noise
    ilma::expect {abs([dict get $s snr] - $want) < 0.5} "SNR [dict get $s snr] dB, expected [format %.2f $want]"
}

ilma::test loop_parameters_refused_by_name {
    set p [loop::ideal $caps]
    dict unset p ci2
    set rc [catch {loop::run $p 10 [lrepeat 10 0.0]} msg]
    ilma::expect {$rc && [string match "*no ci2*" $msg]} $msg
    set p [loop::ideal $caps]; dict set p cx 1
    set rc [catch {loop::run $p 10 [lrepeat 10 0.0]} msg]
    ilma::expect {$rc && [string match "*unknown key cx*" $msg]} $msg
}

# --- the sizing ---------------------------------------------------------------------

set sz [loop::sizes]

ilma::test loop_sizes_ratios_are_whole_units {
    dict with sz {}
    foreach k {cs1 ci1 cs2 cd2 ci2 cc} {
        ilma::near [dict get $sz $k] [expr {[dict get $sz n_$k] * $cu}] 1e-5 $k
    }
    # the file holds six digits
    ilma::near $b1 [expr {$cs1 / $ci1}] 1e-5 b1
    ilma::near $c2 [expr {$cs2 / $ci2}] 1e-5 c2
    ilma::near $a2 [expr {$cd2 / $ci2}] 1e-5 a2
    # the NTF's condition a2 = 2 b1 c2 / (1 - g c2), to the unit's resolution
    ilma::near $a2 [expr {2 * $b1 * $c2 / (1 - $gc2)}] 2e-3 "a2 against 2 b1 c2"
    ilma::near $cg [expr {$ca * $cb / ($ca + $cb + $cc)}] 1e-5 cg
    # zeros near the optimum pi/(OSR sqrt 3): within 10 % in g c2
    set opt [expr {tan(acos(-1) / ($osr * sqrt(3))) ** 2}]
    ilma::near $gc2 $opt 0.1 "g c2"
    ilma::near $fb [expr {$fs / 2.0 / $osr}] 1e-9 fb
}

ilma::test loop_sizes_states_fit_the_gain_swing {
    dict with sz {}
    ilma::expect {$x1_max < $gain_swing / 1.2 && $x2_max < $gain_swing / 1.2} "states $x1_max $x2_max in +-$gain_swing"
    # an independent run at the design amplitude holds the states the file reports: the
    # largest of 65536 states is an extreme, and the file's six-digit capacitors start
    # another trajectory, so within 10 %
    set p [loop::ideal [dict create vref $vref cs1 $cs1 ci1 $ci1 cg $cg cs2 $cs2 cd2 $cd2 ci2 $ci2]]
    set r [loop::run $p [expr {$::N + 1000}] [list amp [expr {$vref * pow(10, $amp_design / 20.0)}] bin 37 n $::N]]
    set m 0; foreach x [lrange [dict get $r x1] 1000 end] { set m [expr {max($m, abs($x))}] }
    ilma::expect {abs($m / $x1_max - 1) < 0.1} "x1 max $m at the peak vs $x1_max"
}

# The budget against the rows: with every allowance used the design keeps its margins.
ilma::test loop_budget_meets_the_rows_with_margin {
    ilma::spec::load
    dict with sz {}
    ilma::expect {$sndr_peak_est >= [dict get [ilma::spec::row sndr_peak] limit] + 2.5} "peak SNDR estimate $sndr_peak_est"
    ilma::expect {$dr_est >= [dict get [ilma::spec::row dr] limit] + 3.5} "DR estimate $dr_est"
    # kT/C of Cs1 from its definition, independent of the script: 4 k T / (0.9 Cs1 OSR)
    set ktc [expr {4 * 1.380649e-23 * $temp_noise / (0.9 * $cs1 * $osr)}]
    ilma::expect {sqrt($ktc) < $noise_thermal_total} "kT/C [expr {sqrt($ktc)}] within the total"
}

# The committed sizing is the script's: a fresh run writes the same CSV, note and plots.
ilma::test loop_size_fresh_run_is_committed {
    set out [file join $work size]
    file delete -force $out
    exec tclsh [ilma::root loop loop_size.tcl] -out $out 2>@1
    foreach f {loop_sizes.csv loop_note.md plots/sqnr_amp.svg plots/states_hist.svg} {
        set a [ilma::slurp [file join $out $f]]
        set b [ilma::slurp [ilma::root loop $f]]
        ilma::expect {$a eq $b} "$f differs from a fresh run (make regen rewrites it)"
    }
}

ilma::test loop_size_unknown_option_one_line {
    set rc [catch {exec tclsh [ilma::root loop loop_size.tcl] -bogus 2>@1} msg]
    regsub {\nchild process exited abnormally$} $msg "" msg
    ilma::expect {$rc && [llength [split [string trim $msg] \n]] == 1 && [string match "*-bogus*" $msg]} $msg
}

# --- the behavioural parameters -------------------------------------------------------

source [ilma::root loop beh_params.tcl]
set res [ilma::root build ota res]

# Every value with a bench behind it is that bench's record; the others stand pending.
ilma::test beh_params_equal_their_bench_records {
    set p [loop::beh::compare [ilma::root loop beh_params.csv] $res]
    ilma::expect {![llength $p]} [join $p "; "]
    ilma::spec::load
    set pend [lmap x [ilma::spec::pending] {lindex $x 0}]
    dict for {n r} [loop::beh_rows] {
        set bench [string match bench:* [dict get $r source]]
        ilma::expect {$bench != ($n in $pend)} "$n: source [dict get $r source], pending: $pend"
    }
}

# The gate: a copy of the file with one value moved just past the tolerance fails, just
# inside passes; a bench row whose record key is gone, and a row with no source, fail.
proc beh_variant {name how {row ota_a0}} {
    set src [ilma::root loop beh_params.csv]
    set rows [ilma::csv_read $src]
    set out {}
    foreach r $rows {
        if {[dict get $r name] eq $row} { set r [apply [list r $how] $r] }
        lappend out $r
    }
    set f [file join $::work $name.csv]
    ilma::csv_write $f {name value unit source why} $out
    return $f
}
ilma::test beh_params_gate_edges {
    # every row, each side, around the value its record or budget gives (the gate is 1e-5
    # relative to the larger; a figure of zero admits zero only)
    foreach r [loop::beh::derive $::res] {
        lassign $r n v
        foreach s {1 -1} {
            if {$v == 0} {
                set past [expr {$s * 1e-9}]; set inside 0.0
            } elseif {$s > 0} {
                set past [expr {$v / (1 - 1.001e-5)}]; set inside [expr {$v / (1 - 0.999e-5)}]
            } else {
                set past [expr {$v * (1 - 1.001e-5)}]; set inside [expr {$v * (1 - 0.999e-5)}]
            }
            set f [beh_variant past_$n [list dict set r value $past] $n]
            set p [loop::beh::compare $f $::res]
            ilma::expect {[llength $p] == 1 && [string match "$n: *" [lindex $p 0]]} "$n just past on side $s: $p"
            set f [beh_variant inside_$n [list dict set r value $inside] $n]
            ilma::expect {![llength [loop::beh::compare $f $::res]]} "$n just inside on side $s refused: [loop::beh::compare $f $::res]"
        }
    }
    set f [beh_variant typed {dict set r source "typed in"}]
    set p [loop::beh::compare $f $::res]
    ilma::expect {[llength $p] == 1 && [string match "*source*" [lindex $p 0]]} "typed in: $p"
    # a record without the key the source names
    set d [file join $::work res_nokey]
    file delete -force $d; file mkdir $d
    foreach g [glob -directory $::res ota_*_tt_sch.txt] { file copy $g $d }
    set t [ilma::slurp [file join $d ota_swing_tt_sch.txt]]
    regsub -line {^a_min_db .*$} $t "" t
    ilma::write [file join $d ota_swing_tt_sch.txt] $t
    set p [loop::beh::compare [ilma::root loop beh_params.csv] $d]
    ilma::expect {[llength $p] == 1 && [string match "*no a_min_db*" [lindex $p 0]]} "missing key: $p"
}

# The planted fault "integrating capacitor halved" at system level: the reference loop
# with the behavioural view's parameters and Ci1 halved (b1 doubled, the NTF's condition
# a2 = 2 b1 c2 broken, x1 past the OTA's swing) falls far below the peak-SNDR row at the
# peak amplitude, while the loop as sized meets it. The modulator's layout (item
# fault_cint of spec/brief_items.tcl) must show the same through LVS and the extracted
# view's SNDR.
ilma::test loop_fault_ci1_halved_fails_the_sndr_row {
    source [ilma::root loop beh_model.tcl]
    ilma::spec::load
    set lim [dict get [ilma::spec::row sndr_peak] limit]
    set p [loop::beh_tcl_params [loop::sizes] [loop::beh_params]]
    set a [expr {[dict get $sz vref] * pow(10, [dict get $sz amp_peak] / 20.0)}]
    foreach f {1.0 0.5} {
        set q $p; dict set q ci1 [expr {[dict get $p ci1] * $f}]
        set q_sndr($f) [dict get [spectrum [dict get [loop::run $q [expr {$::N + 1000}] [list amp $a bin 37 n $::N]] v] 37] sndr]
    }
    ilma::expect {$q_sndr(1.0) >= $lim} "the loop as sized: SNDR $q_sndr(1.0) dB"
    ilma::expect {$q_sndr(0.5) < $lim - 10} "Ci1 halved: SNDR $q_sndr(0.5) dB, not caught by the $lim dB row"
}

# The reference loop's command: the bitstream and both states it writes are loop::run's.
ilma::test loop_run_cli_writes_bits_and_states {
    set d [file join $work cli]
    exec tclsh [ilma::root loop loop_run.tcl] -cycles 300 -amp -6 -bin 13 -n 4096 -noiseless -out $d
    set p [loop::beh_tcl_params [loop::sizes] [loop::beh_params]]
    set r [loop::run $p 300 [loop::beh_stimulus [loop::sizes] -6 13 4096]]
    set b [loop::beh_read $d]
    ilma::expect {[dict get $b v] eq [dict get $r v]} "bits differ"
    foreach k {x1 x2} {
        foreach x [dict get $b $k] y [dict get $r $k] { if {abs($x - $y) > 1e-8} { error "$k $x vs $y" } }
    }
    set rc [catch {exec tclsh [ilma::root loop loop_run.tcl] -cycles 3 -amp -6 -bin 13 -n 4096 -out $d 2>@1} msg]
    regsub {\nchild process exited abnormally$} $msg "" msg
    ilma::expect {$rc && [llength [split [string trim $msg] \n]] == 1 && [string match "*-seed S and -noiseless*" $msg]} $msg
}

# The behavioural view's full sweep as committed (loop/beh_datasheet.md, make's
# loop-sweep): from -40 dBFS up, each amplitude's two SNDRs agree within the brief's 2 dB
# between views and their mean difference within 0.5 dB; their peak SNDR and DR within
# 1 dB. Once the two views' bits part, each record is one realization of the loop's
# noise and idle patterns: the reference loop alone, run with four noise seeds, spreads
# over 2.0 dB at -40 dBFS, 1.0 dB at -30 and 0.8 dB at -20 (65536 points), so a single
# amplitude cannot be held tighter; a shift common to every amplitude (a gain or noise
# error of the model) shows in the mean. Below -40 dBFS the idle patterns dominate.
proc sweep_agreement {rows} {
    set bad {}; set sum 0.0; set n 0
    foreach {a b r} $rows {
        if {$a < -40} continue
        if {abs($b - $r) > 2.0} { lappend bad "at $a dBFS: behavioural $b dB, reference $r dB" }
        set sum [expr {$sum + ($b - $r)}]; incr n
    }
    if {$n && abs($sum / $n) > 0.5} { lappend bad "mean difference [format %.2f [expr {$sum / $n}]] dB over $n amplitudes" }
    return $bad
}
ilma::test sweep_agreement_gate_edges {
    ilma::expect {![llength [sweep_agreement {-40 41.99 40.0 -20 60.0 61.0 -6 73.0 73.0}]]} "just inside 2 dB at one amplitude"
    ilma::expect {[llength [sweep_agreement {-40 42.01 40.0 -20 60.0 61.0 -6 73.0 73.0}]] == 1} "just past 2 dB at one amplitude"
    ilma::expect {[llength [sweep_agreement {-40 38.0 40.01 -20 62.0 61.0 -6 73.0 73.0}]] == 1} "just past 2 dB, the other sign"
    ilma::expect {![llength [sweep_agreement {-30 50.98 50.0 -6 73.0 73.0}]]} "mean 0.49 dB, just inside"
    ilma::expect {[llength [sweep_agreement {-30 51.02 50.0 -6 73.0 73.0}]] == 1} "mean 0.51 dB, just past"
    ilma::expect {[llength [sweep_agreement {-30 48.98 50.0 -6 73.0 73.0}]] == 1} "mean -0.51 dB, just past on the other side"
    ilma::expect {![llength [sweep_agreement {-50 60.0 50.0 -6 73.0 73.0}]]} "below -40 dBFS not held"
}
# A parameter without a bench claims a budget figure by name (budget:FILE:KEY) and must
# equal it: cmp_vos claims loop_sizes.csv's cmp_vos_sys (the loop's systematic offset).
ilma::test beh_params_budget_figure_held {
    set src [dict get [loop::beh_rows] cmp_vos source]
    ilma::expect {[string match budget:* $src]} "cmp_vos source $src"
    set fig [loop::beh::budget $src]
    ilma::expect {$fig == [dict get $::sz cmp_vos_sys]} "cmp_vos claims $fig"
    foreach {tag v} [list vos_02 0.2 up [expr {$fig + 1e-3}] down [expr {$fig - 1e-3}]] {
        set f [beh_variant $tag [list dict set r value $v] cmp_vos]
        set p [loop::beh::compare $f $::res]
        ilma::expect {[llength $p] == 1 && [string match "cmp_vos: * the budget figure it claims is *" [lindex $p 0]]} "cmp_vos $v: $p"
    }
    set f [beh_variant claimed [list dict set r value $fig] cmp_vos]
    ilma::expect {![llength [loop::beh::compare $f $::res]]} "the claimed value refused"
    # another key (the tolerated offset, 0.241 V) is another claim: refused by its source
    set f [beh_variant other {dict set r source budget:loop/loop_sizes.csv:cmp_vos_max; dict set r value 0.241}  cmp_vos]
    set p [loop::beh::compare $f $::res]
    ilma::expect {[llength $p] == 1 && [string match "cmp_vos: source *" [lindex $p 0]]} "claiming cmp_vos_max: $p"
    # a claim of a key the file lacks is one line naming the file and the valid names
    set rc [catch {loop::beh::budget budget:loop/loop_sizes.csv:cmp_nothing} msg]
    ilma::expect {$rc && [string match "loop/loop_sizes.csv has no cmp_nothing (it has *cmp_vos_sys*" $msg]} $msg
    set rc [catch {loop::beh::budget budget:loop/nofile.csv:x} msg]
    ilma::expect {$rc && [string match "*no file loop/nofile.csv*" $msg]} $msg
}

ilma::test beh_datasheet_sweep_agrees_with_the_reference_loop {
    set t [ilma::slurp [ilma::root loop beh_datasheet.md]]
    set rows {}
    foreach {- a b r} [regexp -all -line -inline {^\| (-?[\d.]+) \| ([\d.]+) \| ([\d.]+) \| [-+][\d.]+ \|} $t] {
        lappend rows $a $b $r
    }
    ilma::expect {[llength $rows] / 3 >= 8} "[expr {[llength $rows] / 3}] sweep rows in beh_datasheet.md"
    set bad [sweep_agreement $rows]
    ilma::expect {![llength $bad]} [join $bad "; "]
    foreach what {{peak SNDR} DR} {
        ilma::expect {[regexp -line "^\\| $what \\(dB\\) \\| (\[\\d.\]+) \\| (\[\\d.\]+) \\|" $t -> b r]} "no $what row"
        ilma::expect {abs($b - $r) <= 1.0} "$what: behavioural $b, reference $r"
    }
}

# The committed datasheet shows what is in force: its parameter table is the one
# beh_params.csv gives now (a changed parameter makes it stale), and when this run has the
# full sweep's records (make beh-full), its sweep table and figures are theirs.
source [ilma::root loop loop_sweep.tcl]
set recdir [ilma::root build loop beh full]
ilma::test beh_datasheet_is_the_parameters_and_records_in_force {
    ilma::spec::load
    set t [ilma::slurp [ilma::root loop beh_datasheet.md]]
    # only the full form makes the committed datasheet (a partial sweep writes build's)
    set recs [sweep::records $::recdir]
    set why [sweep::incomplete $recs]
    puts "  [llength $recs] full records under build/loop/beh/full[expr {$why eq "" ? "" : ", not held: $why"}]"
    if {$why ne ""} { set recs {} }
    set p [sweep::datasheet_check $t "" $recs]
    ilma::expect {![llength $p]} [join $p "; "]
    # planted: the slew rate divided by 20 in a copy of the parameters
    set f [beh_variant sr20 {dict set r value [expr {[dict get $r value] / 20.0}]} ota_sr]
    set p [sweep::datasheet_check $t $f]
    ilma::expect {[llength $p] == 1 && [string match "params table, row * `ota_sr` *" [lindex $p 0]]} "slew / 20: $p"
}

# A printed number moved by one unit of its last digit (s = 1 or -1), in its own format.
proc bump {x s} {
    if {![regexp {^([-+]?)(\d+(?:\.(\d+))?)(e[-+]?\d+)?$} $x -> sign m frac e]} { error "bump: \"$x\" is not a printed number" }
    set nd [string length $frac]
    set v [expr {($sign eq "-" ? -1 : 1) * $m + $s * pow(10, -$nd)}]
    set out [format "%.${nd}f" $v]
    if {$sign eq "+" && $v >= 0} { set out "+$out" }
    return "$out$e"
}

# The check's terms on a datasheet made from records of the committed table's numbers:
# one cell of one row one unit of its last printed digit off, either way (each column of
# a sweep row, a figure, a parameter's value), a parameter's source changed, a sweep row
# gone or added: each alone must fail; the text as made passes.
ilma::test beh_datasheet_check_edges {
    ilma::spec::load
    set t [ilma::slurp [ilma::root loop beh_datasheet.md]]
    set recs {}
    foreach {- a b r th} [regexp -all -line -inline {^\| (-?[\d.]+) \| ([\d.]+) \| ([\d.]+) \| [-+][\d.]+ \| (-?[\d.]+) \|} $t] {
        # the reference loop's THD stands in the table of figures only (at -6 dBFS)
        lappend recs [dict create amp $a beh [dict create sndr $b thd $th] tcl [dict create sndr $r thd [expr {$th - 1.0}]]]
    }
    ilma::expect {[llength $recs] >= 8} "[llength $recs] rows"
    set good "[sweep::param_table]\n[sweep::sweep_table $recs]\n[sweep::figure_table [sweep::figures $recs]]"
    ilma::expect {![llength [sweep::datasheet_check $good "" $recs]]} "as made: [sweep::datasheet_check $good {} $recs]"
    set rows [split $good \n]
    # {table, the row's start, the cells to move}: a sweep row's amplitude, both SNDRs,
    # their difference and THD; the DR figure of each view; a parameter's value
    foreach {what start cells} {sweep {| -20 |} {1 2 3 4 5} figures {| DR } {2 3} params {| `ota_a0`} {2}} {
        set k [lsearch -glob $rows "$start*"]
        ilma::expect {$k >= 0} "no row $start"
        set cl [split [lindex $rows $k] |]
        foreach c $cells {
            foreach d {1 -1} {
                set y [bump [string trim [lindex $cl $c]] $d]
                set bad [join [lreplace $rows $k $k [join [lreplace $cl $c $c " $y "] |]] \n]
                set p [sweep::datasheet_check $bad "" $recs]
                ilma::expect {[llength $p] == 1 && [string match "$what table*" [lindex $p 0]]} "$what row $start, cell $c to $y: $p"
            }
        }
    }
    set k [lsearch -glob $rows {\| -20 \|*}]
    set p [sweep::datasheet_check [join [lreplace $rows $k $k] \n] "" $recs]
    ilma::expect {[llength $p] >= 1 && [string match "sweep table*" [lindex $p 0]]} "a row gone: $p"
    set p [sweep::datasheet_check [join [linsert $rows $k [lindex $rows $k]] \n] "" $recs]
    ilma::expect {[llength $p] >= 1 && [string match "sweep table*" [lindex $p 0]]} "a row added: $p"
    set j [lsearch -glob $rows {\| `ota_swing`*}]
    set new [string map {bench:ota_swing bench:ota_ac} [lindex $rows $j]]
    set p [sweep::datasheet_check [join [lreplace $rows $j $j $new] \n] "" $recs]
    ilma::expect {[llength $p] == 1 && [string match "params table*" [lindex $p 0]]} "ota_swing's source: $p"
}

# The committed datasheet says which run its figures come from: the full sweep's records
# as make runs them (loop/beh.mk), each with the fingerprint of what it simulated (deck,
# netlist, model files, noise samples). CI never runs the sweep; here every fingerprint
# is rebuilt from the committed sources without simulating (loop/beh_run.tcl -deck, one
# noise set for the eleven records: about 8 s of one core), and the page's table must be
# what `make beh-full` would run now, fingerprint for fingerprint. A model, parameter,
# netlist, stimulus or noise sample that moved since the page was written makes it stale.
proc beh_want {} {
    if {![info exists ::beh_want]} {
        set ::beh_want [lmap r [ilma::records::make_runs beh-full loop/beh_run.tcl] {
            lassign $r name args
            list $name $args [behrun::deck_print [concat $args [list -out $name]]]
        }]
    }
    return $::beh_want
}
ilma::test beh_datasheet_records_are_what_make_would_simulate_now {
    lassign [sweep::full_form] amps
    ilma::expect {[llength [beh_want]] == [llength $amps]} "make beh-full lists [llength [beh_want]] records, BEH_FULL_AMPS $amps"
    set p [ilma::records::check [ilma::slurp [ilma::root loop beh_datasheet.md]] [beh_want]]
    ilma::expect {![llength $p]} "loop/beh_datasheet.md is stale (make loop-sweep after make beh-full): [join $p {; }]"
}
# The records gate, each side: a page made from the rebuilt rows passes; one record's
# fingerprint one digit off (the first, a middle and the last, each alone), its
# arguments changed, one record left out or one extra, the combined fingerprint not the
# table's, no table at all: each fails with one problem, naming that record.
ilma::test beh_datasheet_records_gate_edges {
    set want [beh_want]
    set n [llength $want]
    ilma::expect {![llength [ilma::records::check [ilma::records::section $want x] $want]]} "the page as made: [ilma::records::check [ilma::records::section $want x] $want]"
    foreach i [list 0 [expr {$n / 2}] [expr {$n - 1}]] {
        set r [lindex $want $i]
        set p [lindex $r 2]
        set p2 [string replace $p end end [expr {[string index $p end] eq "0" ? "1" : "0"}]]
        set bad [lreplace $want $i $i [lreplace $r 2 2 $p2]]
        set m [ilma::records::check [ilma::records::section $bad x] $want]
        ilma::expect {[llength $m] == 1 && [string match "record [lindex $r 0]: fingerprint $p2 *" [lindex $m 0]]} "record $i one digit off: $m"
        set bad [lreplace $want $i $i [lreplace $r 1 1 "[lindex $r 1] -noisescale 2"]]
        set m [ilma::records::check [ilma::records::section $bad x] $want]
        ilma::expect {[llength $m] == 1 && [string match "record [lindex $r 0]: the page ran *" [lindex $m 0]]} "record $i arguments: $m"
        set m [ilma::records::check [ilma::records::section [lreplace $want $i $i] x] $want]
        ilma::expect {[llength $m] == 1 && [string match "record [lindex $r 0]: not on the page*" [lindex $m 0]]} "record $i left out: $m"
    }
    set extra [concat $want [list {build/loop/beh/full/a-90 {-cycles 65792 -amp -90 -bin 113 -n 65536 -seed 1} 0123456789abcdef}]]
    set m [ilma::records::check [ilma::records::section $extra x] $want]
    ilma::expect {[llength $m] == 1 && [string match "record build/loop/beh/full/a-90: on the page, but make runs no such record*" [lindex $m 0]]} "an extra record: $m"
    set good [ilma::records::section $want x]
    set c [ilma::records::combined $want]
    set c2 [string replace $c 0 0 [expr {[string index $c 0] eq "0" ? "1" : "0"}]]
    set m [ilma::records::check [string map [list "`$c`" "`$c2`"] $good] $want]
    ilma::expect {[llength $m] == 1 && [string match "the combined fingerprint $c2 *" [lindex $m 0]]} "combined off: $m"
    set m [ilma::records::check "# a page\n\nno table\n" $want]
    ilma::expect {[llength $m] == 1 && [string match "no records table*" [lindex $m 0]]} "no table: $m"
}
# What the fingerprint sees: the same record's deck-only fingerprint again is the same;
# a record one amplitude step, one seed or one noise scale away, a parameter of
# beh_params.csv moved by 1e-6 of itself, the model's Cs1 at 1.1 cs1, each gives another; a record run for real
# writes into its run.txt the fingerprint its deck-only run gives.
ilma::test beh_record_fingerprint_sees_the_deck_not_the_script {
    set a {-cycles 64 -amp -6 -bin 13 -n 4096 -seed 1 -out build/test/loop/fp}
    set p0 [behrun::deck_print $a]
    ilma::expect {[behrun::deck_print $a] eq $p0} "not repeatable"
    foreach {what b} [list amplitude [string map {{-amp -6} {-amp -5}} $a] seed [string map {{-seed 1} {-seed 2}} $a] \
                          noise [concat $a -noisescale 1.5]] {
        ilma::expect {[behrun::deck_print $b] ne $p0} "$what: the same fingerprint"
    }
    # the model changed (the planted integrator gain's patch, on a copy of the sources)
    set tree [ilma::plant::patched beh_gain1 test_loop_fp_gain1]
    set g [exec tclsh [file join $tree loop beh_run.tcl] -deck {*}$a]
    ilma::expect {$g ne $p0 && [string length $g] == [string length $p0]} "Cs1 at 1.1 cs1: the same fingerprint ($g)"

    set f [beh_variant fp_sr {dict set r value [expr {[dict get $r value] * (1 + 1e-6)}]} ota_sr]
    ilma::expect {[behrun::deck_print [concat $a -params $f]] ne $p0} "ota_sr x (1 + 1e-6): the same fingerprint"
    set d [file join $::work fp_run]
    exec tclsh [ilma::root loop beh_run.tcl] -cycles 16 -amp -6 -bin 13 -n 4096 -seed 1 -out $d
    ilma::expect {[dict get [ilma::results [file join $d run.txt]] deck] eq [behrun::deck_print [list -cycles 16 -amp -6 -bin 13 -n 4096 -seed 1 -out $d]]} "run.txt's deck is not the deck-only one"
}

ilma::test loop_sweep_without_records_one_line {
    set d [file join $work no_records]
    file mkdir $d
    set rc [catch {exec tclsh [ilma::root loop loop_sweep.tcl] -dir $d -out [file join $work x.md] 2>@1} msg]
    regsub {\nchild process exited abnormally$} $msg "" msg
    ilma::expect {$rc && [llength [split [string trim $msg] \n]] == 1 && [string match "*make beh-full*" $msg]} $msg
}
