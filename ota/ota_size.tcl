#!/usr/bin/env tclsh
# Sizes every device of the OTA (core, bias network, switched-capacitor CMFB) from the
# device tables (devices/*.csv) and the loop's capacitors (loop/loop_sizes.csv), and
# writes the one source of sizes: ota/ota_sizes.csv (schematics, LVS netlists and
# layouts all read it), ota/ota_params.csv (the bench values that follow from the same
# choices), ota/ota_hand.csv (hand figures the benches are held against) and a short
# report, ota/ota_sizing.md.
#
# The design choices are the role table below; everything else is computed.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma

source [file join [file dirname [file normalize [info script]]] ota_files.tcl]
source [ilma::root loop loop_files.tcl]
source [file join [file dirname [file normalize [info script]]] ota_offset.tcl]

ilma::main ota_size.tcl {
    # tclsh ota/ota_size.tcl ?-out DIR?  (default ota/, the committed copies)
    set outdir [ilma::root ota]
    if {[llength $argv] && ([lindex $argv 0] ne "-out" || [llength $argv] != 2)} {
        error "usage: tclsh ota/ota_size.tcl ?-out DIR? (got: $argv)"
    }
    if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]] }
    set pi 3.141592653589793
    set kT_q [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set kT [expr {1.380649e-23 * 300.15}]

    # --- what the loop asks (loop/loop_sizes.csv) ------------------------------------
    # Only the loop's capacitors are read: the loads below are recomputed here with this
    # OTA's own input capacitance, as loop_size.tcl computes them with the same input
    # pair (it reads M1 from this file), so neither script waits for the other's output.
    set lsz [loop::sizes]
    set lf [ilma::root loop loop_sizes.csv]
    foreach k {vdd vcm cu cs1 ci1 cs2 cd2 ci2 cgl c_cmp gain_swing step1_max t_settle t_period} {
        set LP($k) [loop::get $lsz $k $lf]
    }
    set VDD $LP(vdd)
    set vocm $LP(vcm)

    # --- currents ----------------------------------------------------------------------
    # The loop asks for under 5 uS of gm and under 0.5 uA of slew current per side
    # (loop_note.md): bandwidth and slew set no current here. Three things do, and they
    # pull against each other (tried on the benches before these choices were fixed):
    # - the cascode fault (M5..M8 at the kit minimum L) must fail the 60 dB gain row:
    #   its gain is gm1 (ro1 || ro3) times the n cascode's gm ro at the kit minimum
    #   (about 33 dB), so the unboosted gain gm1 (ro1 || ro3) must stay near 22 dB, which
    #   asks for a fold-sink current three times the input device's at sinks of 2 x Lmin;
    # - 1/f noise: the sinks' share is (gm3/gm1)^2 times their gate noise, which falls with
    #   their gate area; in weak inversion gm3 is fixed by the current, so wide sinks at
    #   the shortest allowed L cut the noise without raising ro3 (the fault's gain);
    # - offset: the same ratio and area for the sinks' threshold mismatch.
    set I1 5e-6    ;# each input device
    set I2 10e-6   ;# each cascode branch
    set iref 1e-6  ;# the reference current the cell takes on its iref pin
    set ib 1e-6    ;# each bias branch

    # --- role table: gm/ID (1/V), L (multiple of the kit minimum), the widest finger ----
    # Input pair: gm/ID 10 at 4 x Lmin: gm1 about 50 uS, ten times the loop's need,
    #   kept no higher because the unboosted gain grows with it; 4 x Lmin for matching
    #   and its own 1/f noise.
    # Fold sinks: weak inversion (gm/ID 25) at 2 x Lmin, the issue's shortest: the
    #   widest gate the current allows (1/f, offset) at the lowest ro (the fault's gain).
    #   Fingers up to 10 um (the models' limit) keep the row short.
    # N cascode: 4 x Lmin: its gm ro (46 dB) over its value at the kit minimum (33 dB)
    #   is what the planted fault takes away; longer, its gate capacitance at the fold node
    #   costs phase margin. gm/ID 11 puts the folding pole above twice the unity-gain
    #   frequency.
    # P cascode: 4 x Lmin; the upper path's resistance is far above the lower's.
    # P sources and tail: strong inversion (gm/ID 4) at 10 x Lmin: their share of the
    #   1/f noise is (gm9/gm1)^2 / (W L), small at low gm and large area. They share vbp.
    set roles {
        in   {model sg13_hv_pmos gmid 10 lx 4  wf 5  devs {M1 M2} id I1 role "input pair"}
        snk  {model sg13_hv_nmos gmid 27 lx 2  wf 10 devs {M3 M4} id I3 role "fold sink"}
        ncas {model sg13_hv_nmos gmid 11 lx 4  wf 5  devs {M5 M6} id I2 role "n cascode"}
        pcas {model sg13_hv_pmos gmid 10 lx 4  wf 5  devs {M7 M8} id I2 role "p cascode"}
        psrc {model sg13_hv_pmos gmid 4  lx 10 wf 5  devs {M9 M10} id I2 role "p source"}
        tail {model sg13_hv_pmos gmid 4  lx 10 wf 5  devs {M0} id I0 role "tail source"}
    }
    set conn {
        M0 {tail vbp vdd vdd}  M1 {f1 inp tail vdd}  M2 {f2 inn tail vdd}
        M3 {f1 cmfb vss vss}   M4 {f2 cmfb vss vss}  M5 {outn vcn f1 vss}  M6 {outp vcn f2 vss}
        M7 {outn vcp p1 vdd}   M8 {outp vcp p2 vdd}  M9 {p1 vbp vdd vdd}   M10 {p2 vbp vdd vdd}
    }
    set I(I1) $I1; set I(I2) $I2; set I(I0) [expr {2*$I1}]; set I(I3) [expr {$I1+$I2}]

    # fingers: at most wmax um each, an even count so each device has its drain inside,
    # W per finger on a 0.05 um grid
    proc fingers {w wmax} {
        set nf [expr {max(2, int(ceil($w / ($wmax * 1e-6))))}]
        if {$nf % 2} { incr nf }
        set wf [expr {round($w / $nf / 0.05e-6) * 0.05}]
        return [list $nf [expr {$wf * $nf}]]
    }
    proc um {x} { format %g [expr {round($x / 0.005) * 0.005}] }

    set rows {}
    set op [dict create]
    proc row {cell dev model w l nf d g s b role} {
        dict create cell $cell dev $dev model $model w $w l $l nf $nf m 1 d $d g $g s $s b $b role $role
    }
    foreach {r spec} $roles {
        dict with spec {}
        set L [expr {$lx * [ilma::lmin $model] * 1e-6}]
        set p [ilma::table::lookup $model $L $gmid]
        set w [expr {$I($id) / [dict get $p density] * 1e6}]
        if {$r eq "tail"} {
            # the tail mirrors the top sources from one vbp: same L and density
            set ps [dict get $op psrc]
            set k [expr {$I(I0) / $I(I2)}]
            set nf [expr {int(round($k * [dict get $ps nf]))}]; set wum [expr {$k * [dict get $ps wum]}]
        } else {
            lassign [fingers [expr {$w * 1e-6}] $wf] nf wum
        }
        set wact [expr {$wum * 1e-6}]
        dict set op $r [dict merge $p [dict create nf $nf wum $wum id $I($id) model $model \
            gm [expr {$gmid * $I($id)}] gds [expr {$gmid * $I($id) / [dict get $p gm_gds]}] \
            cgg [expr {[dict get $p Cgg_W] * $wact}] cgd [expr {[dict get $p Cgd_W] * $wact}] \
            cjd [expr {[dict get $p Cjd_W] * $wact}] cjs [expr {[dict get $p Cjs_W] * $wact}] \
            vdsat [ota::vdsat_est $gmid $::kT_q]]]
        foreach dev $devs {
            lassign [dict get $conn $dev] d g s b
            lappend rows [row ota_core $dev $model [um $wum] [um [expr {$L*1e6}]] $nf $d $g $s $b $role]
        }
    }
    proc q {r k} { dict get [dict get $::op $r] $k }

    # --- bias points -------------------------------------------------------------------
    # vmn and vmp, the Vds the bias network holds across the sinks and the p sources, are
    # set below with the network that holds them.
    proc body_vs {vicm vgs0 k} { expr {($vicm + $vgs0 + $k * $::VDD) / (1 + $k)} }
    set vds_tail_min [expr {[q tail vdsat] + 0.2}]
    set vicm_max [expr {$VDD - $vds_tail_min - [q in Vgs] - [q in gmb_gm] * $vds_tail_min}]
    set vicm [expr {min(1.2, floor($vicm_max / 0.05) * 0.05)}]

    # --- bias network (cell ota_bias): every gate bias from the one reference current --
    # iref enters a long diode (MB1: 10 x Lmin, gm/ID 10, so that its mirrors hold their
    # ratio over a Vds that differs by 1.5 V from the diode's). NMOS mirrors of it (MB2, MB4)
    # pull the bias current through the p-source replica diode (MB3: vbp) and the vcp
    # stack; PMOS mirrors on vbp (MB7, MB10) push it through the vcn stack and a second
    # sink replica (MB11: vbn, the CMFB's reference, apart from the mirror's input so that
    # the CMFB's switching does not reach the currents).
    # Cascode gates, wide swing by stacked diodes: each stack is a replica of its cascode
    # (same L and density, its source lifted like the cascode's, so the body effect
    # tracks) on top of a diode whose Vgs is the Vds the current source under the cascode
    # must keep. n side: the lower diode is a sink replica (MB9), so the sinks keep their
    # own Vgs, about 0.58 V, as Vds; p side: a weak-inversion diode (MB5) at the p
    # source's length, its density from the tables for Vsg = vdsat + 200 mV of the p
    # source (a replica of the source itself would take its 1.1 V).
    proc density_for_vgs {model L vgs} {
        lassign [ilma::table::range $model $L] lo hi
        foreach g [list $lo $hi] v {hi lo} {
            set p [ilma::table::lookup $model $L $g]
            if {($v eq "hi" && [dict get $p Vgs] < $vgs) || ($v eq "lo" && [dict get $p Vgs] > $vgs)} {
                error "$model L=[expr {$L*1e6}] um: no density in the tables gives Vgs $vgs V (their range [format %.3f [dict get [ilma::table::lookup $model $L $hi] Vgs]]..[format %.3f [dict get [ilma::table::lookup $model $L $lo] Vgs]] V)"
            }
        }
        # Vgs falls as gm/ID rises: bisect gm/ID
        for {set i 0} {$i < 60} {incr i} {
            set m [expr {($lo + $hi) / 2.0}]
            if {[dict get [ilma::table::lookup $model $L $m] Vgs] > $vgs} { set lo $m } else { set hi $m }
        }
        return [ilma::table::lookup $model $L [expr {($lo + $hi) / 2.0}]]
    }
    set bias {}
    proc bdev {name role model L density cur d g s b} {
        upvar bias bias
        set w [expr {$cur / $density * 1e6}]
        if {$w < 0.5} { error "$name ($role): W [format %.3f $w] um at [expr {$cur*1e6}] uA is below 0.5 um; lengthen it" }
        set nf 1
        if {$w > 2.5} { lassign [fingers [expr {$w*1e-6}] 5] nf w }
        lappend bias [row ota_bias $name $model [um $w] [um [expr {$L*1e6}]] $nf $d $g $s $b $role]
        return $w
    }
    set Ln3 [q snk L]; set Lp9 [q psrc L]; set Ln5 [q ncas L]; set Lp7 [q pcas L]
    set dsnk [q snk density]; set dpsrc [q psrc density]
    set vmp [expr {round(([q psrc vdsat] + 0.2) / 0.01) * 0.01}]
    set p5d [density_for_vgs sg13_hv_pmos $Lp9 $vmp]
    set vmn [q snk Vgs]
    set Lref [expr {10 * [ilma::lmin sg13_hv_nmos] * 1e-6}]
    set dref [dict get [ilma::table::lookup sg13_hv_nmos $Lref 10] density]
    bdev MB1 "reference diode (iref)" sg13_hv_nmos $Lref $dref $iref iref iref vss vss
    bdev MB2 "vbp branch mirror" sg13_hv_nmos $Lref $dref $ib vbp iref vss vss
    bdev MB3 "vbp diode (p-source replica)" sg13_hv_pmos $Lp9 $dpsrc $ib vbp vbp vdd vdd
    bdev MB4 "vcp branch mirror" sg13_hv_nmos $Lref $dref $ib vcp iref vss vss
    bdev MB5 "vcp stack: lower diode, Vsg = p source's Vds" sg13_hv_pmos $Lp9 [dict get $p5d density] $ib pb pb vdd vdd
    bdev MB6 "vcp stack: p-cascode replica diode" sg13_hv_pmos $Lp7 [q pcas density] $ib vcp vcp pb vdd
    bdev MB7 "vcn branch mirror" sg13_hv_pmos $Lp9 $dpsrc $ib vcn vbp vdd vdd
    bdev MB8 "vcn stack: n-cascode replica diode" sg13_hv_nmos $Ln5 [q ncas density] $ib vcn vcn nb vss
    bdev MB9 "vcn stack: sink replica diode, Vgs = sink's Vds" sg13_hv_nmos $Ln3 $dsnk $ib nb nb vss vss
    bdev MB10 "vbn branch mirror" sg13_hv_pmos $Lp9 $dpsrc $ib vbn vbp vdd vdd
    bdev MB11 "vbn diode (sink replica, CMFB reference)" sg13_hv_nmos $Ln3 $dsnk $ib vbn vbn vss vss
    set ibias [expr {$iref + 4 * $ib}]

    # --- switched-capacitor CMFB (cell ota_cmfb) ---------------------------------------
    # Castello's circuit: CC1/CC2 hold the outputs' common mode against the sinks' gate
    # (cmfb); in phi1 CS1/CS2 charge to vocm - vbn, in phi2 they sit across CC1/CC2. In
    # steady state no charge moves when (outp + outn)/2 - cmfb = vocm - vbn: the sinks then
    # run at the replica's density with the outputs at vocm.
    # Switches: the narrowest the models hold (0.3 um) at the kit minimum L. Each one's
    # channel charge, W L Cox (Vgs - Vt) / 2 on opening, lands on CS and offsets the
    # steady state by q / CS: 1 um switches on one unit left 45..80 mV of output common
    # mode error on the CMFB bench, 0.3 um on two units 4..14 mV. Transmission gates where
    # the plate swings with the outputs and vocm, NMOS alone at the sinks' gate level
    # (near 0.6 V, 2.7 V of gate drive).
    # CS: two units of the loop's capacitor (cu); CC: whole units, enough that with the
    # loop's smallest load (the second integrator in phi1) the OTA keeps its phase margin
    # (below); the caps are the OTA's own load in every use.
    set cu $LP(cu)
    set cu_side [expr {sqrt($cu / 1.5e-15 * 1e-12) * 1e6}]
    proc capval {w l} { expr {1.5e-3 * $w * $l * 1e-12 + 40e-18 * 2 * ($w + $l)} }
    # the loop's loads with this OTA's input capacitance (loop_size.tcl's formulas)
    set cp [expr {[q in cgg]}]
    set S1 [expr {$LP(cs1) + $LP(cgl)}]; set S2 [expr {$LP(cs2) + $LP(cd2)}]
    set loads [dict create \
        cl1_phi2 [expr {$LP(ci1) * ($S1 + $cp) / ($LP(ci1) + $S1 + $cp)}] \
        cl1_phi1 [expr {$LP(cs2) + $LP(ci1) * $cp / ($LP(ci1) + $cp)}] \
        cl2_phi2 [expr {$LP(ci2) * ($S2 + $cp) / ($LP(ci2) + $S2 + $cp) + $LP(c_cmp)}] \
        cl2_phi1 [expr {$cu + $LP(c_cmp) + $LP(ci2) * $cp / ($LP(ci2) + $cp)}]]
    lassign [ota::load_span $loads] cl_min cl_max
    # phase margin, hand: the folding node's pole gm5 / Cfold against the unity-gain
    # frequency gm1 / Ctot; aim 70 degrees at tt so that the corners and the extraction
    # keep the row's 60
    set cf [expr {[q ncas cgg] + [q snk cjd] + [q snk cgd] + [q in cjd] + [q in cgd] + [q ncas cjs]}]
    set pfold [expr {[q ncas gm] / (2*$pi*$cf)}]
    set cown [expr {[q ncas cjd] + [q pcas cjd] + [q ncas cgd] + [q pcas cgd]}]
    set pm_aim 70.0
    set ctot_need [expr {[q in gm] / (2*$pi*$pfold*tan((90 - $pm_aim)*$pi/180))}]
    set n_cs 2
    set cs_side [expr {round(sqrt($n_cs) * $cu_side / 0.05) * 0.05}]
    set cs_cmfb [capval $cs_side $cs_side]
    set n_cc [expr {max(2, int(ceil(($ctot_need - $cl_min - $cs_cmfb - $cown) / $cu)))}]
    # CC drawn as one near-square plate of n_cc units' area
    set cc_side [expr {round(sqrt($n_cc) * $cu_side / 0.05) * 0.05}]
    set cc_val [capval $cc_side $cc_side]
    set swn [list sg13_hv_nmos 0.3 [ilma::lmin sg13_hv_nmos]]
    set swp [list sg13_hv_pmos 0.3 [ilma::lmin sg13_hv_pmos]]
    set cmfb {}
    foreach {side out a b cc cs} {p outp ap bp CC1 CS1 n outn an bn CC2 CS2} {
        set k [expr {$side eq "p" ? 0 : 4}]
        lappend cmfb [row ota_cmfb $cc cap_cmim [um $cc_side] [um $cc_side] 1 $out - cmfb - "CMFB hold capacitor ($out)"]
        lappend cmfb [row ota_cmfb $cs cap_cmim [um $cs_side] [um $cs_side] 1 $a - $b - "CMFB switched capacitor ($out side)"]
        foreach {n ph phb x y what} [list [expr {$k+1}] phi1 phi1b $a vocm "to vocm in phi1" \
                                          [expr {$k+2}] phi2 phi2b $a $out "to $out in phi2"] {
            lappend cmfb [row ota_cmfb MN$n {*}[lrange $swn 0 0] [um [lindex $swn 1]] [um [lindex $swn 2]] 1 $x $ph $y vss "switch n, $what"]
            lappend cmfb [row ota_cmfb MP$n {*}[lrange $swp 0 0] [um [lindex $swp 1]] [um [lindex $swp 2]] 1 $x $phb $y vdd "switch p, $what"]
        }
        foreach {n ph x y what} [list [expr {$k+3}] phi1 $b vbn "to vbn in phi1" [expr {$k+4}] phi2 $b cmfb "to cmfb in phi2"] {
            lappend cmfb [row ota_cmfb MN$n {*}[lrange $swn 0 0] [um [lindex $swn 1]] [um [lindex $swn 2]] 1 $x $ph $y vss "switch n, $what"]
        }
    }

    set rows [lsort -command {apply {{a b} {
        expr {[string range [dict get $a dev] 1 end] - [string range [dict get $b dev] 1 end]}}}} $rows]
    ilma::csv_write [file join $outdir ota_sizes.csv] {cell dev model w l nf m d g s b role} [concat $rows $bias $cmfb]

    ilma::csv_write [file join $outdir ota_params.csv] {name value why} [list \
        [dict create name vicm value $vicm why "input common mode (at most [format %.2f $vicm_max] V keeps the tail saturated)"] \
        [dict create name vocm value $vocm why "output common mode: the loop's vcm, mid-supply for the widest swing"] \
        [dict create name iref value $iref why "reference current into the iref pin"] \
        [dict create name cl value [format %.4g $cl_min] why "bench load per output: the loop's smallest (second integrator, phi1), the phase margin's worst case"] \
        [dict create name cl_max value [format %.4g $cl_max] why "the loop's largest load per output (first integrator, phi2)"] \
        [dict create name i1 value $I1 why "input device current"] \
        [dict create name i2 value $I2 why "cascode branch current"] \
        [dict create name i3 value [format %.4g $I(I3)] why "fold sink current i1+i2"] \
        [dict create name ibias value [format %.4g $ibias] why "bias network: iref and four branches"] \
        [dict create name vmp value [format %.4g $vmp] why "Vds the bias holds across the PMOS sources: vdsat + 200 mV (MB5 Vsg)"] \
        [dict create name vmn value [format %.4g $vmn] why "Vds the bias holds across the NMOS sinks: their own Vgs (MB9 replica)"] \
        [dict create name vsig value 0.1 why "transient drive amplitude per side"] \
        [dict create name fsig value 100e3 why "transient drive frequency"] \
        [dict create name cm_kick value 0.3 why "CMFB bench: the output common mode starts this far above vocm"] \
        [dict create name cm_err_max value 0.05 why "CMFB bench: largest output common-mode error after settling (the swing's headroom is 0.5 V a side)"] \
        [dict create name cm_cycles value 40 why "CMFB bench: clock cycles simulated"] \
        [dict create name cm_settle_max value 20 why "CMFB bench: cycles within which the error must enter cm_err_max"] \
        [dict create name t_period value $LP(t_period) why "clock period (loop_sizes.csv)"] \
        [dict create name vos_sigma_max value 6e-3 why "design target: input offset sigma at tt"] \
        [dict create name vn_band_max value 60e-6 why "design target: input-referred noise 20 Hz..10 kHz at tt (the loop's budget allows [format %.0f [expr {[loop::get $lsz ota_noise_max $lf]*1e6}]] uVrms of 1/f)"] \
        [dict create name pm_cm_min value 45 why "design target: the CMFB loop's phase margin (it settles the common mode, not the signal)"] \
        [dict create name cc value [format %.4g $cc_val] why "CMFB hold capacitor per output (CC1, CC2), part of the OTA's own load"] \
        [dict create name cs_cmfb value [format %.4g $cs_cmfb] why "CMFB switched capacitor per side (CS1, CS2), across CC in phi2"]]

    # --- hand analysis -------------------------------------------------------------------
    set gm1 [q in gm]
    set ro1 [expr {1.0/[q in gds]}]; set ro3 [expr {1.0/[q snk gds]}]
    set ro5 [expr {1.0/[q ncas gds]}]; set ro7 [expr {1.0/[q pcas gds]}]; set ro9 [expr {1.0/[q psrc gds]}]
    proc par {a b} { expr {$a*$b/($a+$b)} }
    set gu [expr {$gm1 * [par $ro1 $ro3]}]
    set rdn [expr {[q ncas gm] * $ro5 * [par $ro1 $ro3]}]
    set rup [expr {[q pcas gm] * $ro7 * $ro9}]
    set rout [par $rdn $rup]
    set a0 [expr {$gm1 * $rout}]
    set ctot [expr {$cl_min + $cc_val + $cs_cmfb + $cown}]
    set ugf [expr {$gm1 / (2*$pi*$ctot)}]
    set pm [expr {90 - atan($ugf/$pfold)*180/$pi}]
    set ctot_max [expr {$cl_max + $cc_val + $cs_cmfb + $cown}]
    set sr [expr {$I(I0) / $ctot_max}]
    set fault {}
    foreach r {ncas pcas} {
        set m [dict get $roles $r model]
        # the fault keeps W: at the kit minimum L the density falls by the length ratio
        set d [expr {[q $r density] * [ilma::lmin $m] * 1e-6 / [q $r L]}]
        set pl [ilma::table::at_density $m [expr {[ilma::lmin $m]*1e-6}] $d]
        dict set fault $r [dict get $pl gm_gds]
    }
    set rdnf [expr {[dict get $fault ncas] * [par $ro1 $ro3]}]
    set rupf [expr {[dict get $fault pcas] * $ro9}]
    set a0f [expr {$gm1 * [par $rdnf $rupf]}]
    # thermal noise, input-referred, differential: 4kT gamma / gm per device, the sinks and
    # sources referred through (gm/gm1)^2; gamma 2/3 in strong inversion, n/2 in weak
    set sw 0.0
    foreach {r gam} {in 0.67 snk 0.65 psrc 0.67} {
        set sw [expr {$sw + 2 * 4 * $kT * $gam * [q $r gm] / $gm1**2}]
    }
    set vn_white [expr {sqrt($sw)}]
    # offset: every parameter the kit's mismatch law draws (ota::offset::law, read from the
    # kit's files: delvto and factuo over sqrt(m W L), and an absolute sigma on L and on W
    # that no area shrinks), each referred to the input by the current it moves in a device
    # of one side, over gm1: gm dVth; I dbeta/beta; I dW/W; and for L, I (1/L + gm/ID dVth/dL)
    # dL, the threshold's slope against L from the tables' Vth at the device's density over
    # the neighbouring table lengths (lengths a factor 2 apart, so this term is the roughest,
    # and it is a few per cent of the variance). The cascodes carry the current set below
    # them and the tail and the bias network act on both sides alike: left out here, while
    # the mc bench's sensitivity deck measures every device.
    proc dvth_dl {model L density} {
        set ls [ilma::table::lengths $model]
        # at a table length its two neighbours (one at the ends); between two, those two
        set i [lsearch -exact [lmap l $ls {expr {abs($l - $L) <= 1e-6 * $l}}] 1]
        if {$i >= 0} {
            set a [lindex $ls [expr {max(0, $i - 1)}]]
            set b [lindex $ls [expr {min([llength $ls] - 1, $i + 1)}]]
        } else {
            set i [lsearch -real -sorted -bisect $ls $L]
            set a [lindex $ls $i]; set b [lindex $ls [expr {$i + 1}]]
        }
        set va [dict get [ilma::table::at_density $model $a $density] Vth]
        set vb [dict get [ilma::table::at_density $model $b $density] Vth]
        expr {($vb - $va) / ($b - $a)}
    }
    set vparts [dict create delvto 0.0 factuo 0.0 l 0.0 w 0.0]
    foreach r {in snk psrc} {
        set m [dict get $roles $r model]
        set sg [ota::offset::sigmas $m [q $r wum] [expr {[q $r L] * 1e6}]]
        set idr [q $r id]
        set di [dict create \
            delvto [expr {[q $r gm] * [dict get $sg delvto]}] \
            factuo [expr {$idr * [dict get $sg factuo]}] \
            l [expr {$idr * (1.0 / [q $r L] + [q $r gmid] * [dvth_dl $m [q $r L] [q $r density]]) * [dict get $sg l]}] \
            w [expr {$idr * [dict get $sg w] / ([q $r wum] * 1e-6)}]]
        dict for {k v} $di { dict set vparts $k [expr {[dict get $vparts $k] + 2 * ($v / $gm1)**2}] }
    }
    set vos_sigma [expr {sqrt([tcl::mathop::+ {*}[dict values $vparts]])}]
    set icore [expr {2*$I1 + 2*$I2}]

    # --- the extreme corners before any simulation ---------------------------------------
    set margin_corners {{mos_tt 27 tt} {mos_ss 85 ss_hot} {mos_ff -40 ff_cold}}
    set warn_below 0.05
    set margins {}
    foreach mc $margin_corners {
        lassign $mc corner temp sc
        set kTc [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
        set din [expr {[q in id] / ([q in wum] * 1e-6)}]
        set pin [ilma::table::at_density sg13_hv_pmos [q in L] $din -corner $corner -temp $temp]
        set vs_in [body_vs $vicm [dict get $pin Vgs] [dict get $pin gmb_gm]]
        set vds [dict create snk $vmn psrc $vmp ncas [expr {$vocm - $vmn}] \
            pcas [expr {$VDD - $vmp - $vocm}] in [expr {$vs_in - $vmn}] tail [expr {$VDD - $vs_in}]]
        foreach {r spec} $roles {
            set d [expr {[q $r id] / ([q $r wum] * 1e-6)}]
            set p [ilma::table::at_density [dict get $spec model] [q $r L] $d -corner $corner -temp $temp]
            set gmid [dict get $p gmid]
            set vdsat [ota::vdsat_est $gmid $kTc]
            dict set margins $r $sc [dict create gmid $gmid vdsat $vdsat vds [dict get $vds $r] \
                margin [expr {[dict get $vds $r] - $vdsat}]]
        }
    }
    set hand_margins {}
    foreach {r spec} $roles {
        foreach mc $margin_corners {
            set sc [lindex $mc 2]
            foreach k {gmid vds vdsat margin} {
                lappend hand_margins [dict create name ${k}_${r}_$sc value [format %.4g [dict get $margins $r $sc $k]] \
                    why "[dict get $spec role] ([lindex [dict get $spec devs] 0]) at [lindex $mc 0] [lindex $mc 1] C, from the tables"]
            }
        }
    }

    ilma::csv_write [file join $outdir ota_hand.csv] {name value why} [list \
        [dict create name vos_sigma value [format %.4g $vos_sigma] why "input offset sigma: the kit's mismatch law (delvto, factuo, L and W draws) through input pair, sinks and p sources"] \
        {*}[lmap k {delvto factuo l w} {dict create name vos_sigma_$k value [format %.4g [expr {sqrt([dict get $vparts $k])}]] \
            why "input offset sigma from the kit's $k draws alone"}] \
        [dict create name ivdd value [format %.4g [expr {$icore + $ibias}]] why "supply current: tail, the two cascode branches and the bias network"] \
        [dict create name a0_db value [format %.2f [expr {20*log10($a0)}]] why "DC gain from table gm/gds at the table's Vds"] \
        [dict create name a0_fault_db value [format %.2f [expr {20*log10($a0f)}]] why "DC gain with M5..M8 at the kit minimum L (same W)"] \
        [dict create name gu_db value [format %.2f [expr {20*log10($gu)}]] why "unboosted gain gm1 (ro1 || ro3)"] \
        [dict create name ugf value [format %.4g $ugf] why "gm1 / (2 pi Ctot) with the bench load cl and the CMFB's capacitors"] \
        [dict create name pfold value [format %.4g $pfold] why "folding pole gm5 / (2 pi Cfold)"] \
        [dict create name vn_white value [format %.4g $vn_white] why "input-referred thermal noise density, differential"] \
        {*}$hand_margins]

    set md "# OTA sizing (written by ota_size.tcl; do not edit)\n\n"
    append md [format "VDD = %g V. Input device current %.1f uA, cascode branch %.1f uA,\
    fold sink %.1f uA: core %.1f uA; bias network %.1f uA (iref %.1f uA and four branches of %.1f uA).\n\n" \
        $VDD [expr {$I1*1e6}] [expr {$I2*1e6}] [expr {$I(I3)*1e6}] [expr {$icore*1e6}] [expr {$ibias*1e6}] [expr {$iref*1e6}] [expr {$ib*1e6}]]
    append md "## Core (ota_core)\n\n"
    append md "| role | devices | model | gm/ID (1/V) | L (um) | W (um) | nf | I (uA) | density (uA/um) | Vgs (V) | gm (uS) | gm/gds | fT (MHz) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {r spec} $roles {
        append md [format "| %s | %s | %s | %g | %.2f | %g | %d | %.1f | %.3f | %.3f | %.1f | %.0f | %.0f |\n" \
            [dict get $spec role] [dict get $spec devs] [dict get $spec model] [q $r gmid] [expr {[q $r L]*1e6}] \
            [q $r wum] [q $r nf] [expr {[q $r id]*1e6}] [q $r density] [q $r Vgs] [expr {[q $r gm]*1e6}] \
            [q $r gm_gds] [expr {[q $r fT]/1e6}]]
    }
    append md "\n## Bias network (ota_bias)\n\n| device | role | model | W (um) | L (um) | nf | nets d g s |\n|---|---|---|---|---|---|---|\n"
    foreach r $bias {
        append md "| [dict get $r dev] | [dict get $r role] | [dict get $r model] | [dict get $r w] | [dict get $r l] | [dict get $r nf] | [dict get $r d] [dict get $r g] [dict get $r s] |\n"
    }
    append md [format "\nCascode stacks: the sinks keep vmn = their own Vgs, %.3f V (MB9); the p sources keep vmp = %.2f V,\
    MB5's Vsg at %.3f uA/um (gm/ID %.1f at L %.1f um).\n" $vmn $vmp [dict get $p5d density] [dict get $p5d gmid] [expr {$Lp9*1e6}]]
    append md "\n## Switched-capacitor CMFB (ota_cmfb)\n\n"
    append md [format "CC1, CC2: %.2f x %.2f um (%.1f fF, %d units' area); CS1, CS2: %.2f x %.2f um (%.1f fF, %d units' area).\
    Switches: NMOS %s/%s um, PMOS %s/%s um (transmission gates on the output and vocm side).\n" \
        $cc_side $cc_side [expr {$cc_val*1e15}] $n_cc $cs_side $cs_side [expr {$cs_cmfb*1e15}] $n_cs \
        [lindex $swn 1] [lindex $swn 2] [lindex $swp 1] [lindex $swp 2]]
    append md "\nThe loop's loads per output with this input pair (Cgg [format %.1f [expr {$cp*1e15}]] fF a side):"
    dict for {k v} $loads { append md " $k [format %.1f [expr {$v*1e15}]] fF;" }
    append md [format " the smallest, %.1f fF, is the bench load for the phase margin.\n" [expr {$cl_min*1e15}]]
    append md "\n## Hand analysis\n\n(table values at the table's Vds; the benches hold the real figures)\n\n"
    append md [format "- DC gain gm1 (gm5 ro5 (ro1||ro3) || gm7 ro7 ro9) = %.1f dB (down %.0f MOhm, up %.0f MOhm)\n" [expr {20*log10($a0)}] [expr {$rdn/1e6}] [expr {$rup/1e6}]]
    append md [format "- unboosted gain gm1 (ro1||ro3) = %.1f dB; with M5..M8 at the kit minimum L (the planted fault) the gain is about %.1f dB\n" [expr {20*log10($gu)}] [expr {20*log10($a0f)}]]
    append md [format "- folding pole gm5 / (2 pi Cfold) = %.0f MHz (Cfold %.0f fF); CC sized for %.0f degrees: Ctot at least %.0f fF\n" [expr {$pfold/1e6}] [expr {$cf*1e15}] $pm_aim [expr {$ctot_need*1e15}]]
    append md [format "- unity-gain frequency into the smallest load gm1 / (2 pi Ctot) = %.1f MHz (Ctot %.0f fF), phase margin about %.0f deg\n" [expr {$ugf/1e6}] [expr {$ctot*1e15}] $pm]
    append md [format "- slew rate Itail / Ctot into the largest load = %.1f V/us (the loop asks %.1f)\n" [expr {$sr/1e6}] [expr {[loop::get $lsz sr1_min $lf]/1e6}]]
    append md [format "- input-referred thermal noise %.0f nV/rtHz (the sinks' gm3/gm1 = %.1f dominates)\n" [expr {$vn_white*1e9}] [expr {[q snk gm]/$gm1}]]
    append md [format "- input offset from mismatch, sigma: %.2f mV (the kit's mismatch law: threshold %.2f mV, mobility %.2f mV, length %.2f mV, width %.3f mV; the length's 3 nm is not scaled by area)\n" \
        [expr {$vos_sigma*1e3}] {*}[lmap k {delvto factuo l w} {expr {sqrt([dict get $vparts $k])*1e3}}]]
    append md [format "- bias: vicm %.2f V, vmn %.2f V, vmp %.2f V\n" $vicm $vmn $vmp]
    append md "\nAt the extreme corners, before any simulation: each device's gm/ID from the tables at\
    that corner and temperature (same W, L and current), and its Vds margin over Vdsat (Vds\
    from the bias plan; the input pair's source at vicm + Vgs with the body effect linearized\
    by the tables' gmb/gm; Vdsat estimated as 2/(gm/ID), at least 4.5 kT/q (PSP's weak-inversion\
    vdss sits a few per cent above 4 kT/q); `low` below\
    [expr {int($warn_below*1000)}] mV):\n\n"
    append md "| role | devices | Vds at tt (V) |"
    foreach mc $margin_corners { append md " gm/ID [lindex $mc 0] [lindex $mc 1] C (1/V) | margin (mV) |" }
    append md "\n|---|---|---|[string repeat ---|---| [llength $margin_corners]]\n"
    set lows {}
    foreach {r spec} $roles {
        append md [format "| %s | %s | %.2f |" [dict get $spec role] [dict get $spec devs] [dict get $margins $r tt vds]]
        foreach mc $margin_corners {
            set x [dict get $margins $r [lindex $mc 2]]
            set flag ""
            if {[dict get $x margin] < $warn_below} {
                set flag " low"
                lappend lows "[dict get $spec role] at [lindex $mc 0] [lindex $mc 1] C"
            }
            append md [format " %.1f | %.0f%s |" [dict get $x gmid] [expr {[dict get $x margin] * 1e3}] $flag]
        }
        append md "\n"
    }
    if {[llength $lows]} {
        append md "\nWarning, low margin: [join $lows {; }].\n"
    } else {
        append md "\nEvery device keeps at least [expr {int($warn_below*1000)}] mV over its estimated Vdsat at these corners.\n"
    }
    ilma::write [file join $outdir ota_sizing.md] $md
    puts $md
}
