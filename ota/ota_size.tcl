#!/usr/bin/env tclsh
# Sizes every device of the OTA core from the device tables (devices/*.csv) and writes
# the one source of sizes: ota/ota_sizes.csv (schematic, LVS netlist and layout all read
# it) and ota/ota_params.csv (the bench values that follow from the same choices), plus
# a short hand-analysis report, ota/ota_sizing.md, that the benches are held against.
#
# The design choices are the role table below; everything else is computed.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma

source [file join [file dirname [file normalize [info script]]] ota_files.tcl]

ilma::main ota_size.tcl {
    # tclsh ota/ota_size.tcl ?-out DIR?  (default ota/, the committed copies)
    set outdir [ilma::root ota]
    if {[llength $argv] && ([lindex $argv 0] ne "-out" || [llength $argv] != 2)} {
        error "usage: tclsh ota/ota_size.tcl ?-out DIR? (got: $argv)"
    }
    if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]] }
    set pi 3.141592653589793
    set kT_q [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

    # --- requirements ---------------------------------------------------------------------
    # Load: the first integrator in its integrating phase, per output to ground: the second
    # integrator's sampling capacitor (0.25 pF) + Cs1 in series with Ci1 (0.5 pF with 1 pF,
    # 0.33 pF) + wiring and the comparator, rounded up to 1 pF.
    set CL 1e-12
    set VDD 3.3
    set vocm 1.65
    # Current: 40 uA of the 250 uA analog budget for the first OTA core (two OTAs, their
    # CMFB and bias, the comparator and the clocks share the rest).
    set I1 10e-6  ;# each input device
    set I2 10e-6  ;# each cascode branch

    # --- role table: gm/ID (1/V) and L (multiple of the kit minimum) per role -------------
    # The gain is held to about 10 dB over its 60 dB row: a second-order loop at OSR 64 loses
    # under 0.1 dB of SQNR to integrator leak at 60 dB, so more gain buys nothing, while a
    # gain that rests on the cascodes' gm*ro (4 x Lmin, 13 dB above their value at Lmin)
    # makes a cascode built short fail the row instead of hiding in excess gain.
    # Input pair: moderate inversion (gm/ID 10) at 2 x Lmin for matching and 1/f; its gm
    #   sets a 15 MHz unity-gain frequency, twenty time constants in a half clock period.
    # Fold sinks: 1 x Lmin and strongly biased: their low ro keeps the unboosted part of the
    #   gain small; the fold node then sits on vdsat + 150 mV at every corner (bench bias).
    # Cascodes: 4 x Lmin for gm*ro; the NMOS cascode's gm/ID 11 puts the folding pole
    #   ten times above the unity-gain frequency.
    # Top sources and tail: share vbp, so one L and one density; 2 x Lmin.
    set roles {
        in   {model sg13_hv_pmos gmid 10 lx 2 devs {M1 M2} id I1 role "input pair"}
        snk  {model sg13_hv_nmos gmid 7  lx 1 devs {M3 M4} id I3 role "fold sink"}
        ncas {model sg13_hv_nmos gmid 11 lx 4 devs {M5 M6} id I2 role "n cascode"}
        pcas {model sg13_hv_pmos gmid 10 lx 4 devs {M7 M8} id I2 role "p cascode"}
        psrc {model sg13_hv_pmos gmid 8  lx 2 devs {M9 M10} id I2 role "p source"}
        tail {model sg13_hv_pmos gmid 8  lx 2 devs {M0} id I0 role "tail source"}
    }
    set conn {
        M0 {tail vbp vdd vdd}  M1 {f1 inp tail vdd}  M2 {f2 inn tail vdd}
        M3 {f1 cmfb vss vss}   M4 {f2 cmfb vss vss}  M5 {outn vcn f1 vss}  M6 {outp vcn f2 vss}
        M7 {outn vcp p1 vdd}   M8 {outp vcp p2 vdd}  M9 {p1 vbp vdd vdd}   M10 {p2 vbp vdd vdd}
    }
    set I(I1) $I1; set I(I2) $I2; set I(I0) [expr {2*$I1}]; set I(I3) [expr {$I1+$I2}]

    # fingers: at most 5 um each (the models hold to 10 um; 5 keeps the cell square), an
    # even count so each device has its drain inside, W per finger on a 0.05 um grid
    proc fingers {w} {
        set nf [expr {max(2, int(ceil($w / 5e-6)))}]
        if {$nf % 2} { incr nf }
        set wf [expr {round($w / $nf / 0.05e-6) * 0.05}]
        return [list $nf [expr {$wf * $nf}]]
    }

    set rows {}
    set op [dict create]
    foreach {r spec} $roles {
        dict with spec {}
        set L [expr {$lx * [ilma::lmin $model] * 1e-6}]
        set p [ilma::table::lookup $model $L $gmid]
        set w [expr {$I($id) / [dict get $p density]}]
        if {$r eq "tail"} {
            # the tail mirrors the top sources from one vbp: same L, twice their fingers
            set ps [dict get $op psrc]
            set nf [expr {2 * [dict get $ps nf]}]; set wum [expr {2 * [dict get $ps wum]}]
        } else {
            lassign [fingers $w] nf wum
        }
        set wact [expr {$wum * 1e-6}]
        dict set op $r [dict merge $p [dict create nf $nf wum $wum id $I($id) \
            gm [expr {$gmid * $I($id)}] gds [expr {$gmid * $I($id) / [dict get $p gm_gds]}] \
            cgg [expr {[dict get $p Cgg_W] * $wact}] cgd [expr {[dict get $p Cgd_W] * $wact}] \
            cjd [expr {[dict get $p Cjd_W] * $wact}] vdsat [expr {max(2.0/$gmid, 4*$::kT_q)}]]]
        foreach dev $devs {
            lassign [dict get $conn $dev] d g s b
            lappend rows [dict create dev $dev model $model w [format %g $wum] \
                l [format %g [expr {$L*1e6}]] nf $nf m 1 d $d g $g s $s b $b role $role]
        }
    }
    set rows [lsort -command {apply {{a b} {
        expr {[string range [dict get $a dev] 1 end] - [string range [dict get $b dev] 1 end]}}}} $rows]
    ilma::csv_write [file join $outdir ota_sizes.csv] {dev model w l nf m d g s b role} $rows

    # --- bias points the benches need --------------------------------------------------
    # The current sources under the cascodes keep vdsat plus 150 mV.
    proc q {r k} { dict get [dict get $::op $r] $k }
    set vmn [expr {round(([q snk vdsat] + 0.15) / 0.05) * 0.05}]
    set vmp [expr {round(([q psrc vdsat] + 0.15) / 0.05) * 0.05}]
    # Input common mode: the tail keeps vdsat + 200 mV under VDD less the input device's Vgs.
    # The table's Vgs is at Vsb = 0; the pair's bulk is the n-well at VDD, so its source
    # sits the tail's Vds below its bulk and the threshold rises by about gmb/gm times
    # that (linearized at Vsb = 0, where gmb/gm is largest: an overestimate, on the safe
    # side; about 0.2 V at this limit, 0.35..0.45 V at the operating point).
    proc body_vs {vicm vgs0 k} { expr {($vicm + $vgs0 + $k * $::VDD) / (1 + $k)} }
    set vds_tail_min [expr {[q tail vdsat] + 0.2}]
    set vicm_max [expr {$VDD - $vds_tail_min - [q in Vgs] - [q in gmb_gm] * $vds_tail_min}]
    set vicm [expr {min(1.2, floor($vicm_max / 0.05) * 0.05)}]
    ilma::csv_write [file join $outdir ota_params.csv] {name value why} [list \
        [dict create name vicm value $vicm why "input common mode (at most [format %.2f $vicm_max] V keeps the tail saturated)"] \
        [dict create name vocm value $vocm why "output common mode: mid-supply for the widest swing"] \
        [dict create name cl value $CL why "load of the first integrator in its integrating phase"] \
        [dict create name i1 value $I1 why "input device current"] \
        [dict create name i2 value $I2 why "cascode branch current"] \
        [dict create name i3 value $I(I3) why "fold sink current i1+i2"] \
        [dict create name vmp value $vmp why "Vds held across the PMOS sources: vdsat + 150 mV"] \
        [dict create name vmn value $vmn why "Vds held across the NMOS sinks: vdsat + 150 mV"] \
        [dict create name kcm value 4 why "gain of the bench's ideal CMFB"] \
        [dict create name vsig value 0.1 why "transient drive amplitude per side"] \
        [dict create name fsig value 100e3 why "transient drive frequency"]]

    # --- hand analysis -------------------------------------------------------------------
    set gm1 [q in gm]
    set ro1 [expr {1.0/[q in gds]}]; set ro3 [expr {1.0/[q snk gds]}]
    set ro5 [expr {1.0/[q ncas gds]}]; set ro7 [expr {1.0/[q pcas gds]}]; set ro9 [expr {1.0/[q psrc gds]}]
    proc par {a b} { expr {$a*$b/($a+$b)} }
    set rdn [expr {[q ncas gm] * $ro5 * [par $ro1 $ro3]}]
    set rup [expr {[q pcas gm] * $ro7 * $ro9}]
    set rout [par $rdn $rup]
    set a0 [expr {$gm1 * $rout}]
    # the folding node: the cascode's gate capacitance and the drains that meet there
    set cf [expr {[q ncas cgg] + [q snk cjd] + [q snk cgd] + [q in cjd] + [q in cgd]}]
    set pf [expr {[q ncas gm] / (2*$pi*$cf)}]
    set cout [expr {$CL + [q ncas cjd] + [q pcas cjd] + [q ncas cgd] + [q pcas cgd]}]
    set ugf [expr {$gm1 / (2*$pi*$cout)}]
    set pm [expr {90 - atan($ugf/$pf)*180/$pi}]
    set sr [expr {$I(I0) / $cout}]
    # the cascode-L fault: both cascodes at Lmin, same W and current
    set fault {}
    foreach r {ncas pcas} {
        set m [dict get $roles $r model]
        set pl [ilma::table::lookup $m [expr {[ilma::lmin $m]*1e-6}] [q $r gmid]]
        dict set fault $r [dict get $pl gm_gds]
    }
    set rdnf [expr {[dict get $fault ncas] * [par $ro1 $ro3]}]
    set rupf [expr {[dict get $fault pcas] * $ro9}]
    set a0f [expr {$gm1 * [par $rdnf $rupf]}]

    # Input-referred offset from mismatch (Pelgrom, the kit's coefficients): each device
    # of a matched pair moves the differential current by gm dVth + I dbeta/beta; referred
    # to the input through gm1; the two devices of a pair are independent (sqrt 2).
    set var 0.0
    foreach r {in snk psrc} {
        set m [dict get $roles $r model]
        set mm [ilma::mismatch $m]
        set area [expr {[q $r wum] * [q $r L] * 1e6}]
        set svt [expr {[dict get $mm delvto] / sqrt($area)}]
        set sb [expr {[dict get $mm factuo] / sqrt($area)}]
        set vth_part [expr {[q $r gm] * $svt / $gm1}]
        set beta_part [expr {[q $r id] * $sb / $gm1}]
        set var [expr {$var + 2 * ($vth_part**2 + $beta_part**2)}]
    }
    set vos_sigma [expr {sqrt($var)}]
    set icore [expr {2*$I1 + 2*$I2}]

    # --- the extreme corners before any simulation ---------------------------------------
    # Each device keeps its W, L and current; at the extreme corners its density is the
    # same, so the tables give its gm/ID and Vgs there. Vds comes from the bias plan: the
    # benches hold the fold nodes at vmn and vmp with replicas, the outputs at vocm and the
    # inputs at vicm at every corner, so only the input pair's source moves (with its Vgs).
    # Vdsat is estimated as 2/(gm/ID) (square law; it tends to 2 n kT/q in weak inversion,
    # about what saturation needs there): a cheap warning, which the benches' vds - vdsat
    # then measure (tests/test_ota.tcl holds the two together).
    set margin_corners {{mos_tt 27 tt} {mos_ss 85 ss_hot} {mos_ff -40 ff_cold}}
    set warn_below 0.05
    set margins {}
    foreach mc $margin_corners {
        lassign $mc corner temp sc
        set kT [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
        set din [expr {[q in id] / ([q in wum] * 1e-6)}]
        set pin [ilma::table::at_density sg13_hv_pmos [q in L] $din -corner $corner -temp $temp]
        set vs_in [body_vs $vicm [dict get $pin Vgs] [dict get $pin gmb_gm]]
        set vds [dict create snk $vmn psrc $vmp ncas [expr {$vocm - $vmn}] \
            pcas [expr {$VDD - $vmp - $vocm}] in [expr {$vs_in - $vmn}] tail [expr {$VDD - $vs_in}]]
        foreach {r spec} $roles {
            set d [expr {[q $r id] / ([q $r wum] * 1e-6)}]
            set p [ilma::table::at_density [dict get $spec model] [q $r L] $d -corner $corner -temp $temp]
            set gmid [dict get $p gmid]
            set vdsat [expr {max(2.0 / $gmid, 4 * $kT)}]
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

    # the hand figures a test holds the simulations against
    ilma::csv_write [file join $outdir ota_hand.csv] {name value why} [list \
        [dict create name vos_sigma value [format %.4g $vos_sigma] why "input offset sigma: Pelgrom with the kit's delvto and factuo"] \
        [dict create name ivdd value [format %.4g $icore] why "core current: tail plus the two cascode branches"] \
        [dict create name a0_db value [format %.2f [expr {20*log10($a0)}]] why "DC gain from table gm/gds at the table's Vds"] \
        [dict create name ugf value [format %.4g $ugf] why "gm1 / (2 pi Cout)"] {*}$hand_margins]

    set md "# OTA core sizing (written by ota_size.tcl; do not edit)\n\n"
    append md "Load CL = [expr {$CL*1e12}] pF per output; VDD = $VDD V; input device current [expr {$I1*1e6}] uA,\
    cascode branch [expr {$I2*1e6}] uA, core current [expr {(2*$I1+2*$I2)*1e6}] uA.\n\n"
    append md "| role | devices | model | gm/ID (1/V) | L (um) | W (um) | nf | I (uA) | density (uA/um) | Vgs (V) | gm (uS) | gm/gds | fT (MHz) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {r spec} $roles {
        append md [format "| %s | %s | %s | %g | %.2f | %g | %d | %.1f | %.3f | %.3f | %.1f | %.0f | %.0f |\n" \
            [dict get $spec role] [dict get $spec devs] [dict get $spec model] [q $r gmid] [expr {[q $r L]*1e6}] \
            [q $r wum] [q $r nf] [expr {[q $r id]*1e6}] [q $r density] [q $r Vgs] [expr {[q $r gm]*1e6}] \
            [q $r gm_gds] [expr {[q $r fT]/1e6}]]
    }
    append md "\nHand analysis (table values at the table's Vds; the benches hold the real figures):\n\n"
    append md [format "- DC gain gm1 * (gm5 ro5 (ro1||ro3) || gm7 ro7 ro9) = %.1f dB (down %.0f MOhm, up %.0f MOhm)\n" [expr {20*log10($a0)}] [expr {$rdn/1e6}] [expr {$rup/1e6}]]
    append md [format "- unity-gain frequency gm1 / (2 pi Cout) = %.1f MHz (Cout %.2f pF)\n" [expr {$ugf/1e6}] [expr {$cout*1e12}]]
    append md [format "- folding pole gm5 / (2 pi Cfold) = %.0f MHz (Cfold %.0f fF); phase margin about %.0f deg\n" [expr {$pf/1e6}] [expr {$cf*1e15}] $pm]
    append md [format "- slew rate Itail / Cout = %.0f V/us\n" [expr {$sr/1e6}]]
    append md [format "- cascodes at the kit minimum L (planted fault): gain about %.1f dB\n" [expr {20*log10($a0f)}]]
    append md [format "- input offset from mismatch, sigma: %.1f mV (Pelgrom, the kit's coefficients)\n" [expr {$vos_sigma*1e3}]]
    append md [format "- bench bias: vicm %.2f V, vmn %.2f V, vmp %.2f V\n" $vicm $vmn $vmp]
    append md "\nAt the extreme corners, before any simulation: each device's gm/ID from the tables at\
    that corner and temperature (same W, L and current), and its Vds margin over Vdsat (Vds\
    from the bias plan; the input pair's source at vicm + Vgs with the body effect linearized\
    by the tables' gmb/gm; Vdsat estimated as 2/(gm/ID); `low` below\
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
