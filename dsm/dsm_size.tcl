#!/usr/bin/env tclsh
# Sizes the modulator's switches from the device tables and settles its common modes.
# Writes the committed sources every later script reads:
#   dsm/dsm_switches.csv  one row a switch role: kind (n, p, tg), W and L of each device,
#                         the phase, the capacitor it serves and the figures it was sized for
#   dsm/dsm_sizes.csv     the modulator's other choices (vicm, decoupling, ...), name value
#   dsm/dsm_sizing.md     the analysis: on-resistance over each switch's signal range at
#                         every table corner, charge injection, the common modes
#   tclsh dsm/dsm_size.tcl ?-out DIR?
#
# On-resistance from the tables. The tables hold saturated devices at one Vds with the
# source on the bulk; a switch is a device in deep triode at Vds = 0, whose conductance is
# k' (W/L) (Vgs - Vth). In strong inversion a saturated device's gm is the same
# k' (W/L) (Vgs - Vth), lowered further by velocity saturation, so the table's gm/W at the
# same overdrive is a conservative conductance per width. The body effect moves Vth with
# the source's distance from the bulk, Vth(Vsb) = Vth0 + gamma (sqrt(2 phiF + Vsb) -
# sqrt(2 phiF)), gamma from the tables' gmb/gm = gamma / (2 sqrt(2 phiF)) at Vsb = 0,
# 2 phiF taken as 0.8 V. The switch bench (dsm/dsm_tb_ron.sch) measures the same curves.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [ilma::root loop loop_files.tcl]
source [ilma::root ota ota_files.tcl]

namespace eval dsmsize {
    variable phi2 0.8
    # sampling: each capacitor settles to e^-ntau within its phase
    variable ntau 12
    # a switch in series with an integrating capacitor adds its R C to the OTA's settling:
    # at most this fraction of the sampling budget's time constant
    variable series_frac 0.25
    # the input switch's tracking lag: its change over the input range, times the band
    # edge's angular frequency, at most this (-90 dBc: 10 dB under the THD row)
    variable track_db -90
    # the devices' width grid and smallest width (the models hold from 0.30 um)
    variable wgrid 0.05
    variable wmin 0.30
    # a single device wider than this gives way to a transmission gate (its charge and
    # overlap capacitance grow with the width, a gate's do not)
    variable wtry 4.0
    # a single device must keep this much overdrive over its whole range at every corner:
    # nearer its threshold the tables' linearized body effect no longer bounds its
    # resistance (the switch bench found an NMOS at 0.1 V of overdrive 1.7 times above
    # the estimate)
    variable vov_min 0.25
}

# The table points of one device at L (m), sorted by density, with Vov = Vgs - Vth.
proc dsmsize::points {dev L corner temp} {
    set key [ilma::table::load $dev $corner $temp]
    set ls [dict get [ilma::table::tab $key] lengths]
    set l {}
    foreach x $ls { if {abs($x - $L) <= 1e-6 * $x} { set l $x } }
    if {$l eq ""} { error "$dev: no table length $L (the tables have [join $ls {, }])" }
    set out {}
    foreach p [dict get [ilma::table::tab $key] pts $l] {
        if {[dict get $p region] eq "unreach"} continue
        lappend out [dict merge $p [dict create Vov [expr {[dict get $p Vgs] - [dict get $p Vth]}]]]
    }
    return $out
}

# gamma of the body effect from the tables' gmb/gm in strong inversion (the densest point
# below 1 V of overdrive), and Vth0 of the same point
proc dsmsize::body {pts} {
    variable phi2
    set best {}
    foreach p $pts { if {[dict get $p Vov] < 1.0} { set best $p } }
    if {$best eq ""} { set best [lindex $pts 0] }
    list [expr {2.0 * sqrt($phi2) * [dict get $best gmb_gm]}] [dict get $best Vth]
}

# Conductance per width (S/m) at overdrive vov, interpolated in the table's Vov; above the
# table's last point it grows linearly with vov (the square law's triode conductance).
proc dsmsize::g_W {pts vov} {
    set prev {}
    foreach p $pts {
        set v [dict get $p Vov]
        if {$vov <= $v} {
            if {$prev eq ""} { return [expr {[dict get $p gm_W] * exp(($vov - $v) / 0.05)}] }
            set v0 [dict get $prev Vov]
            set t [expr {($vov - $v0) / ($v - $v0)}]
            return [expr {exp((1 - $t) * log([dict get $prev gm_W]) + $t * log([dict get $p gm_W]))}]
        }
        set prev $p
    }
    expr {[dict get $prev gm_W] * $vov / [dict get $prev Vov]}
}

# Conductance per width of one device kind (n: gate at vdd, bulk at vss; p: gate at vss,
# bulk at vdd) passing vnode, at a corner and temperature.
proc dsmsize::gdev_W {kind vnode vdd corner temp} {
    lassign [vov $kind $vnode $vdd $corner $temp] v pts
    g_W $pts $v
}

# The overdrive of one device kind passing vnode (and its table's points).
proc dsmsize::vov {kind vnode vdd corner temp} {
    variable phi2
    set dev [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set L [expr {[ilma::lmin $dev] * 1e-6}]
    set pts [points $dev $L $corner $temp]
    lassign [body $pts] gamma vth0
    if {$kind eq "n"} { set vgs [expr {$vdd - $vnode}]; set vsb $vnode } else { set vgs $vnode; set vsb [expr {$vdd - $vnode}] }
    set vth [expr {$vth0 + $gamma * (sqrt($phi2 + $vsb) - sqrt($phi2))}]
    list [expr {$vgs - $vth}] $pts
}

# On-resistance of a switch role over its range: list of {v R} at n points.
proc dsmsize::ron_curve {sw vlo vhi vdd corner temp {n 23}} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$n == 1 ? $vlo : $vlo + ($vhi - $vlo) * $i / ($n - 1.0)}]
        set g 0.0
        if {[dict get $sw wn] > 0} { set g [expr {$g + [gdev_W n $v $vdd $corner $temp] * [dict get $sw wn] * 1e-6}] }
        if {[dict get $sw wp] > 0} { set g [expr {$g + [gdev_W p $v $vdd $corner $temp] * [dict get $sw wp] * 1e-6}] }
        lappend out [list $v [expr {1.0 / $g}]]
    }
    return $out
}

proc dsmsize::rmax {curve} { tcl::mathfunc::max {*}[lmap p $curve {lindex $p 1}] }
proc dsmsize::rmin {curve} { tcl::mathfunc::min {*}[lmap p $curve {lindex $p 1}] }
# A switch's resistance over the corners, curves {corner curve ...}: {R corner dtau}, R
# the greatest resistance of any curve over its range and corner that curve's, dtau the
# greatest change of R C over one curve's range (the tracking lag's).
proc dsmsize::worst_of {curves C} {
    set worst 0.0; set worst_c {}; set dtau 0.0
    foreach {ct cv} $curves {
        set r [rmax $cv]
        if {$r > $worst} { set worst $r; set worst_c $ct }
        set dtau [expr {max($dtau, ($r - [rmin $cv]) * $C)}]
    }
    list $worst $worst_c $dtau
}
# The least of the tail's margins over the corners, items {corner margin}: {corner margin}.
proc dsmsize::least_margin {l} { lindex [lsort -real -index 1 $l] 0 }
# A switch's row's resistance columns (dsm_switches.csv, dsm_sizing.md): R tt the
# greatest of the typical curve cvt over the range, the worst corner's R and corner as
# fit found them, the limit, the lag's change. Held on unequal curves in both orders by
# tests/test_extremes.tcl.
proc dsmsize::r_columns {cvt worst worst_c rlim dtau lag} {
    list r_tt [format %.4g [rmax $cvt]] r_worst [format %.4g $worst] \
        worst "[lindex $worst_c 0]@[lindex $worst_c 1]C" r_limit [format %.4g $rlim] \
        lag_db [expr {$dtau > 0 ? [format %.1f [expr {20.0 * log10($lag)}]] : "-"}]
}
# The tail's margins (tails: level -> {corner margin ...}) as dsm_sizes.csv and
# dsm_sizing.md give them, each level's least over the corners: {rows md}, rows the
# CSV's tail_margin and tail_margin_vcm, md the note's table and its sentence (vov_vicm:
# the NMOS switches' overdrive at vicm). Held on unequal margins in both orders by
# tests/test_extremes.tcl.
proc dsmsize::tail_report {tails vicm vcm vov_vicm} {
    lassign [least_margin [dict get $tails $vicm]] tail_c tail_m
    lassign [least_margin [dict get $tails $vcm]] tail_cv tail_mv
    set rows [list \
        [dict create name tail_margin value [format %.3f $tail_m] unit V why "OTA tail's Vsd over its Vdsat with the summing nodes at vicm, the worst table corner ($tail_c)"] \
        [dict create name tail_margin_vcm value [format %.3f $tail_mv] unit V why "the same with the summing nodes at vcm, the behavioural view's first reset level ($tail_cv)"]]
    set md "**The OTA's tail.** Its Vsd over Vdsat at every table corner, with the summing nodes at vicm\nand at vcm (input pair's source at the level plus its Vsg, body effect from the tables):\n\n| corner | margin at vicm = $vicm V (mV) | margin at vcm = $vcm V (mV) |\n|---|---|---|\n"
    foreach a [dict get $tails $vicm] b [dict get $tails $vcm] {
        append md [format "| %s | %.0f | %.0f |\n" [lindex $a 0] [expr {1e3 * [lindex $a 1]}] [expr {1e3 * [lindex $b 1]}]]
    }
    append md [format "\nAt vicm the tail keeps at least %.0f mV over saturation (%s); at vcm only %.0f mV (%s).\nThe NMOS switches at vicm keep %.2f V of overdrive at ss, 85 C.\n\n" [expr {1e3 * $tail_m}] $tail_c [expr {1e3 * $tail_mv}] $tail_cv $vov_vicm]
    list $rows $md
}
proc dsmsize::wround {w} {
    variable wgrid; variable wmin
    expr {max($wmin, ceil($w / $wgrid - 1e-9) * $wgrid)}
}

# The narrowest switch of one kind (n, p, tg) that meets the role's limits at every
# corner: its resistance over the range at most rlim, and for the input switch (track)
# its tracking lag's change over the range, times 2 pi fb, at most track_db. A
# transmission gate's PMOS is sized with the ratio of the two devices' conductance per
# width at mid-range, typical. Returns {sizes W worst_R worst_corner dtau lag}, sizes ""
# when no width up to 50 um will do.
proc dsmsize::fit {kind vlo vhi vdd C rlim duty fb corners} {
    variable wmin; variable wgrid; variable track_db
    set pi [expr {acos(-1)}]
    variable vov_min
    if {$kind in {n p}} {
        foreach ct $corners {
            foreach v [list $vlo $vhi] {
                if {[lindex [vov $kind $v $vdd {*}$ct] 0] < $vov_min} { return [list "" 50 inf $ct 0 0] }
            }
        }
    }
    set ratio 1.0
    if {$kind eq "tg"} {
        set vm [expr {($vlo + $vhi) / 2.0}]
        set ratio [expr {[gdev_W n $vm $vdd mos_tt 27] / [gdev_W p $vm $vdd mos_tt 27]}]
    }
    # resistance and lag fall as 1/W: the first width tried after the narrowest is the one
    # they scale to, then the grid upward
    set w $wmin
    set first 1
    while {$w <= 50} {
        set sw [dict create wn [expr {$kind eq "p" ? 0 : $w}] wp [expr {$kind eq "n" ? 0 : ($kind eq "p" ? $w : [wround [expr {$w * $ratio}]])}]]
        set curves {}
        foreach ct $corners {
            lassign $ct c t
            lappend curves $ct [ron_curve $sw $vlo $vhi $vdd $c $t [expr {$vlo == $vhi ? 1 : 23}]]
        }
        lassign [worst_of $curves $C] worst worst_c dtau
        set lag [expr {2.0 * $pi * $fb * $dtau}]
        set ok [expr {$worst <= $rlim}]
        if {$duty eq "track"} { set ok [expr {$ok && 20.0 * log10(max($lag, 1e-30)) <= $track_db}] }
        if {$ok} { return [list $sw $w $worst $worst_c $dtau $lag] }
        if {$first} {
            set k [expr {$worst / $rlim}]
            if {$duty eq "track"} { set k [expr {max($k, $lag / pow(10, $track_db / 20.0))}] }
            set w [expr {max($w + $wgrid, [wround [expr {$w * $k}]])}]
            set first 0
        } else {
            set w [expr {$w + $wgrid}]
        }
    }
    return [list "" 50 inf {} 0 0]
}

# The table corners (MOS section and temperature) the switches are sized over: every one.
proc dsmsize::corners {} {
    set out {}
    foreach c [ilma::table::corners] { foreach t [ilma::table::temps] { lappend out [list $c $t] } }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
ilma::main dsm_size.tcl {
    set outdir [ilma::root dsm]
    if {[llength $argv] && ([lindex $argv 0] ne "-out" || [llength $argv] != 2)} {
        error "usage: tclsh dsm/dsm_size.tcl ?-out DIR? (got: $argv)"
    }
    if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]] }
    set S [loop::sizes]
    set lf loop_sizes.csv
    foreach k {vdd vcm vicm vref cs1 ci1 cs2 cd2 ci2 ca cb cc t_period t_nov t_early fb amp_msa gain_swing x2_max} {
        set $k [loop::get $S $k $lf]
    }
    set pi [expr {acos(-1)}]

    # --- the signal range each switch passes (one side, V) -----------------------------
    # input: the largest amplitude the loop takes (amp_msa), around vcm; OTA1's output:
    # +- gain_swing/2 around vcm (x1's maximum + 25 %); OTA2's: x2's maximum + 25 %
    set ain [expr {$vref / 2.0 * pow(10, $amp_msa / 20.0)}]
    set r_in [list [expr {$vcm - $ain}] [expr {$vcm + $ain}]]
    set r_o [list [expr {$vcm - $gain_swing / 2.0}] [expr {$vcm + $gain_swing / 2.0}]]
    set r_o2 [list [expr {$vcm - 1.25 * $x2_max / 2.0}] [expr {$vcm + 1.25 * $x2_max / 2.0}]]
    set r_vicm [list $vicm $vicm]
    set r_vcm [list $vcm $vcm]
    set r_hi [list $vdd $vdd]
    set r_lo [list 0.0 0.0]

    # time a phase leaves a capacitor to settle: half a period less the non-overlap and
    # the early phase
    set t_avail [expr {$t_period / 2.0 - $t_nov - $t_early}]
    variable dsmsize::ntau
    set tau_s [expr {$t_avail / $dsmsize::ntau}]
    set tau_i [expr {$tau_s * $dsmsize::series_frac}]

    # --- the roles -------------------------------------------------------------------
    # role kind phase range cap share duty why
    #  kind: n, p (active-low gate: the phase's complement), tg (phase and complement);
    #  sw: a signal switch, whose kind the sizing chooses (below): one NMOS, else one PMOS,
    #  else a transmission gate, the first that settles over its range at every corner
    #  duty: sample (the pair of switches that charges cap from a source: each gets half
    #  of tau_s), series (in series with an integrating capacitor: tau_i), track (the
    #  input switch: tau_s and the tracking-lag bound)
    set roles {
        in  sw  phi1   in   cs1      track  "input to Cs1's bottom plate in phi1 (bottom-plate sampling: opens after t1)"
        t1  n   phi1e  vicm cs1      sample "Cs1's top plate (and Cb's) to vicm in phi1e: opens first, so its charge injection is signal-independent"
        dh  p   phi2d  hi   cs1      series "Cs1's bottom plate to vrefp in phi2 when the bit asks for it (VDD: one PMOS)"
        dl  n   phi2d  lo   cs1      series "Cs1's bottom plate to vrefn in phi2 (VSS: one NMOS)"
        u1  n   phi2e  vicm cs1      series "Cs1's top plate (and Cb's) to the summing node in phi2e"
        ta  sw  phi1   o2   ca       sample "the resonator: -x2 (the other side's OTA2 output) onto Ca in phi1"
        tm  n   phi1e  vcm  ca       sample "the T network's middle node to vcm in phi1e"
        va  n   phi2   vcm  ca       series "Ca's input plate to vcm in phi2: Ca's charge moves through Cb"
        s2  sw  phi1   o    cs2      sample "x1 (OTA1 output) onto Cs2 in phi1"
        t2  n   phi1e  vicm cs2      sample "Cs2's and Cd2's top plates to vicm in phi1e"
        v2  n   phi2   vcm  cs2      series "Cs2's input plate to vcm in phi2"
        u2  n   phi2e  vicm cs2      series "Cs2's and Cd2's top plates to OTA2's summing node in phi2e"
        d2v n   phi1   vcm  cd2      sample "Cd2's bottom plate to vcm in phi1"
        d2h p   phi2d  hi   cd2      series "Cd2's bottom plate to vrefp in phi2"
        d2l n   phi2d  lo   cd2      series "Cd2's bottom plate to vrefn in phi2"
    }
    set ranges [dict create in $r_in o $r_o o2 $r_o2 vicm $r_vicm vcm $r_vcm hi $r_hi lo $r_lo]
    set caps [dict create cs1 $cs1 cs2 $cs2 cd2 $cd2 ca $ca]

    set rows {}
    set md ""
    set corners [dsmsize::corners]
    foreach {role kind phase rng cap duty why} $roles {
        lassign [dict get $ranges $rng] vlo vhi
        set C [dict get $caps $cap]
        # the resistance a switch may have: sampling pairs split tau_s, series switches
        # tau_i; the input switch also bounds its lag's change over the range
        set rlim [expr {$duty eq "series" ? $tau_i / $C : $tau_s / (2.0 * $C)}]
        # a signal switch: the fewest devices that settle, each tried up to wtry um
        set kinds [expr {$kind eq "sw" ? {n p tg} : [list $kind]}]
        foreach kind $kinds {
            set fit [dsmsize::fit $kind $vlo $vhi $vdd $C $rlim $duty $fb $corners]
            if {[lindex $fit 0] ne "" && ([lindex $fit 1] <= $dsmsize::wtry || $kind eq [lindex $kinds end])} break
            if {[lindex $fit 0] eq "" && $kind eq [lindex $kinds end]} break
        }
        lassign $fit sw w worst worst_c dtau lag
        if {$sw eq ""} { error "switch $role: no width up to 50 um meets its limits" }
        # charge in the channel of each device at tt (Cgg per width times overdrive at
        # mid-range), half of it to each side when the switch opens
        set vm [expr {($vlo + $vhi) / 2.0}]
        set q 0.0
        foreach k {n p} wk [list [dict get $sw wn] [dict get $sw wp]] {
            if {$wk <= 0} continue
            set dev [expr {$k eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            set pts [dsmsize::points $dev [expr {[ilma::lmin $dev] * 1e-6}] mos_tt 27]
            lassign [dsmsize::body $pts] gamma vth0
            set vsb [expr {$k eq "n" ? $vm : $vdd - $vm}]
            set vgs [expr {$k eq "n" ? $vdd - $vm : $vm}]
            set vov [expr {$vgs - $vth0 - $gamma * (sqrt($dsmsize::phi2 + $vsb) - sqrt($dsmsize::phi2))}]
            set cgw [dict get [lindex $pts end] Cgg_W]
            set q [expr {$q + ($k eq "n" ? 1 : -1) * $cgw * $wk * 1e-6 * max($vov, 0)}]
        }
        set cvt [dsmsize::ron_curve $sw $vlo $vhi $vdd mos_tt 27 [expr {$vlo == $vhi ? 1 : 23}]]
        lappend rows [dict create role $role kind $kind phase $phase \
            wn [format %.2f [dict get $sw wn]] ln [expr {[dict get $sw wn] > 0 ? [ilma::lmin sg13_hv_nmos] : 0}] \
            wp [format %.2f [dict get $sw wp]] lp [expr {[dict get $sw wp] > 0 ? [ilma::lmin sg13_hv_pmos] : 0}] \
            vlo [format %.3f $vlo] vhi [format %.3f $vhi] cap $cap duty $duty \
            {*}[dsmsize::r_columns $cvt $worst $worst_c $rlim $dtau $lag] \
            qinj [format %.3g [expr {$q / 2.0}]] dv_inj [format %.3g [expr {$q / 2.0 / $C}]] why $why]
    }
    set hdr {role kind phase wn ln wp lp vlo vhi cap duty r_tt r_worst worst r_limit lag_db qinj dv_inj why}
    file mkdir $outdir
    ilma::csv_write [file join $outdir dsm_switches.csv] $hdr $rows

    # --- the common modes --------------------------------------------------------------
    # The OTA's tail against the summing nodes' level, at every table corner: the input
    # pair (M1) at its current, its source vicm + Vsg with the body effect linearized by
    # the tables' gmb/gm (as ota_size.tcl does), the tail (M0) keeping Vsd - Vdsat, Vdsat
    # taken as 2/(gm/ID) and at least 4.5 kT/q.
    set ota [ota::sizes]
    foreach r $ota {
        if {[dict get $r cell] eq "ota_core" && [dict get $r dev] in {M0 M1}} { set dv([dict get $r dev]) $r }
    }
    set OP [dict create]
    foreach r [ota::params] { dict set OP [dict get $r name] [dict get $r value] }
    set i1 [dict get $OP i1]
    set tails {}
    foreach ct $corners {
        lassign $ct c t
        set kT [expr {1.380649e-23 * ($t + 273.15) / 1.602176634e-19}]
        set p1 [ilma::table::at_density sg13_hv_pmos [expr {[dict get $dv(M1) l] * 1e-6}] [expr {$i1 / ([dict get $dv(M1) w] * 1e-6)}] -corner $c -temp $t]
        set p0 [ilma::table::at_density sg13_hv_pmos [expr {[dict get $dv(M0) l] * 1e-6}] [expr {2.0 * $i1 / ([dict get $dv(M0) w] * 1e-6)}] -corner $c -temp $t]
        set k [dict get $p1 gmb_gm]
        set vdsat [ota::vdsat_est [dict get $p0 gmid] $kT]
        foreach v [list $vicm $vcm] {
            set vs [expr {($v + [dict get $p1 Vgs] + $k * $vdd) / (1.0 + $k)}]
            dict lappend tails $v [list "$c@${t}C" [expr {$vdd - $vs - $vdsat}]]
        }
    }
    # the NMOS switches' gate drive at vicm, the worst corner
    set pts [dsmsize::points sg13_hv_nmos [expr {[ilma::lmin sg13_hv_nmos] * 1e-6}] mos_ss 85]
    lassign [dsmsize::body $pts] gamma vth0
    set vov_vicm [expr {$vdd - $vicm - $vth0 - $gamma * (sqrt($dsmsize::phi2 + $vicm) - sqrt($dsmsize::phi2))}]

    # The summing nodes sit at vicm: the top plates are reset there in phi1e and every
    # bottom plate swings around vcm in both phases (input and references alike), so no
    # common-mode charge reaches them. vicm is the OTA's own design point: the tail keeps
    # its saturation up to the OTA sizing's vicm_max at tt (ota_params.csv); the tables give
    # the margin at each corner below.
    lassign [dsmsize::tail_report $tails $vicm $vcm $vov_vicm] tail_rows tail_md
    set srows [list {*}$tail_rows \
        [dict create name t_avail value [format %.4g $t_avail] unit s why "time a capacitor has to settle in its phase: T/2 - t_nov - t_early"] \
        [dict create name tau_sample value [format %.4g $tau_s] unit s why "sampling time constant allowed: t_avail/$dsmsize::ntau (e^-$dsmsize::ntau left)"] \
        [dict create name tau_series value [format %.4g $tau_i] unit s why "a series switch's R C allowed: $dsmsize::series_frac of tau_sample"] \
        [dict create name ref_r value 1 unit Ohm why "the references' series resistance in the bench: bond wire, package and board (the records' supply model)"] \
        [dict create name ref_l value 5e-9 unit H why "the references' series inductance in the bench: a bond wire and a package lead"] \
        [dict create name cmp_tie value 1e-4 unit V why "the comparator stand-in's tie: x2 down to this far below zero decides +1 (the operating point leaves x2 microvolts off the exact zero the behavioural view's 1 uV tie decides)"] \
        [dict create name clk_tr value 1e-9 unit s why "edge time of the clock generator's stand-in (clk_ideal): within t_early, so the phases keep their order"] \
        [dict create name n_cu_dec value 200 unit "" why "on-chip decoupling between vrefp and vrefn in units of cu (4.9 pF): the DAC's charge a cycle, Cs1 vref, lowers the reference by under 4 %, recovered long before the phase ends"] \
    ]
    ilma::csv_write [file join $outdir dsm_sizes.csv] {name value unit why} $srows

    # --- the note ----------------------------------------------------------------------
    set md "# The modulator's switches and common modes\n\nWritten by `dsm/dsm_size.tcl` from the device tables, `loop/loop_sizes.csv` and\n`ota/ota_params.csv`; the sizes are in `dsm/dsm_switches.csv`, the other choices in\n`dsm/dsm_sizes.csv`.\n\n"
    append md "A signal switch is one NMOS, else one PMOS, else a transmission gate: the first that settles at every corner with at most $dsmsize::wtry um and keeps $dsmsize::vov_min V of overdrive over its whole range (nearer its threshold the tables' body effect no longer bounds the resistance). Each capacitor has [format %.0f [expr {$t_avail * 1e9}]] ns of its phase (T/2 less t_nov and t_early). A pair of\nswitches that charges a capacitor from a source gets half of tau_sample =\n[format %.1f [expr {$tau_s * 1e9}]] ns each (e^-$dsmsize::ntau left at the phase end); a switch in series with an\nintegrating capacitor [format %.1f [expr {$tau_i * 1e9}]] ns, so that the OTA keeps its settling time; the\ninput switch also bounds the change of its tracking lag over the input range, times the\nband edge's 2 pi fb, to $dsmsize::track_db dBc. Every device at the kit's minimum length; widths on\na $dsmsize::wgrid um grid from $dsmsize::wmin um. Resistances are the worst over the range and over all\n[llength $corners] table corners (5 MOS sections x -40, 27, 85 C).\n\n"
    append md "| switch | kind | phase | W n / p (um) | range (V) | C | R tt (kOhm) | R worst (kOhm) | at | limit (kOhm) | lag change (dBc) | injected (fC) | on C (mV) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        append md [format "| %s | %s | %s | %s / %s | %s..%s | %s | %.2f | %.2f | %s | %.1f | %s | %.2f | %.2f |\n" \
            [dict get $r role] [dict get $r kind] [dict get $r phase] [dict get $r wn] [dict get $r wp] \
            [dict get $r vlo] [dict get $r vhi] [dict get $r cap] [expr {[dict get $r r_tt] / 1e3}] \
            [expr {[dict get $r r_worst] / 1e3}] [dict get $r worst] [expr {[dict get $r r_limit] / 1e3}] \
            [dict get $r lag_db] [expr {[dict get $r qinj] * 1e15}] [expr {[dict get $r dv_inj] * 1e3}]]
    }
    append md "\nThe injected charge is half of each device's channel charge at tt (the tables' Cgg per\nwidth times the overdrive at mid-range; n and p of a gate cancel in part). Bottom-plate\nsampling keeps it out of the signal: t1 opens first, at the constant vicm, so its charge\nis the same every cycle on both sides (an offset of the common mode, not of the signal);\nthe input switch opens after it, when Cs1's top plate already floats, so its charge has\nnowhere to go but back into the source.\n\n"
    append md $tail_md
    append md "**Common modes.** The summing nodes sit at vicm = $vicm V: each top plate is reset there\nin phi1e and every bottom plate swings around vcm in both phases (the input around vcm,\nthe references VDD and VSS around VDD/2 = vcm), so no common-mode charge reaches the\nsumming nodes. $vicm V is the OTA's design point, where its benches measured it; the\nOTA sizing keeps the tail saturated up to [regexp -inline {[0-9.]+ V} [lindex [lmap r [ota::params] {expr {[dict get $r name] eq "vicm" ? [dict get $r why] : ""}}] 0]] at tt. At vcm = $vcm V (where the\nbehavioural view first reset its top plates) the tail would keep only a few hundred mV\nover its saturation. The NMOS switches at vicm keep [format %.2f [expr {$vdd - $vicm}]] V of gate drive.\n"
    ilma::write [file join $outdir dsm_sizing.md] $md
    puts "wrote dsm_switches.csv, dsm_sizes.csv, dsm_sizing.md in $outdir"
}
}
