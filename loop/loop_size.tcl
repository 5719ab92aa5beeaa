#!/usr/bin/env tclsh
# Sizes the loop by code: coefficients, state scaling, capacitors, the clock plan, what
# the loop asks of the OTA and of the comparator, and the noise budget against the rows.
# Every number follows from the brief's givens (fs, OSR, band, supply), the kit's MIM
# model, the spec table and runs of the reference loop (loop/loop_model.tcl).
#
#   tclsh loop/loop_size.tcl ?-out DIR? ?-quick?
# writes DIR/loop_sizes.csv (read by every later script through loop::sizes), the
# system note DIR/loop_note.md and its plots DIR/plots/*.svg (default DIR: loop/, the
# committed copies). -quick: shorter records (a smoke run, never committed).
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
set here [file dirname [file normalize [info script]]]
source [file join $here loop_files.tcl]
source [file join $here dr.tcl]
source [file join $here loop_plot.tcl]

namespace eval size {
    variable pi 3.141592653589793
    variable kB 1.380649e-23
    variable rundir {}
    variable N 65536
    variable skip 1000
}

# One run of the reference loop, its spectrum (loop/spectrum.py) and state statistics.
#   p: loop::run parameters, amp: dBFS of vref, bin: prime FFT bin
proc size::sim {p amp bin {tag s}} {
    variable rundir; variable N; variable skip
    set vref [dict get $p vref]
    set a [expr {$vref * pow(10.0, $amp / 20.0)}]
    set r [loop::run $p [expr {$N + $skip}] [list amp $a bin $bin n $N]]
    set f [file join $rundir bits_$tag.txt]
    ilma::write $f "[join [dict get $r v] \n]\n"
    set s [loop::sndr $f $N $bin $skip $::size::osr]
    foreach k {x1 x2} { dict set s rec_$k [lrange [dict get $r $k] $skip end] }
    return [dict merge $s [state_maxima [dict get $r x1] [dict get $r x2] $skip]]
}

# The states' extremes after the first skip cycles: the largest |x1| and |x2| and the
# largest change of each over one integrating phase (x1's: the OTA's largest step).
# {max_x1 M max_x2 M step1 S step2 S}; held at the call (a planted record, the extreme
# first and last) by tests/test_extremes.tcl.
proc size::state_maxima {x1 x2 skip} {
    set s [dict create]
    foreach k {x1 x2} {
        set m 0.0
        foreach x [lrange [set $k] $skip end] { if {abs($x) > $m} { set m [expr {abs($x)}] } }
        dict set s max_$k $m
    }
    foreach k {x1 x2} i {1 2} {
        set l [set $k]
        set st 0.0
        foreach a0 [lrange $l $skip end-1] b0 [lrange $l [expr {$skip + 1}] end] {
            if {abs($b0 - $a0) > $st} { set st [expr {abs($b0 - $a0)}] }
        }
        dict set s step$i $st
    }
    return $s
}

# The most stable input of a sweep ({amp sqnr ...} rows): the largest amplitude from the
# peak's (apk) up whose SQNR is within 6 dB of the peak.
proc size::msa {sweep peak apk} {
    set msa -1e9
    foreach r $sweep { lassign $r a q; if {$a >= $apk && $q >= $peak - 6 && $a > $msa} { set msa $a } }
    return $msa
}

# The largest |x1|, |x2| and one-phase steps of each over the sweep's records {amp sqnr
# max_x1 max_x2 step1 step2} at amplitudes up to amax.
proc size::maxima {sweep amax} {
    set m {0 0 0 0}
    foreach r $sweep {
        if {[lindex $r 0] > $amax} continue
        set m [lmap a $m b [lrange $r 2 5] {expr {max($a, $b)}}]
    }
    return $m
}

# unit counts -> the loop's parameter dict (ideal OTAs and comparator)
proc size::params {u vref n} {
    set cu [dict get $u cu]
    set cs1 [expr {[dict get $n cs1] * $cu}]
    set ci1 [expr {[dict get $n ci1] * $cu}]
    set cg [expr {$cu / ([dict get $n cc] + 2.0)}]
    # the T network's load on the summing node in phi2: cb over ca + cc (its middle node
    # floats, ca's far end at the common mode)
    set cgl [expr {$cu * ($cu + [dict get $n cc] * $cu) / ((2.0 + [dict get $n cc]) * $cu)}]
    set cs2 [expr {[dict get $n cs2] * $cu}]
    set cd2 [expr {[dict get $n cd2] * $cu}]
    set ci2 [expr {[dict get $n ci2] * $cu}]
    loop::ideal [dict create vref $vref cs1 $cs1 ci1 $ci1 cg $cg cgl $cgl cs2 $cs2 cd2 $cd2 ci2 $ci2]
}

# sourced (tests/test_extremes.tcl), the procedures alone
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} return

ilma::main loop_size.tcl {
    set outdir [ilma::root loop]
    set quick 0
    set args $argv
    while {[llength $args]} {
        set args [lassign $args o]
        switch -- $o {
            -out   { set args [lassign $args outdir]; set outdir [file normalize $outdir] }
            -quick { set quick 1 }
            default { error "unknown option \"$o\"; usage: tclsh loop/loop_size.tcl ?-out DIR? ?-quick?" }
        }
    }
    if {$quick} { set size::N 16384 }
    set pi $size::pi
    set kB $size::kB
    # a run folder of its own for each output folder, so that two runs never share one
    set tag [expr {$outdir eq [ilma::root loop] ? "" : "_[regsub -all {[^A-Za-z0-9]} [file tail $outdir] _]"}]
    set size::rundir [ilma::rundir loop_size$tag[expr {$quick ? "_quick" : ""}]]
    ilma::spec::load
    set rows {}
    proc put {name value unit why} {
        upvar rows rows
        lappend rows [list $name $value $unit $why]
        return $value
    }

    # --- givens (the brief) -----------------------------------------------------------
    set fs  [put fs 1.28e6 Hz "clock rate (brief)"]
    set osr [put osr 64 "" "oversampling ratio (brief)"]
    set ::size::osr $osr
    set fb  [put fb [expr {$fs / (2.0 * $osr)}] Hz "signal band fs/(2 OSR) (brief: 10 kHz)"]
    set tc [ilma::spec::corner tt]
    set vdd [put vdd [dict get $tc vdd] V "supply at the typical corner (spec/spec.tcl)"]
    # The references are the supplies: a bridge excited from VDD reads ratiometrically,
    # and a DAC switching to VDD and VSS needs no reference buffer. Full scale is then
    # a differential input of +-VDD.
    set vref [put vref $vdd V "differential reference VREFP - VREFN = VDD - VSS"]
    set vcm [put vcm [expr {$vdd / 2.0}] V "common mode of inputs, outputs and references"]
    # The summing nodes' common mode, where every top plate is reset: the OTA's input
    # design point (ota/ota_params.csv), below the tail's saturation limit. The bottom
    # plates swing around vcm in both phases, so they bring no common-mode charge to it.
    source [ilma::root ota ota_files.tcl]
    set vicm [put vicm [loop::get [dict create {*}[concat {*}[lmap r [ota::params] {list [dict get $r name] [dict get $r value]}]]] vicm ota_params.csv] V \
        "common mode of the OTAs' inputs (summing nodes): the top plates reset to it (ota/ota_params.csv, the OTA's design point)"]
    set T [put t_period [expr {1.0 / $fs}] s "clock period"]

    # --- the noise transfer function ----------------------------------------------------
    # Two delaying integrators with a resonator feedback g from x2 to x1 give
    # NTF(z) = 1 - 2 z^-1 + (1 + g c2) z^-2 (a2 = 2 b1 c2 / (1 - g c2) makes the
    # denominator 1): zeros at z = 1 +- j sqrt(g c2). The in-band noise is least with the
    # zeros at +-pi/(OSR sqrt 3) (Schreier and Temes, the optimum for order 2).
    set theta [expr {$pi / ($osr * sqrt(3.0))}]
    set gc2 [expr {tan($theta) ** 2}]
    set a2n [expr {2.0 / (1.0 - $gc2)}]

    # --- state statistics of the normalised loop (b1 = c2 = 1, vref = 1) ---------------
    # States scale linearly: x1 = b1 vref x1n, x2 = b1 c2 vref x2n; one sweep serves all.
    set pn [loop::ideal [dict create vref 1.0 cs1 1.0 ci1 1.0 cg $gc2 cs2 1.0 cd2 $a2n ci2 1.0]]
    set amps {-90 -80 -70 -60 -50 -40 -30 -20 -12 -8 -6 -5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5}
    if {$quick} { set amps {-90 -80 -70 -60 -50 -40 -20 -6 -4 -3 -2 -1} }
    set bin 37
    set sweep {}
    foreach a $amps {
        set s [size::sim $pn $a $bin n]
        lappend sweep [list $a [dict get $s sndr] [dict get $s max_x1] [dict get $s max_x2] [dict get $s step1] [dict get $s step2]]
    }
    # peak SQNR and its amplitude; the most stable input: the largest amplitude whose
    # SQNR is within 6 dB of the peak (beyond it the loop overloads)
    lassign [loop::peak $sweep] peak apk
    set msa [size::msa $sweep $peak $apk]
    set dr_ideal [loop::dr [lmap r $sweep {lrange $r 0 1}]]
    lassign [size::maxima $sweep $apk] x1n x2n st1n st2n

    # --- the unit capacitor ---------------------------------------------------------------
    # cap_cmim: area and perimeter terms of the kit's model (cornerCAP.lib cap_typ,
    # capacitors_mod.lib). A 4 um square: the perimeter term is 2.6 % (so edge
    # variations barely move ratios), the kit's mismatch is 1 %/sqrt(16) = 0.25 %, and a
    # unit stays small enough that the resonator's T network needs few of them.
    set models [ilma::models]
    regexp {\.LIB cap_typ\s+\.param cap_carea\s*=\s*(\S+)} [ilma::slurp [file join $models cornerCAP.lib]] -> carea
    regexp {CJSW=(\S+)\)} [ilma::slurp [file join $models capacitors_mod.lib]] -> cjsw
    if {![info exists carea] || ![info exists cjsw]} { error "cannot read the MIM model's area and perimeter terms from $models" }
    set su 4.0
    # the model takes w and l in um (sf = 1e-6): carea is F per um2, cjsw F per um
    set cu [expr {$su * $su * $carea + 4 * $su * $cjsw}]
    put cu_side $su um "side of the square unit MIM capacitor"
    put cu $cu F "unit capacitor (typical): area $carea F/um2, perimeter $cjsw F/um"

    # --- state scaling ----------------------------------------------------------------
    # The OTA's output swing: at 3.3 V a folded cascode keeps every device saturated with
    # its outputs within about 1.05..2.25 V per side; x1 gets +-1.0 V differential at the
    # peak amplitude (+-0.5 V per side), and the gain row is held over 25 % more.
    set xt 1.0
    # x2 only has to carry its sign to the comparator; half of x1's room halves OTA2's
    # swing and steps and doubles the resonator's g (a smaller T network)
    set xt2 0.5
    set b1max [expr {$xt / ($vref * $x1n)}]
    # b1 = 1/(2m): integrator 2's DAC and sampling caps then stand in whole units,
    # cd2/cs2 = a2/c2 = 2 b1 (the NTF's condition, up to the 1/(1 - g c2) = 1.0008)
    set m [expr {int(ceil(1.0 / (2.0 * $b1max)))}]
    set b1 [expr {1.0 / (2.0 * $m)}]

    # --- noise budget and Cs1 ---------------------------------------------------------
    # Design targets 3 dB above the peak-SNDR row and 4 dB above the DR row; the thermal
    # and 1/f noise may take what the ideal loop's quantization noise leaves.
    set rsn [ilma::spec::row sndr_peak]; set rdr [ilma::spec::row dr]
    set sndr_t [expr {[dict get $rsn limit] + 3.0}]
    set dr_t [expr {[dict get $rdr limit] + 4.0}]
    set pfs [expr {$vref ** 2 / 2.0}]
    # quantization noise: at the peak (from its SQNR) and at small amplitudes (from DR)
    set q_peak [expr {$pfs * pow(10, $apk / 10.0) * pow(10, -$peak / 10.0)}]
    set q_small [expr {$pfs * pow(10, -$dr_ideal / 10.0)}]
    set nth_pk [expr {$pfs * pow(10, $apk / 10.0) * pow(10, -$sndr_t / 10.0) - $q_peak}]
    set nth_dr [expr {$pfs * pow(10, -$dr_t / 10.0) - $q_small}]
    set nth [expr {min($nth_pk, $nth_dr)}]
    if {$nth <= 0} { error "the ideal loop leaves no noise budget: peak SQNR $peak dB, DR $dr_ideal dB" }
    # shares: kT/C of Cs1 1/3, OTA1 1/f 1/3, OTA1 thermal 1/6, the rest (second integrator,
    # resonator, comparator) 1/6
    set share {ktc 0.3333 flicker 0.3333 thermal 0.1667 rest 0.1667}
    # kT/C at the worst corner for noise: the hottest temperature with the smallest MIM
    # (cap_bcs, 0.9 x typical); both sampling phases, both sides: 4 kT/Cs1 differential,
    # white over fs/2, 1/OSR of it in band
    set tmax -1e9
    foreach c [ilma::spec::corners] { set tmax [expr {max($tmax, [dict get [ilma::spec::corner $c] temp])}] }
    set Tn [expr {$tmax + 273.15}]
    put temp_noise $Tn K "temperature of the noise budget: the hottest corner"
    set cmin 0.9
    set cs1_min [expr {4.0 * $kB * $Tn / ($osr * [dict get $share ktc] * $nth) / $cmin}]
    set ncs1 [expr {int(ceil($cs1_min / $cu))}]
    set nci1 [expr {2 * $m * $ncs1}]

    # --- second integrator -----------------------------------------------------------
    set ncd2 1
    set ncs2 $m
    set s2max [expr {$xt2 / ($vref * $x2n)}]
    set c2max [expr {$s2max / $b1}]
    set nci2 [expr {int(ceil($ncs2 / $c2max))}]
    set c2 [expr {double($ncs2) / $nci2}]

    # --- the resonator: a T network of units --------------------------------------------
    # g = gc2/c2 and cg = g ci1, far below one unit; a T of two units (ca, cb) with k
    # units from its middle node to the common mode transfers cg = cu/(k + 2); its
    # middle node is reset in phi1 so the network holds no charge of its own.
    set cg_t [expr {$gc2 / $c2 * $nci1 * $cu}]
    set ncc [expr {max(0, round($cu / $cg_t - 2.0))}]
    set n [dict create cs1 $ncs1 ci1 $nci1 cc $ncc cs2 $ncs2 cd2 $ncd2 ci2 $nci2]
    set p [size::params [dict create cu $cu] $vref $n]
    set cg [dict get $p cg]
    set gc2_real [expr {$cg / ($nci1 * $cu) * $c2}]
    set a2 [expr {double($ncd2) / $nci2}]

    foreach {k why} {
        cs1 "first integrator: shared input and DAC capacitor (kT/C share of the budget at the noise corner)"
        ci1 "first integrator: integrating capacitor, cs1/b1"
        cs2 "second integrator: sampling capacitor"
        cd2 "second integrator: DAC capacitor, 2 b1 cs2"
        ci2 "second integrator: integrating capacitor, cs2/c2"
    } {
        put n_$k [dict get $n $k] "" "units of cu"
        put $k [dict get $p $k] F $why
    }
    put n_ca 1 "" "units of cu"
    put ca $cu F "resonator T network: input capacitor (x2 side)"
    put n_cb 1 "" "units of cu"
    put cb $cu F "resonator T network: output capacitor (summing-node side)"
    put n_cc $ncc "" "units of cu"
    put cc [expr {$ncc * $cu}] F "resonator T network: middle node to the common mode"
    put cg $cg F "resonator: effective transfer capacitance ca cb/(ca + cb + cc)"
    put cgl [dict get $p cgl] F "resonator: its load on the summing node in phi2, cb (ca + cc)/(ca + cb + cc)"
    put b1 $b1 "" "first integrator gain cs1/ci1"
    put c2 $c2 "" "second integrator gain on x1, cs2/ci2"
    put a2 $a2 "" "second integrator DAC gain cd2/ci2"
    put g [expr {$cg / ($nci1 * $cu)}] "" "resonator gain cg/ci1"
    put gc2 $gc2_real "" "g c2: NTF zeros at +-atan(sqrt(g c2)) rad (optimum [format %.4g $gc2])"

    # --- the designed loop: SQNR sweep, states, steps ------------------------------------
    set dsweep {}
    set hist {}
    foreach a $amps {
        set s [size::sim $p $a $bin d]
        lappend dsweep [list $a [dict get $s sndr] [dict get $s max_x1] [dict get $s max_x2] [dict get $s step1] [dict get $s step2]]
        set recx($a) [list [dict get $s rec_x1] [dict get $s rec_x2]]
    }
    lassign [loop::peak $dsweep] dpeak dapk
    # the states at the design amplitude (the normalised loop's peak, where the scaling
    # and the budget were set), the same amplitude as the maxima below
    set hist $recx($apk)
    array unset recx
    set ddr [loop::dr [lmap r $dsweep {lrange $r 0 1}]]
    lassign [size::maxima $dsweep $apk] x1m x2m st1 st2
    put sqnr_peak [format %.2f $dpeak] dB "ideal loop with these capacitors, peak SQNR (mean of three neighbouring amplitudes around [format %g $dapk] dBFS)"
    put amp_peak $dapk dBFS "amplitude of the peak SQNR"
    put amp_design $apk dBFS "design amplitude: the normalised loop's peak, where the states and the budget were set"
    put amp_msa $msa dBFS "largest amplitude within 6 dB of the peak SQNR (beyond it the loop overloads)"
    put dr_ideal [format %.2f $ddr] dB "ideal loop: dynamic range from the amplitude sweep (slope-1 fit)"
    put x1_max [format %.4f $x1m] V "largest |x1| up to the design amplitude (differential)"
    put x2_max [format %.4f $x2m] V "largest |x2| up to the design amplitude (differential)"
    set swing [expr {ceil(1.25 * max($x1m, $x2m) / 0.05) * 0.05}]
    put gain_swing [format %.2f $swing] V "the OTA gain row holds over +- this differential output: the states' maximum + 25 %"

    # --- clock plan and what the loop asks of the comparator ----------------------------
    # phi1 [0, T/2 - tnov], phi2 [T/2, T - tnov]; phi1e/phi2e fall t_early before them
    # (bottom-plate sampling). The comparator strobes when phi1 falls (x2 is held all
    # through phi1) and must have decided when the DAC switches of phi2 close; the loop
    # gives it the non-overlap and 5 % of phi2, which phi2's settling then lacks.
    set tnov [put t_nov 10e-9 s "non-overlap between phi1 and phi2 (the clock generator's minimum)"]
    set tearly [put t_early 5e-9 s "phi1e and phi2e fall this much before phi1 and phi2"]
    set tdec [put t_dec_max [expr {$tnov + 0.05 * $T / 2.0}] s "comparator: strobe (phi1 falling) to decision, at most"]
    set tset [put t_settle [expr {$T / 2.0 - $tnov - 0.05 * $T / 2.0}] s "time an OTA has to settle in phi2"]

    # comparator offset the loop tolerates: an offset referred to x2, the largest tried
    # that costs under 1 dB of SQNR averaged over -20 dBFS and the peak amplitude (one
    # record's SQNR scatters by about half a dB; the average halves that)
    set vos_tol 0
    proc qavg {p a0} {
        expr {([dict get [size::sim $p $a0 37 v] sndr] + [dict get [size::sim $p -20 37 v] sndr]) / 2.0}
    }
    set q0 [qavg $p $dapk]
    foreach frac {0.05 0.1 0.2 0.3 0.5} {
        set v [expr {$frac * $x2m}]
        set pv $p; dict set pv vos $v
        if {[qavg $pv $dapk] < $q0 - 1.0} break
        set vos_tol $v
    }
    put cmp_vos_max [format %.4f $vos_tol] V "comparator offset (referred to x2) that costs under 1 dB of SQNR: the largest tried, up to half of x2_max"
    # The offset the loop is designed with: a symmetric latch (two matched halves, the
    # same load on each) has no systematic offset; its random offset is mismatch, which
    # the comparator's own Monte Carlo bench must hold inside cmp_vos_max. The behavioural view's cmp_vos
    # claims this figure until the comparator has a bench (loop/beh_params.tcl).
    put cmp_vos_sys 0 V "comparator offset the loop is designed with: a symmetric latch's systematic offset, 0 V (the random part stays inside cmp_vos_max)"

    # --- what the loop asks of the OTA --------------------------------------------------
    # Input capacitance of the present OTA core (its input pair, from the tables) as the
    # summing node's parasitic; the next issue's OTA is held to the same estimate.
    source [ilma::root ota ota_files.tcl]
    set cp 0
    foreach r [ota::sizes] {
        if {[dict get $r dev] ne "M1"} continue
        set L [expr {[dict get $r l] * 1e-6}]
        set tp [ilma::table::lookup [dict get $r model] $L 10]
        set cp [expr {[dict get $tp Cgg_W] * [dict get $r w] * 1e-6}]
    }
    put cp_in [format %.4g $cp] F "OTA input capacitance per side (the present input pair, from the tables)"
    set ccmp 20e-15
    put c_cmp $ccmp F "comparator input capacitance per side (estimate, until the comparator's bench measures it)"
    set cs1v [dict get $p cs1]; set ci1v [dict get $p ci1]; set cs2v [dict get $p cs2]
    set cd2v [dict get $p cd2]; set ci2v [dict get $p ci2]
    set S1 [expr {$cs1v + [dict get $p cgl]}]; set S2 [expr {$cs2v + $cd2v}]
    # phi2: each OTA integrates; its feedback factor and load (per side, to ground)
    set beta1 [expr {$ci1v / ($ci1v + $S1 + $cp)}]
    set cl1 [expr {$ci1v * ($S1 + $cp) / ($ci1v + $S1 + $cp)}]
    set beta2 [expr {$ci2v / ($ci2v + $S2 + $cp)}]
    set cl2 [expr {$ci2v * ($S2 + $cp) / ($ci2v + $S2 + $cp) + $ccmp}]
    # phi1: OTA1 drives cs2 (sampling x1), OTA2 drives the T network's ca
    set cl1p1 [expr {$cs2v + $ci1v * $cp / ($ci1v + $cp)}]
    set cl2p1 [expr {$cu + $ccmp + $ci2v * $cp / ($ci2v + $cp)}]
    # linear settling to 0.1 % in t_settle: the error is a gain error of the integrator
    # (harmless to a second-order loop at 1 %), 0.1 % keeps the views within 1 mV
    set ntau [expr {log(1000.0)}]
    set tau [expr {$tset / $ntau}]
    set wmin [expr {1.0 / $tau}]
    foreach i {1 2} {
        set beta [set beta$i]
        set cl [expr {max([set cl$i], [set cl${i}p1])}]
        set gbw [expr {$wmin / $beta / (2 * $pi)}]
        set gm [expr {2 * $pi * $gbw * $cl}]
        # slew: the largest step in at most a third of the phase
        set step [set st$i]
        set sr [expr {3.0 * $step / $tset}]
        set islew [expr {$sr / 2.0 * $cl}]
        put beta$i [format %.4f $beta] "" "OTA$i feedback factor in phi2"
        put cl${i}_phi2 [format %.4g [set cl$i]] F "OTA$i load per side in phi2 (integrating)"
        put cl${i}_phi1 [format %.4g [set cl${i}p1]] F "OTA$i load per side in phi1 (holding, sampled by the next branch)"
        put step${i}_max [format %.4f $step] V "largest differential step at OTA$i's output in one phase"
        put gbw${i}_min [format %.4g $gbw] Hz "OTA$i unity-gain frequency with its larger load: 0.1 % in t_settle"
        put gm${i}_min [format %.4g $gm] S "OTA$i input transconductance for that (per input device)"
        put sr${i}_min [format %.4g $sr] V/s "OTA$i differential slew rate: the largest step in a third of t_settle"
        put islew${i}_min [format %.4g $islew] A "OTA$i current each output must source or sink for that slew"
    }
    # The gain the loop needs: both OTAs with a gain that falls over the swing (12 dB
    # above its minimum at zero output, the minimum at +-gain_swing: a folded cascode's
    # curve), THD at -6 dBFS from 2^18-point records (the harmonic bins then stand above
    # the noise; a record's THD still scatters by about a dB); the lowest gain whose THD
    # keeps 3 dB below the THD row (the ideal loop's own single-bit harmonics sit near
    # -85 dBc).
    set thd_run {}
    set saveN $size::N
    set size::N [expr {$quick ? 65536 : 262144}]
    set thd0 [dict get [size::sim $p -6 37 t] thd]
    lappend thd_run [list inf $thd0 [dict get [size::sim $p -6 37 t] sndr]]
    set gmin_ok inf
    set failed 0
    set thdlim [expr {[dict get [ilma::spec::row thd] limit] - 3.0}]
    foreach adb {70 60 50 40 34 28} {
        set amin [expr {pow(10, $adb / 20.0)}]
        set pa $p
        foreach i {1 2} {
            dict set pa a$i [expr {4.0 * $amin}]; dict set pa a${i}sw $amin; dict set pa xsw$i $swing
        }
        set s [size::sim $pa -6 37 t]
        lappend thd_run [list $adb [dict get $s thd] [dict get $s sndr]]
        if {!$failed && [dict get $s thd] <= $thdlim} { set gmin_ok $adb } else { set failed 1 }
    }
    set size::N $saveN
    put gain_loop_min $gmin_ok dB "lowest OTA gain over the swing tried that keeps THD at -6 dBFS 3 dB below the THD row"

    # --- noise budget -------------------------------------------------------------------
    set ktc [expr {4.0 * $kB * $Tn / ($cmin * $cs1v) / $osr}]
    set ktc2 [expr {(4.0 * $kB * $Tn / ($cmin * $cs2v) + 2.0 * $kB * $Tn / ($cmin * $cd2v) * ($a2 / $c2) ** 2) \
                    / $osr * (2 * $pi * $fb / ($b1 * $fs)) ** 2 / 3.0}]
    set cmid [expr {2 * $cu + $ncc * $cu}]
    set kres [expr {$kB * $Tn / ($cmin * $cmid) * ($cu / $cs1v) ** 2 / $osr}]
    set flick [expr {[dict get $share flicker] * $nth}]
    set therm [expr {[dict get $share thermal] * $nth}]
    set total [expr {$ktc + $ktc2 + $kres + $flick + $therm}]
    set vn1f [expr {sqrt($flick) / ($S1 / $cs1v)}]
    put ota_noise_max [format %.4g $vn1f] Vrms "OTA1 input-referred noise 20 Hz..10 kHz the budget allows (1/f share)"
    put ota_thermal_max [format %.4g [expr {sqrt($therm) / ($S1 / $cs1v)}]] Vrms "OTA1 input-referred white noise in the band the budget allows (thermal share)"
    set budget [list \
        [list "quantization at the peak amplitude" $q_peak "ideal loop"] \
        [list "quantization at small amplitudes" $q_small "ideal loop, sets the ideal DR"] \
        [list "kT/C of Cs1 (both phases, both sides)" $ktc "4kT/(0.9 Cs1 OSR) at [format %.0f $Tn] K"] \
        [list "kT/C of the second integrator" $ktc2 "referred through the first integrator (first-order shaped)"] \
        [list "resonator T network reset" $kres "kT/C of its middle node through cb/cs1"] \
        [list "OTA1 1/f (allowance)" $flick "the OTA's issue: at most [format %.0f [expr {$vn1f * 1e6}]] uVrms input-referred in band"] \
        [list "OTA1 thermal (allowance)" $therm "sampled OTA noise, in band"] \
        [list "comparator, OTA2" 0 "shaped by both integrators: negligible"] \
    ]
    put noise_thermal_total [format %.4g [expr {sqrt($total)}]] Vrms "thermal and 1/f noise in band, input-referred (budget)"
    # the estimates from the designed loop's own sweep (the budget above was set from
    # the normalised loop's, before the capacitors existed)
    set psig [expr {$pfs * pow(10, $dapk / 10.0)}]
    set qd_peak [expr {$psig * pow(10, -$dpeak / 10.0)}]
    set qd_small [expr {$pfs * pow(10, -$ddr / 10.0)}]
    set sndr_pk_est [expr {10 * log10($psig / ($qd_peak + $total))}]
    set dr_est [expr {10 * log10($pfs / ($qd_small + $total))}]
    put sndr_peak_est [format %.2f $sndr_pk_est] dB "budget: peak SNDR with every allowance used"
    put dr_est [format %.2f $dr_est] dB "budget: DR with every allowance used"

    # --- files -------------------------------------------------------------------------
    file mkdir $outdir
    set csv [file join $outdir loop_sizes.csv]
    set t "name,value,unit,why\n"
    foreach r $rows {
        lassign $r k v u w
        if {[string is double -strict $v] && ![string is integer -strict $v]} { set v [format %.6g $v] }
        append t [::csv::join [list $k $v $u $w]] \n
    }
    ilma::update $csv $t
    puts "wrote $csv"
    # plots and the note
    set pdir [file join $outdir plots]
    file mkdir $pdir
    loop::plot::sqnr [file join $pdir sqnr_amp.svg] $size::rundir $dsweep $sweep
    loop::plot::hist [file join $pdir states_hist.svg] $size::rundir {*}$hist $apk [format %.2f $swing]
    set d [dict create thd $thd_run rows $rows budget $budget pfs $pfs sweep $dsweep nsweep $sweep \
        peak $peak apk $apk dr_ideal $dr_ideal gc2opt $gc2 N $size::N]
    source [file join [ilma::root loop] loop_note.tcl]
    loop::note::write [file join $outdir loop_note.md] $d
    puts "wrote [file join $outdir loop_note.md]"
}
