# The loop's system note (loop/loop_note.md), written by loop/loop_size.tcl from the
# numbers it has just decided, so the note cannot drift from loop_sizes.csv.
namespace eval loop::note {}

proc loop::note::fmt {v unit} {
    if {![string is double -strict $v]} { return "$v $unit" }
    set a [expr {abs($v)}]
    foreach {u s} {F {1e-12 pF 1e-15 fF} s {1e-6 us 1e-9 ns} Hz {1e6 MHz 1e3 kHz} S {1e-6 uS} A {1e-6 uA} V/s {1e6 V/us} Vrms {1e-6 uVrms}} {
        if {$unit ne $u} continue
        foreach {k n} $s {
            if {$a >= $k * 0.999 || $k == [lindex $s end-1]} { return "[format %.4g [expr {$v / $k}]] $n" }
        }
    }
    return [string trim "[format %.6g $v] $unit"]
}

proc loop::note::write {file d} {
    set rows [dict get $d rows]
    foreach r $rows { lassign $r k v u w; set V($k) $v; set U($k) $u; set W($k) $w }
    proc row {k} { upvar V V U U W W; return "| `$k` | [loop::note::fmt $V($k) $U($k)] | $W($k) |" }
    set pfs [dict get $d pfs]
    set t "# The loop: system note\n\n"
    append t "Written by `loop/loop_size.tcl` from the reference loop (`loop/loop_model.tcl`) and the\n"
    append t "kit's MIM model; every number below is in `loop/loop_sizes.csv`, which every later script\n"
    append t "reads by name. The milestone's decision on each row of the specification, with its hand\n"
    append t "analysis, is in `spec/spec.tcl`.\n\n"

    append t "## Topology\n\n"
    append t "A single-bit, second-order, fully differential switched-capacitor loop: two delaying\n"
    append t "integrators (both sample in phi1 and integrate in phi2), so each OTA has a whole phase\n"
    append t "to settle and the comparator reads x2 while it is held in phi1.\n\n"
    append t "    x1\[n+1\] = x1\[n\] + b1 (u\[n\] - v\[n\] vref) - g x2\[n\]\n"
    append t "    x2\[n+1\] = x2\[n\] + c2 x1\[n\] - a2 v\[n\] vref\n"
    append t "    v\[n\]    = sign(x2\[n\])\n\n"
    append t "- The first integrator's capacitor Cs1 samples the input in phi1 and is switched to the\n"
    append t "  reference in phi2 (one capacitor for input and DAC: one kT/C instead of two, and the\n"
    append t "  full scale is exactly the reference). The references are VDD and VSS, so full scale is\n"
    append t "  a differential input of +-[format %g $V(vref)] V, ratiometric with a bridge excited from VDD.\n"
    append t "- The second integrator has a sampling capacitor Cs2 and a DAC capacitor Cd2; with\n"
    append t "  a2 = 2 b1 c2 / (1 - g c2) the loop's NTF is the FIR `1 - 2 z^-1 + (1 + g c2) z^-2`.\n"
    append t "- The resonator g feeds -x2 back into the first integrator and moves the NTF's zeros\n"
    append t "  from DC to +-sqrt(g c2) rad, the optimum +-pi/(OSR sqrt 3) for order 2. g c2 is\n"
    append t "  [format %.3g $V(gc2)] (optimum [format %.3g [dict get $d gc2opt]]).\n\n"

    append t "## Scaling and coefficients\n\n"
    append t "States scale linearly with b1 (x1) and b1 c2 (x2) while the NTF stays the same, so one\n"
    append t "sweep of the normalised loop sets both: up to the design amplitude (its peak) x1 may reach\n"
    append t "+-1.0 V differential, two thirds of a swing over which a folded cascode at 3.3 V keeps\n"
    append t "every device saturated, and x2, which only carries its sign to the comparator, +-0.5 V.\n"
    append t "b1 is 1/(2m) so that Cd2/Cs2 = 2 b1 comes out in whole units.\n\n"
    append t "| name | value | why |\n|---|---|---|\n"
    foreach k {b1 c2 a2 g gc2 amp_design x1_max x2_max gain_swing amp_peak amp_msa sqnr_peak dr_ideal} { append t "[row $k]\n" }
    append t "\n!\[SQNR against amplitude\](plots/sqnr_amp.svg)\n\n"
    append t "!\[State histograms at the design amplitude\](plots/states_hist.svg)\n\n"

    append t "## Capacitors\n\n"
    append t "Every capacitor is a whole number of one unit cap_cmim square, so ratios are set by\n"
    append t "counts and the common-centroid layout can interleave them.\n\n"
    append t "| name | units | value | why |\n|---|---|---|---|\n"
    foreach k {cs1 ci1 ca cb cc cg cgl cs2 cd2 ci2} {
        set nu [expr {[info exists V(n_$k)] ? $V(n_$k) : "-"}]
        append t "| `$k` | $nu | [fmt $V($k) $U($k)] | $W($k) |\n"
    }
    append t "\nThe unit: [fmt $V(cu) F], a [format %g $V(cu_side)] um square ($W(cu)).\n\n"
    append t "**The resonator ratio.** g = [format %.3g $V(g)] would need a capacitor of\n"
    append t "[fmt [expr {$V(g) * $V(ci1)}] F], far below any MIM square that matches. A capacitive T network of\n"
    append t "units does it: ca (one unit) samples -x2 in phi1 onto a middle node that is reset to the\n"
    append t "common mode, cc ($V(n_cc) units) holds the middle node, and cb (one unit) passes the charge to\n"
    append t "the summing node in phi2; the charge transferred is x2 ca cb/(ca + cb + cc), so\n"
    append t "cg = cu/($V(n_cc) + 2) = [fmt $V(cg) F]. The middle node's own bottom-plate parasitic adds to cc;\n"
    append t "a 20 % error in g moves the zeros by 10 % and costs under 0.3 dB of SQNR.\n\n"

    append t "## Clock plan\n\n"
    append t "Cycle n starts at t0 = n T. phi1 is high on \[t0, t0 + T/2 - t_nov\], phi2 on\n"
    append t "\[t0 + T/2, t0 + T - t_nov\]; phi1e and phi2e fall t_early earlier (bottom-plate\n"
    append t "sampling). The comparator strobes as phi1 falls and must decide before phi2's DAC\n"
    append t "switches close.\n\n| name | value | why |\n|---|---|---|\n"
    foreach k {t_period t_nov t_early t_dec_max t_settle} { append t "[row $k]\n" }

    append t "\n## What the loop asks of the OTA and the comparator\n\n"
    append t "| name | value | why |\n|---|---|---|\n"
    foreach k {cp_in c_cmp beta1 cl1_phi2 cl1_phi1 step1_max gbw1_min gm1_min sr1_min islew1_min
               beta2 cl2_phi2 cl2_phi1 step2_max gbw2_min gm2_min sr2_min islew2_min
               gain_swing gain_loop_min ota_noise_max cmp_vos_max t_dec_max} {
        append t "[row $k]\n"
    }
    append t "\n**The gain the loop needs.** Both OTAs with an incremental gain that falls over the swing\n"
    append t "(12 dB above its minimum at zero output, the minimum at +-[format %g $V(gain_swing)] V), THD at -6 dBFS\n"
    append t "from 2^18-point records:\n\n| minimum gain over the swing | THD at -6 dBFS | SNDR |\n|---|---|---|\n"
    foreach r [dict get $d thd] {
        lassign $r a th sn
        append t "| [expr {$a eq "inf" ? "ideal" : "$a dB"}] | [format %.1f $th] dBc | [format %.1f $sn] dB |\n"
    }
    append t "\nThe states use two thirds of the swing, so the gain's curvature barely reaches the\n"
    append t "signal: the THD stays at the ideal loop's own (its harmonics are the single-bit\n"
    append t "quantizer's), 3 dB or more below the -80 dBc row, down to [format %g $V(gain_loop_min)] dB.\n"
    append t "\nThe OTA's gain is the minimum incremental gain over +-[format %g $V(gain_swing)] V differential (the row\n"
    append t "ota_gain). With these loads an OTA input device needs only\n"
    append t "[fmt $V(gm1_min) S] of gm: at gm/ID 15 that is [fmt [expr {$V(gm1_min) / 15.0}] A] a device, so the OTA's current is set by its noise\n"
    append t "and slew, not by its bandwidth; the analog current goal for the whole modulator is 40 uA.\n\n"

    append t "## Noise budget\n\n"
    append t "Input-referred, in the 10 kHz band, differential; full scale is a sine of amplitude\n"
    append t "vref ([format %.3g $pfs] V^2). The design aims 3 dB above the peak-SNDR row and 4 dB above\n"
    append t "the DR row; the thermal and 1/f noise may take what quantization leaves.\n\n"
    append t "| source | power (V^2) | rms | dB below full scale | basis |\n|---|---|---|---|---|\n"
    foreach b [dict get $d budget] {
        lassign $b what pw why
        set db [expr {$pw > 0 ? [format %.1f [expr {10 * log10($pfs / $pw)}]] : "-"}]
        append t "| $what | [format %.3g $pw] | [fmt [expr {sqrt($pw)}] Vrms] | $db | $why |\n"
    }
    append t "\n| total | value | why |\n|---|---|---|\n[row noise_thermal_total]\n[row sndr_peak_est]\n[row dr_est]\n"
    ilma::update $file $t
}
