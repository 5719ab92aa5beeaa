# OTA core: one source of sizes for every view, the figures against their independent
# checks at each corner and view, Monte Carlo, the schematic-side planted fault, and
# the agreement gates' own boundaries. Reads the products of `make flow`; a missing
# product is a failure, never a skip.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_checks.tcl]
source [file join $here .. ota ota_files.tcl]
ilma::spec::load
# the corners of the form that make ran (make test: short)
set corners [ilma::spec::corners [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]]

proc res {name} {
    set f [ilma::root build ota res $name.txt]
    if {![file exists $f]} { error "missing $f (make ota-sim / ota-pexsim)" }
    return [ilma::results $f]
}
proc param {k} {
    foreach r [ota::params] { if {[dict get $r name] eq $k} { return [dict get $r value] } }
    error "no $k in ota_params.csv"
}
proc same_file {a b} {
    if {[ilma::slurp $a] ne [ilma::slurp $b]} { error "$a differs from a fresh $b" }
}

# --- the gates' own boundaries --------------------------------------------------------
ilma::test "agreement gate: just inside passes, just past fails, both sides, abs and rel" {
    ilma::expect {[ilma::agree 70.0 70.5 0.5]} "exactly at the limit passes"
    ilma::expect {[ilma::agree 70.0 70.49 0.5]} "inside, above"
    ilma::expect {[ilma::agree 70.0 69.51 0.5]} "inside, below"
    ilma::expect {![ilma::agree 70.0 70.51 0.5]} "past, above"
    ilma::expect {![ilma::agree 70.0 69.49 0.5]} "past, below"
    ilma::expect {[ilma::agree 100.0 100.99 0.01 rel]} "rel inside, above"
    ilma::expect {![ilma::agree 100.0 101.03 0.01 rel]} "rel past, above"
    ilma::expect {[ilma::agree 100.0 99.01 0.01 rel]} "rel inside, below"
    ilma::expect {![ilma::agree 100.0 98.9 0.01 rel]} "rel past, below"
    ilma::expect {![ilma::agree NaN 1.0 0.5]} "NaN fails"
    ilma::expect {![ilma::agree {} 1.0 0.5]} "empty fails"
    # the slips the checks exist for: a factor of 2, a swapped sense, min for max
    ilma::expect {![ilma::agree 70.0 [expr {70.0 - 6.02}] 0.5]} "factor of 2 in gain"
    ilma::expect {![ilma::agree 85.0 [expr {180 - 85.0 - 5}] 3]} "phase margin taken from the wrong side"
    ilma::expect {![ilma::agree 40e-6 80e-6 0.01 rel]} "factor of 2 in current"
}

# The probes on loops whose return ratio is known in closed form: the largest relative
# error of the probe's T against texact (an ngspice expression in s) over 1 Hz..1 GHz.
proc probe_error {name circuit probe texact} {
    set d [ilma::rundir $name]
    ilma::write $d/lg.cir "* ideal loop\n$circuit.control\nop\n$probe
let s = j(2*pi*frequency)
let texact = $texact
let err = mag(t/texact-1)
let emax = vecmax(err)
echo \"emax \$&emax\" > res.txt
.endc
.end
"
    ilma::spice $d lg.cir
    dict get [ilma::results $d/res.txt] emax
}
# Differential: transconductors 2 gm differential into R || C, the input side loaded by
# Cx, unity feedback. The current run matters here (Cx loads the x side), so a wrong Ti
# sign shows.
ilma::test "loop-gain probe: an ideal differential loop gives its analytic return ratio" {
    set e [probe_error test_probe "Gp 0 outp inp inn 1e-4
Gn 0 outn inn inp 1e-4
Rp outp 0 1e7
Rn outn 0 1e7
Cp outp 0 1p
Cn outn 0 1p
Cxp inp 0 0.3p
Cxn inn 0 0.3p
Vpp inn outp dc 0
Ipp 0 inn dc 0
Vpn inp outn dc 0
Ipn 0 inp dc 0
" [ilma::loopgain_ctl {Vpp Vpn} {Ipp Ipn} {inn inp} {outp outn} {dec 10 1 1G}] {2e-4/(1e-7 + s*1.3e-12)}]
    ilma::expect {$e < 1e-6} "largest relative error of T: $e"
}
# Single-ended (the CMFB loop's): a transconductor into R || C whose output drives the
# input through the probe, the input loaded by Cx; the series source drawn both ways.
foreach {orient vline sign} {x "Vp x y dc 0" 1 y "Vp y x dc 0" -1} {
    ilma::test "loop-gain probe, single-ended, source + at $orient: an ideal loop gives its analytic return ratio" {
        set e [probe_error test_probe1_$orient "G1 0 y x 0 -1e-4
R1 y 0 1e7
C1 y 0 1p
Cx x 0 0.3p
$vline
Ip 0 x dc 0
" [ilma::loopgain_ctl1 Vp Ip x y {dec 10 1 1G} $sign] {1e-4/(1e-7 + s*1.3e-12)}]
        ilma::expect {$e < 1e-6} "largest relative error of T: $e"
    }
}

# --- one source of sizes --------------------------------------------------------------
ilma::test "ota sizes: the committed sizes, params and report are ota_size.tcl's output" {
    ilma::kit
    set d [ilma::rundir test_ota_size]
    exec tclsh [ilma::root ota ota_size.tcl] -out $d
    foreach f {ota_sizes.csv ota_params.csv ota_hand.csv ota_sizing.md} { same_file [ilma::root ota $f] $d/$f }
}
# (the drawings against their generators: tests/test_sch.tcl)

# device lines of a SPICE netlist: name -> {nets model w l ng}, W and L in um; MOS
# (M cards of the LVS netlist, or X cards) and MIM capacitors (nets c0 c1, ng 1)
proc um {v} { expr {[string map {u e-6 n e-9} $v] * ([string match *e-* $v] || [string match *u $v] || [string match *n $v] ? 1e6 : 1)} }
proc devices {file} {
    set out [dict create]
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp -nocase {^[MX](M?[A-Z]*\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> n d g s b model rest]} {
            set nets [list $d $g $s $b]
        } elseif {[regexp -nocase {^[CX](C[A-Z]*\d+)\s+(\S+)\s+(\S+)\s+(cap_cmim)\s+(.*)$} $line -> n d s model rest]} {
            set nets [list $d - $s -]
        } else continue
        set p [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set p [string tolower $k] $v }
        set n [string toupper [regsub -nocase {^M(M[A-Z]*\d+)$} $n {\1}]]
        dict set out $n [list $nets $model [um [dict get $p w]] [um [dict get $p l]] \
            [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]]
    }
    return $out
}
proc sizes {} {
    set out [dict create]
    foreach r [ota::sizes] {
        dict set out [dict get $r dev] [list [list [dict get $r d] [dict get $r g] [dict get $r s] [dict get $r b]] \
            [dict get $r model] [dict get $r w] [dict get $r l] [dict get $r nf]]
    }
    return $out
}
proc same_devices {what got} {
    set want [sizes]
    ilma::expect {[lsort [dict keys $got]] eq [lsort [dict keys $want]]} "$what devices [lsort [dict keys $got]]"
    dict for {n w} $want {
        lassign $w nets model W L nf
        lassign [dict get $got $n] gnets gmodel gW gL gnf
        ilma::expect {$gnets eq $nets && $gmodel eq $model} "$what $n: $gnets $gmodel, sizes say $nets $model"
        ilma::expect {abs($gW - $W) < 1e-6 && abs($gL - $L) < 1e-6 && $gnf == $nf} "$what $n: W $gW L $gL nf $gnf, sizes say $W $L $nf"
    }
}
ilma::test "ota sizes: the xschem LVS netlist holds every device of ota_sizes.csv" {
    set f [ilma::root build ota ota_lvs.spice]
    ilma::expect {[file exists $f]} "missing $f (make ota-sch)"
    same_devices "LVS netlist" [devices $f]
}

# The layout's devices as Magic extracts them: one line per finger, nets with Magic's
# ".tN" suffixes and, inside a cell, its instance's prefix (ota_core_0.f1). Dummies
# (every terminal on one net) drop out; the fingers of a device are summed by their
# terminals, which the schematic's devices all differ in; capacitors by their plates.
proc pexnet {n} { regsub {^[A-Za-z_]+_\d+\.} [regsub {\.t\d+$} $n {}] {} }
ilma::test "ota sizes: the layout (Magic extraction) holds every device of ota_sizes.csv" {
    set f [ilma::root build ota ota_pex.spice]
    ilma::expect {[file exists $f]} "missing $f (make ota-pex)"
    set got [dict create]
    foreach line [split [ilma::slurp $f] \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> d g s b model rest]} {
            lassign [lmap n [list $d $g $s $b] {pexnet $n}] d g s b
            if {$d eq $g && $g eq $s} continue
            set key [list $model $g [lsort [list $d $s]] $b]
        } elseif {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> d s rest]} {
            set model cap_cmim
            set key [list $model - [list [pexnet $d] [pexnet $s]] -]
        } else continue
        regexp {\mw=([0-9.]+)u} $rest -> w
        regexp {\ml=([0-9.]+)u} $rest -> l
        lappend key [format %.3f $l]
        dict update got $key e {
            if {![info exists e]} { set e {0 0} }
            set e [list [expr {[lindex $e 0] + $w}] [expr {[lindex $e 1] + 1}]]
        }
    }
    set n 0
    foreach r [ota::sizes] {
        dict with r {
            if {$model eq "cap_cmim"} {
                set key [list $model - [list $d $s] - [format %.3f $l]]
            } else {
                set key [list $model $g [lsort [list $d $s]] $b [format %.3f $l]]
            }
            ilma::expect {[dict exists $got $key]} "$dev ($key) not in the layout"
            lassign [dict get $got $key] gw gnf
            ilma::expect {abs($gw - $w) < 1e-6 && $gnf == $nf} "$dev: layout W $gw in $gnf fingers, sizes say $w in $nf"
        }
        incr n
    }
    ilma::expect {[dict size $got] == $n} "the layout has [dict size $got] devices, the sizes $n"
}

# --- figures against their independent checks ---------------------------------------
foreach view {sch pex} {
    foreach c $corners {
        foreach chk $::ota_checks {
            lassign $chk fig fb cfig cb tol mode why
            ilma::test "ota $c $view: $fig ($fb) against $cfig ($cb)" {
                set a [dict get [res ota_${fb}_${c}_$view] $fig]
                set b [dict get [res ota_${cb}_${c}_$view] $cfig]
                ilma::expect {[ilma::agree $a $b $tol $mode]} "$fig $a vs $cfig $b beyond $tol $mode ($why)"
            }
        }
    }
}
# every device's vds - vdsat in an operating point's record: the devices short of 50 mV
proc sat_problems {r} {
    set p {}; set n 0
    dict for {k v} $r {
        if {![string match vsat_* $k]} continue
        incr n
        if {!($v > 0.05)} { lappend p "$k = $v V" }
    }
    if {!$n} { lappend p "no device's vsat in the record" }
    return $p
}
ilma::test "ota saturation gate: one device alone 1 mV short of 50 mV fails, 1 mV over passes" {
    set r [dict create vsat_m1 0.3 vsat_m3 0.2 vsat_m5 0.4 vocm_meas 1.65]
    ilma::expect {![llength [sat_problems $r]]} [sat_problems $r]
    foreach d {m1 m3 m5} {
        ilma::expect {[llength [sat_problems [dict replace $r vsat_$d 0.049]]] == 1} "$d at 49 mV"
        ilma::expect {![llength [sat_problems [dict replace $r vsat_$d 0.051]]]} "$d at 51 mV"
    }
    ilma::expect {[llength [sat_problems {vocm_meas 1.65}]] == 1} "a record without devices"
}
foreach c $corners {
    ilma::test "ota $c sch: every device saturated with 50 mV to spare" {
        set r [res ota_ac_${c}_sch]
        set p [sat_problems $r]
        ilma::expect {![llength $p]} [join $p "; "]
        ilma::expect {abs([dict get $r vocm_meas] - 1.65) < 0.02} "output common mode [dict get $r vocm_meas]"
    }
}
# both views whatever the rows say: a row that dropped one would drop its records too
ilma::test "ota rows: gain and phase margin recorded at every corner on both views" {
    ilma::spec::load
    foreach row {ota_gain ota_pm} {
        foreach c [dict get [ilma::spec::row $row] corners] {
            foreach v {sch pex} {
                set f [file join [ilma::spec::measdir] $row@$c@$v.txt]
                ilma::expect {[file exists $f]} "no record of $row at $c/$v"
            }
        }
    }
}

# --- gain over the output swing (spec row ota_gain) -----------------------------------
# the loop's figures, read as the benches read them
proc loopsize {k} {
    source [ilma::root loop loop_files.tcl]
    loop::get [loop::sizes] $k [ilma::root loop loop_sizes.csv]
}
proc record {row c v} {
    set f [file join [ilma::spec::measdir] $row@$c@$v.txt]
    if {![file exists $f]} { error "no record of $row at $c/$v" }
    lindex [ilma::slurp $f] 3
}
ilma::test "ota_gain gate: just above the limit in force passes, just below fails" {
    set lim [dict get [ilma::spec::row ota_gain] limit]
    ilma::expect {[ilma::spec::check ota_gain [expr {$lim + 0.01}]] eq "pass"} "[expr {$lim + 0.01}] dB, limit $lim"
    ilma::expect {[ilma::spec::check ota_gain $lim] eq "pass"} "exactly at the limit $lim"
    ilma::expect {[ilma::spec::check ota_gain [expr {$lim - 0.01}]] eq "fail"} "[expr {$lim - 0.01}] dB, limit $lim"
    ilma::expect {[ilma::spec::check ota_gain NaN] eq "fail"} "NaN"
}

# The open-loop DC transfer of ota_tb_dc (no servo), differentiated in Tcl by a central
# difference of +-2 uV around each input the servo found, against the servo's gain at the
# same outputs: vod = -gain_swing, 0, +gain_swing and where the servo saw its least gain.
# 0.1 dB is many times the gap of the two differentiations and catches a factor of 2
# (6 dB); the least gain of the swing must be the row's record, and no point of the
# swing may have less (the maximum in its place would sit 2 dB above the ends).
proc openloop {c view vids} {
    set ::env(ILMA_TAG) olcheck
    set rc [catch {exec tclsh [ilma::root ota ota_bench.tcl] dc $c $view 2>@1} msg]
    unset ::env(ILMA_TAG)
    if {$rc} { error "dc bench: $msg" }
    set deck [ilma::slurp [ilma::root build run ota_dc_${c}_${view}_olcheck deck.cir]]
    set h 2e-6
    set ctl ".control\nset wr_singlescale\n"
    set i 0
    foreach vid $vids {
        append ctl [format "dc Vid %.12g %.12g %.12g\n" [expr {$vid - 2*$h}] [expr {$vid + 2*$h}] $h]
        append ctl "let vod = v(outp)-v(outn)\nwrdata ol$i.txt vod\n"
        incr i
    }
    append ctl "quit\n.endc\n"
    if {![regsub {\n\.control\n.*\n\.endc\n} $deck "\n$ctl" deck]} { error "no control block in the dc deck" }
    set d [ilma::rundir ota_swing_olcheck_${c}_$view]
    ilma::write $d/deck.cir $deck
    ilma::spice $d deck.cir
    set out {}
    for {set k 0} {$k < $i} {incr k} {
        set rows {}
        foreach line [split [string trim [ilma::slurp $d/ol$k.txt]] \n] { lappend rows [regexp -all -inline {\S+} $line] }
        if {[llength $rows] != 5} { error "ol$k.txt: [llength $rows] points, not 5" }
        lassign [lindex $rows 1] x1 y1
        lassign [lindex $rows 3] x3 y3
        lappend out [list [expr {20*log10(($y3 - $y1) / ($x3 - $x1))}] [lindex $rows 2 1]]
    }
    return $out
}
foreach view {sch pex} {
    foreach c $corners {
        ilma::test "ota $c $view: gain over the swing (servo) against the open-loop DC transfer differentiated" {
            set r [res ota_swing_${c}_$view]
            set gs [loopsize gain_swing]
            ilma::expect {[dict get $r gain_swing] == $gs} "the bench swept +-[dict get $r gain_swing] V, loop_sizes.csv says +-$gs V"
            # the servo held the output where the swing says, with its sign
            foreach {k want} [list neg [expr {-$gs}] 0 0.0 pos $gs] {
                ilma::expect {abs([dict get $r vod_$k] - $want) < 1e-3} "servo vod_$k [dict get $r vod_$k] V, target $want V"
            }
            set pts {neg 0 pos at_min}
            set ol [openloop $c $view [lmap k $pts {dict get $r vid_$k}]]
            foreach k $pts o $ol {
                lassign $o aol vodol
                set key [expr {$k eq "at_min" ? "a_min_db" : "a_${k}_db"}]
                set vkey [expr {$k eq "at_min" ? "vod_at_min" : "vod_$k"}]
                # the open loop at the servo's input lands on the servo's output
                ilma::expect {abs($vodol - [dict get $r $vkey]) < 1e-3} "$k: open loop gives vod $vodol V at the servo's vid, the servo [dict get $r $vkey] V"
                ilma::expect {[ilma::agree [dict get $r $key] $aol 0.1]} "$k: servo [dict get $r $key] dB, open loop $aol dB"
                ilma::expect {[dict get $r a_min_db] <= $aol + 0.1} "least gain [dict get $r a_min_db] dB above the open loop's $aol dB at $k"
            }
            # the spec record against the open loop's own differentiation where the servo
            # found the least gain (independent of the servo), and at or under the open
            # loop's gain at every other point checked: the least, not the largest
            set rec [record ota_gain $c $view]
            set aol [dict create]
            foreach k $pts o $ol { dict set aol $k [lindex $o 0] }
            ilma::expect {[ilma::agree $rec [dict get $aol at_min] 0.1]} "ota_gain record $rec dB, the open loop [dict get $aol at_min] dB at the swing's least-gain point"
            foreach k {neg 0 pos} {
                ilma::expect {$rec <= [dict get $aol $k] + 0.1} "ota_gain record $rec dB above the open loop's [dict get $aol $k] dB at $k"
            }
            # the curve for the plot spans the swing, and its least gain is the open loop's
            set rows [ilma::csv_read [ilma::root build ota res ota_swing_${c}_$view.csv]]
            ilma::expect {abs([dict get [lindex $rows 0] vod_target] + $gs) < 1e-9 && abs([dict get [lindex $rows end] vod_target] - $gs) < 1e-9} "curve from [dict get [lindex $rows 0] vod_target] to [dict get [lindex $rows end] vod_target] V"
            set m [tcl::mathfunc::min {*}[lmap x $rows {dict get $x gain_db}]]
            ilma::expect {[ilma::agree $m [dict get $aol at_min] 0.1]} "curve minimum $m dB, the open loop [dict get $aol at_min] dB"
        }
    }
}

# --- Monte Carlo ----------------------------------------------------------------------
ilma::test "ota mc: the run count, and the same samples again from the same seed" {
    set r [res ota_mc_tt_sch]
    ilma::expect {[dict get $r mc_runs] >= 30} "[dict get $r mc_runs] runs"
    # offset from mismatch: nonzero, and of the size Pelgrom's law gives for these areas
    ilma::expect {[dict get $r vos_sigma] > 0.2e-3 && [dict get $r vos_sigma] < 20e-3} "sigma(Vos) [dict get $r vos_sigma]"
    set ::env(ILMA_TAG) repeat
    exec tclsh [ilma::root ota ota_bench.tcl] mc tt sch 5
    unset ::env(ILMA_TAG)
    set a [lrange [split [string trim [ilma::slurp [ilma::root build run ota_mc_tt_sch mc.txt]]] \n] 0 4]
    set b [split [string trim [ilma::slurp [ilma::root build run ota_mc_tt_sch_repeat mc.txt]]] \n]
    ilma::expect {$a eq $b} "first five samples differ between two runs of seed 11"
}

# --- slew and settling in the integrator configuration --------------------------------
# Slewing, each output carries half the tail current one way (the pair steered fully to
# one side empties one fold and doubles the other), so the differential output moves at
# I_tail / C_eff. C_eff per side: cs2, the output's junction and overlap capacitances
# (M6, M8 from the operating point), the CMFB's hold capacitor, and ci1 in series with
# cs1 plus the input device's
# gate capacitance (cgg and its overlaps, as for fT). 15 % catches 2x and I_tail/2.
foreach c $corners {
    ilma::test "ota $c sch: slew rate against the tail current over the integrator's load" {
        set r [res ota_slew_${c}_sch]
        dict with r {}
        set cout [expr {$cjd_m6 + $cgdol_m6 + $cjd_m8 + $cgdol_m8}]
        set cin [expr {$cgg_m2 + $cgsol_m2 + $cgdol_m2 + $lp_cgbov_m2}]
        # the CMFB's hold capacitor is the OTA's own load (its switched capacitor sits
        # away from the outputs in phase 1, which the bench holds)
        set ceff [expr {$cs2 + $cout + [param cc] + $ci1 * ($cs1 + $cin) / ($ci1 + $cs1 + $cin)}]
        set est [expr {$ids_m0 / $ceff}]
        ilma::expect {[ilma::agree $sr $est 0.15 rel]} "slew rate $sr V/s, I_tail/C_eff $est V/s ($ids_m0 A / $ceff F)"
        foreach k {cs1 ci1 cs2 step1_max t_settle} {
            ilma::expect {[dict get $r $k] == [loopsize $k]} "$k [dict get $r $k], loop_sizes.csv [loopsize $k]"
        }
    }
    ilma::test "ota $c sch: integrator step: size and sign of step1_max, settling and residual consistent" {
        set r [res ota_slew_${c}_sch]
        dict with r {}
        # charge cs1 * step1_max/2 * ci1/cs1 per side moves the output by step1_max, less
        # the finite gain's share (1/(A beta), under 0.1 % here); a wrong sign gives -1,
        # a single-sided charge 0.5
        ilma::expect {abs($step_rel - 1) < 0.01} "output step $step V for step1_max $step1_max V"
        # the settling time is the last exit from the 0.1 % band: after the slew and, when
        # shorter than t_settle, with a residual under 0.1 % there
        ilma::expect {$t_settle_01 > 0.6 * abs($step - $vod_kick) / $sr} "settling $t_settle_01 s shorter than the 20-80 % slew"
        ilma::expect {($t_settle_01 < $t_settle) == ($err_tsettle < 1e-3)} "settling $t_settle_01 s against t_settle $t_settle s, residual $err_tsettle"
        ilma::expect {$err_tsettle >= 0 && $err_tsettle < 1} "residual $err_tsettle"
    }
}

# --- simulations against the sizing script's hand figures ---------------------------
proc hand {k} {
    foreach r [ota::params [ilma::root ota ota_hand.csv]] {
        if {[dict get $r name] eq $k} { return [dict get $r value] }
    }
    error "no $k in ota_hand.csv"
}
ilma::test "ota mc: each sample's least gain over the swing, the worst recorded for ota_gain" {
    set r [res ota_mc_tt_sch]
    ilma::expect {[dict get $r gain_swing] == [loopsize gain_swing]} "MC swept +-[dict get $r gain_swing] V"
    set n 0; set worst inf
    foreach line [split [string trim [ilma::slurp [ilma::root build run ota_mc_tt_sch mc.txt]]] \n] {
        lassign $line k vos a0 ivdd amin
        # vod = 0 is a point of the swing: the least gain cannot exceed the gain there
        ilma::expect {$amin <= $a0} "sample $k: least gain $amin dB above its gain at vod = 0, $a0 dB"
        set worst [expr {min($worst, $amin)}]
        incr n
    }
    ilma::expect {$n == [dict get $r mc_runs]} "$n samples in mc.txt, [dict get $r mc_runs] in the result"
    ilma::expect {$worst == [dict get $r amin_min]} "worst sample $worst dB, result [dict get $r amin_min] dB"
    set rec [record ota_gain tt mc]
    ilma::expect {$rec == $worst} "ota_gain mc record $rec dB, worst sample $worst dB"
    # mismatch spreads the gain by tenths of a dB around the nominal cell's
    set nom [dict get [res ota_swing_tt_sch] a_min_db]
    ilma::expect {[ilma::agree [dict get $r amin_mean] $nom 0.5]} "MC mean [dict get $r amin_mean] dB, nominal $nom dB"
}
# The Monte Carlo's offset, held by routes whose answer does not spread with the sample
# count (30 samples estimate a sigma to about 13 %, so a 10 % error cannot show against
# another sigma): each sample's offset against the offset the nominal bench's
# sensitivities predict from that sample's own draws (ota_offset.tcl, run by the mc
# bench), and the hand figure against those sensitivities times the kit's sigmas.
ilma::test "ota mc: offset gate: just inside passes, just past fails, each side, sigma ratio and sample differences" {
    source [ilma::root ota ota_offset.tcl]
    set p {}
    for {set i 0} {$i < 30} {incr i} { lappend p [expr {4e-3 * sin(1.3 * $i) + 1e-4}] }
    set sp [ota::offset::Sd $p]
    # the sigma ratio: the offsets k times their predictions (differences (k-1) p, inside)
    foreach {k pass} {1.049 1 1.051 0 0.951 1 0.949 0} {
        set why [ota::offset::verdict [lmap x $p {expr {$k * $x}}] $p 0.05]
        ilma::expect {($why eq "") == $pass} "offsets x$k: \"$why\""
        if {!$pass} { ilma::expect {[string match "sigma ratio*" $why]} "offsets x$k fail on the ratio: $why" }
    }
    # the sample differences: +-c alternating keeps the sigma (ratio within 0.2 %) and
    # moves each sample by c
    foreach {f pass} {0.049 1 0.051 0} {
        set c [expr {$f * $sp}]
        set i 0
        set why [ota::offset::verdict [lmap x $p {expr {$x + $c * (([incr i] % 2) ? 1 : -1)}}] $p 0.05]
        ilma::expect {($why eq "") == $pass} "differences $f sigma: \"$why\""
        if {!$pass} { ilma::expect {[string match "rms difference*" $why]} "differences $f sigma fail on the differences: $why" }
    }
    ilma::expect {[ota::offset::verdict [lrange $p 0 end-1] $p 0.05] ne ""} "a sample missing"
    ilma::expect {[ota::offset::verdict [lreplace $p 3 3 NaN] $p 0.05] ne ""} "a NaN"
    ilma::expect {[ota::offset::verdict [lmap x $p {expr {-$x}}] $p 0.05] ne ""} "the sign turned"
    # the sensitivity run's own guard: moves by +-sigma opposite and alike within 10 %
    # of their difference and 1 uV
    foreach {d pass} {0.18e-3 1 0.19e-3 0} {
        set sens [dict create nom 0 sens [dict create m3 [dict create delvto [dict create plus 1e-3 minus [expr {-(1e-3 - $d)}]]]]]
        ilma::expect {([llength [ota::offset::sens_problems $sens]] == 0) == $pass} "moves 1 mV and [expr {-(1e-3 - $d)}] V"
        dict set sens sens m3 delvto [dict create plus [expr {-(1e-3 - $d)}] minus 1e-3]
        ilma::expect {([llength [ota::offset::sens_problems $sens]] == 0) == $pass} "moves [expr {-(1e-3 - $d)}] V and 1 mV"
    }
}
ilma::test "ota mc: each sample's offset against the offset its own draws predict (bench x1.1 and x0.9 fail, x1.03 and x0.97 pass)" {
    source [ilma::root ota ota_offset.tcl]
    set r [res ota_mc_tt_sch]
    set s [ota::offset::samples [ilma::root build ota res ota_mc_tt_sch.csv]]
    ilma::expect {[llength $s] == [dict get $r mc_runs]} "[llength $s] samples, [dict get $r mc_runs] runs"
    set vos [lmap x $s {lindex $x 0}]
    set pred [lmap x $s {lindex $x 1}]
    set why [ota::offset::verdict $vos $pred 0.05]
    ilma::expect {$why eq ""} "bench against prediction: $why"
    # the recorded figures are these samples'
    ilma::expect {[ilma::agree [ota::offset::Sd $vos] [dict get $r vos_sigma] 1e-9 rel]} "vos_sigma [dict get $r vos_sigma], samples [ota::offset::Sd $vos]"
    ilma::expect {[ilma::agree [ota::offset::Sd $pred] [dict get $r vos_pred_sigma] 1e-9 rel]} "vos_pred_sigma [dict get $r vos_pred_sigma], samples [ota::offset::Sd $pred]"
    # a bench whose offsets are 10 % off either way is caught; 3 % is inside
    foreach {k pass} {1.1 0 0.9 0 1.03 1 0.97 1} {
        set why [ota::offset::verdict [lmap x $vos {expr {$k * $x}}] $pred 0.05]
        ilma::expect {($why eq "") == $pass} "bench offsets x$k: \"$why\""
    }
}
ilma::test "ota mc: hand offset sigma against the bench's sensitivities times the kit's sigmas (hand x1.1 and x0.9 fail, x1.03 and x0.97 pass)" {
    set r [res ota_mc_tt_sch]
    set lin [dict get $r vos_lin_sigma]
    ilma::expect {[ilma::agree [hand vos_sigma] $lin 0.05 rel]} "hand [hand vos_sigma] V, sensitivities [format %.4g $lin] V"
    foreach {k pass} {1.1 0 0.9 0 1.03 1 0.97 1} {
        ilma::expect {[ilma::agree [expr {$k * [hand vos_sigma]}] $lin 0.05 rel] == $pass} "hand x$k against [format %.4g $lin] V"
    }
    # the threshold's part (nearly all of it), the mobility's and the width's each hold
    # alike; the length's rests on table lengths a factor 2 apart and is only reported
    foreach p {delvto factuo w} {
        ilma::expect {[ilma::agree [hand vos_sigma_$p] [dict get $r vos_lin_$p] 0.05 rel]} "$p: hand [hand vos_sigma_$p] V, sensitivities [dict get $r vos_lin_$p] V"
    }
    # the bias network and the CMFB draw too, and move both sides alike
    foreach c {ota_bias ota_cmfb} {
        ilma::expect {[dict get $r vos_lin_$c] < 1e-3 * $lin} "$c: [dict get $r vos_lin_$c] V of offset"
    }
}
ilma::test "ota mc: the kit's mismatch law as read, and a kit that draws otherwise refused in one line" {
    source [ilma::root ota ota_offset.tcl]
    foreach m {sg13_hv_nmos sg13_hv_pmos} {
        set law [ota::offset::law $m]
        set mm [ilma::mismatch $m]
        foreach p {delvto factuo} {
            ilma::expect {[dict get $law $p law] eq "area" && [dict get $law $p coef] == [dict get $mm $p]} "$m $p: $law against ilma::mismatch $mm"
        }
        foreach p {l w} {
            ilma::expect {[dict get $law $p law] eq "abs" && [dict get $law $p coef] > 0 && [dict get $law $p coef] < 1e-7} "$m $p: [dict get $law $p]"
        }
    }
    # a copy of the kit's ngspice files whose nmos delvto no longer scales with m
    set d [ilma::rundir ota_mc_law_kit]
    set src [ilma::kit libs.tech ngspice]
    set k [file join $d pdk ihp-sg13g2 libs.tech ngspice]
    file mkdir $k/models $k/osdi
    foreach f {.spiceinit osdi/psp103.osdi models/cornerMOShv.lib models/sg13g2_moshv_mismatch.lib} {
        file link -symbolic $k/$f $src/$f
    }
    set t [ilma::slurp $src/models/sg13g2_moshv_mod_mismatch.lib]
    ilma::write $k/models/sg13g2_moshv_mod_mismatch.lib [string map {sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12) sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12)} $t]
    ilma::write $d/probe.tcl "lappend auto_path [list [ilma::root tcl]]\npackage require ilma\nsource [list [ilma::root ota ota_offset.tcl]]\nilma::main law_probe { ota::offset::law sg13_hv_nmos }\n"
    set rc [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=$d/pdk tclsh $d/probe.tcl 2> $d/err.txt}]
    set out [ilma::slurp $d/err.txt]
    ilma::expect {$rc && [llength [split [string trim $out] \n]] == 1 && [string match "*sg13_hv_nmos: delvto is not drawn*" $out]} "a kit drawing delvto without m: $out"
}
ilma::test "ota mc: every device draws each parameter of the kit's law, at its sigma, one draw per instance and sample" {
    source [ilma::root ota ota_offset.tcl]
    set ipath [dict create ota_core xxota.xxcore ota_bias xxota.xxbias ota_cmfb xxota.xxcmfb]
    set devs [ota::offset::devices [ota::sizes] $ipath]
    set draws [ota::offset::read_draws [ilma::root build run ota_mc_tt_sch draws.txt] $devs]
    ilma::expect {[dict size $draws] == [dict get [res ota_mc_tt_sch] mc_runs]} "[dict size $draws] samples of draws"
    set probs [ota::offset::law_problems $draws $devs 0.1]
    ilma::expect {![llength $probs]} [join $probs "; "]
    # the gate's own edges: draws scaled to just inside and just past 1 +- 0.1 of the law
    set z [ota::offset::normalized $draws $devs]
    foreach p {delvto factuo} {
        set s [ota::offset::Sd [dict get $z $p]]
        foreach {edge pass} {1.099 1 1.101 0 0.901 1 0.899 0} {
            set k [expr {$edge / $s}]
            set scaled [dict map {run x} $draws {dict map {d y} $x {dict set y $p [expr {$k * [dict get $y $p]}]}}]
            set bad [lsearch -all -inline [ota::offset::law_problems $scaled $devs 0.1] "$p: *"]
            ilma::expect {![llength $bad] == $pass} "$p spread $edge of the law: $bad"
        }
    }
    # a draw shared by two instances, a sample repeated, an instance without mismatch
    set k0 [lindex [dict keys $draws] 0]
    # (m3 and m4 are the same size: the same draw is the same deviation)
    set shared [dict map {run x} $draws {dict set x m4 delvto [dict get $x m3 delvto]}]
    ilma::expect {[llength [lsearch -all -inline [ota::offset::law_problems $shared $devs 0.1] "*same delvto*"]]} "m4 drawing m3's delvto"
    set rep [dict replace $draws [lindex [dict keys $draws] 1] [dict get $draws $k0]]
    ilma::expect {[llength [lsearch -all -inline [ota::offset::law_problems $rep $devs 0.1] "samples * drew alike"]]} "a sample repeated"
    set x [dict get $draws $k0]
    dict set x mb3 [dict create delvto 0 factuo 0 l 0 w 0]
    set none [dict replace $draws $k0 $x]
    ilma::expect {[llength [lsearch -all -inline [ota::offset::law_problems $none $devs 0.1] "*mb3 drew no*"]]} "mb3 without mismatch"
}
ilma::test "ota mc: the samples' offset sigma within the spread of its sample count around the sensitivities' sigma" {
    # a sigma from n samples spreads 1/sqrt(2(n-1)) around the true one: 3 of those (39 %
    # at 30 samples, 12 % at 300) still catch a factor of 2 either way
    set r [res ota_mc_tt_sch]
    set n [dict get $r mc_runs]
    set band [expr {3.0 / sqrt(2.0 * ($n - 1))}]
    set lin [dict get $r vos_lin_sigma]
    proc mc_within {s lin band} { expr {abs($s / $lin - 1) <= $band} }
    ilma::expect {[mc_within [dict get $r vos_sigma] $lin $band]} "sigma [dict get $r vos_sigma] V, sensitivities $lin V, band [format %.3f $band]"
    foreach {f pass} {0.99 1 1.01 0} {
        ilma::expect {[mc_within [expr {$lin * (1 + $f * $band)}] $lin $band] == $pass} "$f of the band above"
        ilma::expect {[mc_within [expr {$lin * (1 - $f * $band)}] $lin $band] == $pass} "$f of the band below"
    }
    ilma::expect {![mc_within [expr {2 * $lin}] $lin $band] && ![mc_within [expr {$lin / 2}] $lin $band]} "a factor of 2"
}
ilma::test "ota tt: supply current against the sizing's branch currents" {
    set i [dict get [res ota_ac_tt_sch] ivdd]
    ilma::expect {[ilma::agree $i [hand ivdd] 0.02 rel]} "simulated $i A, sized [hand ivdd] A"
}

# --- the schematic-side planted fault -------------------------------------------------
# A schematic-side fault's record: caught, and failed at every corner of the gain row,
# each corner's value judged again here (the lcas record against the ota_gain row, the
# CMFB's against cm_err_max) rather than its recorded verdict word. Problems, "" if none.
proc fault_problems {r judge} {
    set p {}
    if {![dict exists $r caught] || [dict get $r caught] ne "yes"} { lappend p "not caught" }
    foreach c [dict get [ilma::spec::row ota_gain] corners] {
        if {![dict exists $r verdict_$c] || [dict get $r verdict_$c] ne "fail"} { lappend p "not failed at $c" }
        if {![dict exists $r value_$c] || ![{*}$judge [dict get $r value_$c]]} { lappend p "value at $c [expr {[dict exists $r value_$c] ? [dict get $r value_$c] : "none"}] passes its gate" }
    }
    return $p
}
proc gain_fails {v} { expr {[ilma::spec::check ota_gain $v] eq "fail"} }
proc cm_fails {v} { expr {abs($v) > [param cm_err_max]} }
proc sch_fault {name judge} {
    set f [ilma::root build faults $name.txt]
    ilma::expect {[file exists $f]} "missing $f (make ota-faults-sim)"
    set r [ilma::results $f]
    # planted by its patch on a copy of the sources, whose own benches ran
    ilma::expect {[dict get $r fault] eq $name && [string match "*/build/plant/$name" [dict get $r tree]] && [file exists [dict get $r tree]/PLANTED.txt]} "not a planted copy: [ilma::slurp $f]"
    set p [fault_problems $r $judge]
    ilma::expect {![llength $p]} "[join $p {; }]: [ilma::slurp $f]"
    return $r
}
# one corner alone not caught (its value just inside the row, or its verdict pass) must
# make the fault count as missed, while the other corners fail
ilma::test "ota fault gate: one corner alone just inside the row, or passed, and the fault is not caught" {
    set lim [dict get [ilma::spec::row ota_gain] limit]
    set r [dict create caught yes]
    foreach c [dict get [ilma::spec::row ota_gain] corners] { dict set r value_$c [expr {$lim - 2.5}]; dict set r verdict_$c fail }
    ilma::expect {![llength [fault_problems $r gain_fails]]} "all corners failing: [fault_problems $r gain_fails]"
    foreach c [dict get [ilma::spec::row ota_gain] corners] {
        set x [dict replace $r value_$c [expr {$lim + 0.01}]]
        ilma::expect {[llength [fault_problems $x gain_fails]] == 1} "$c at [expr {$lim + 0.01}] dB: [fault_problems $x gain_fails]"
        set x [dict replace $r value_$c [expr {$lim - 0.01}]]
        ilma::expect {![llength [fault_problems $x gain_fails]]} "$c at [expr {$lim - 0.01}] dB: [fault_problems $x gain_fails]"
        set x [dict replace $r verdict_$c pass]
        ilma::expect {[llength [fault_problems $x gain_fails]] == 1} "$c verdict pass: [fault_problems $x gain_fails]"
    }
    ilma::expect {[llength [fault_problems [dict replace $r caught no] gain_fails]] == 1} "caught no"
}
ilma::test "ota fault: cascode L cut to the minimum fails the gain row at every corner" {
    sch_fault lcas gain_fails
}

# --- the sizing report's corner estimates against the benches' operating point --------
# ota_size.tcl gives, from the tables alone, each device's gm/ID, Vds, Vdsat (as
# 2/(gm/ID)) and margin at tt, ss 85 C and ff -40 C; the ac bench records PSP's gm, ids,
# vdss and vsat = vds - vdss. The estimate is a warning: it must sit on the safe side of
# Vdsat, and near enough to catch a factor of 2 or a swapped sense.
set margin_gates {gmid 0.10 vds 0.10 vdsat {1.0 1.6} optimism 0.05}
proc margin_problems {est sim} {
    set g $::margin_gates
    set out {}
    if {![ilma::agree [dict get $est gmid] [dict get $sim gmid] [dict get $g gmid] rel]} { lappend out "gm/ID [dict get $est gmid] vs [dict get $sim gmid]" }
    if {![ilma::agree [dict get $est vds] [dict get $sim vds] [dict get $g vds]]} { lappend out "Vds [dict get $est vds] vs [dict get $sim vds]" }
    lassign [dict get $g vdsat] lo hi
    set q [expr {[dict get $est vdsat] / [dict get $sim vdsat]}]
    if {!($q >= $lo && $q <= $hi)} { lappend out "Vdsat [dict get $est vdsat] is $q x PSP's [dict get $sim vdsat]" }
    if {!([dict get $est margin] <= [dict get $sim margin] + [dict get $g optimism])} { lappend out "margin [dict get $est margin] above the simulated [dict get $sim margin]" }
    return $out
}
ilma::test "ota sizing: corner margin gates, just past fails and just inside passes" {
    set est [dict create gmid 10.0 vds 1.0 vdsat 0.25 margin 0.75]
    set sim [dict create gmid 10.0 vds 1.0 vdsat 0.2 margin 0.8]
    ilma::expect {![llength [margin_problems $est $sim]]} [margin_problems $est $sim]
    foreach {k v bad} {gmid 11.2 1 gmid 10.9 0 gmid 8.8 1 gmid 9.1 0 vds 1.11 1 vds 1.09 0 vds 0.89 1 vds 0.91 0
                       vdsat 0.33 1 vdsat 0.31 0 vdsat 0.19 1 vdsat 0.21 0 margin 0.86 1 margin 0.84 0} {
        set p [margin_problems [dict replace $est $k $v] $sim]
        ilma::expect {[llength $p] == $bad} "$k = $v: [expr {$bad ? "passed" : "failed: $p"}]"
    }
}
foreach c $corners {
    ilma::test "ota sizing $c: the tables' gm/ID, Vds, Vdsat and margin per device against the ac bench" {
        set h [dict create]
        foreach k {gmid vds vdsat margin} {
            foreach role {in snk ncas pcas psrc tail} { dict set h ${k}_${role}_$c [hand ${k}_${role}_$c] }
        }
        set s [res ota_ac_${c}_sch]
        set n 0
        foreach {role d} {in m1 snk m3 ncas m5 pcas m7 psrc m9 tail m0} {
            set est [dict create]
            foreach k {gmid vds vdsat margin} { dict set est $k [dict get $h ${k}_${role}_$c] }
            set sim [dict create gmid [expr {[dict get $s gm_$d] / [dict get $s ids_$d]}] \
                vds [expr {[dict get $s vsat_$d] + [dict get $s vdss_$d]}] vdsat [dict get $s vdss_$d] margin [dict get $s vsat_$d]]
            set p [margin_problems $est $sim]
            ilma::expect {![llength $p]} "$role ($d): [join $p {; }]"
            incr n
        }
        ilma::expect {$n == 6} "$n roles"
    }
}

# --- the OTA's own targets: offset, noise, the CMFB ------------------------------------
# a target is met when the figure is on its side of the limit (max: at most, min: at least)
proc target {value limit sense} {
    if {![string is double -strict $value] || $value != $value} { return 0 }
    expr {$sense eq "max" ? $value <= $limit : $value >= $limit}
}
# The CMFB bench's waveform at whole cycles (the samples at the end of phi2): the error's
# decay ratio a cycle after the kick has faded to a third, by a fit over the next eight
# cycles of (e_k - e_inf), e_inf the mean of the last four; returns {ratio e_inf}.
proc cm_decay {c view} {
    set rows [ilma::csv_read [ilma::root build ota res ota_cmfb_${c}_$view.csv]]
    set whole {}
    foreach x $rows { if {[dict get $x cycle] == int([dict get $x cycle])} { lappend whole [dict get $x vcm_err] } }
    set einf 0.0
    foreach e [lrange $whole end-3 end] { set einf [expr {$einf + $e / 4.0}] }
    set a [lindex $whole 1]; set b [lindex $whole 9]
    list [expr {pow(($b - $einf) / ($a - $einf), 1.0 / 8)}] $einf
}
# The schematic's CMFB deck run again: reltol 1e-5, 2 ns steps, the output common mode at
# every phase end (2 ns before its switches open, from the clock plan of loop_sizes.csv)
# read by ngspice's meas; returns {largest error over the last four, first settled cycle}.
proc cm_rerun {c} {
    set src [ilma::root build run ota_cmfb_${c}_sch deck.cir]
    ilma::expect {[file exists $src]} "missing $src (make ota-sim)"
    set deck [ilma::slurp $src]
    regsub -line {^\.option reltol=1e-4 abstol=1e-12$} $deck ".option reltol=1e-5 abstol=1e-13" deck
    source [ilma::root loop loop_files.tcl]
    set T [param t_period]; set tn [loop::get [loop::sizes] t_nov [ilma::root loop loop_sizes.csv]]
    set n [expr {int([param cm_cycles])}]
    set ctl ".control\nset nostepsizelimit\ntran 1n [expr {$n * $T}] 0 2n\nlet vcm = (v(outp)+v(outn))/2-[param vocm]\n"
    set ts {}
    for {set k 0} {$k < $n} {incr k} {
        foreach {half t} [list 0.5 [expr {($k + 0.5) * $T - $tn / 2 - 2e-9}] 1.0 [expr {($k + 1) * $T - $tn / 2 - 2e-9}]] {
            set i [llength $ts]
            lappend ts [expr {$k + $half}]
            append ctl "meas tran e$i find vcm at=$t\necho \"e$i \$&e$i\" >> cm.txt\n"
        }
    }
    append ctl "quit\n.endc\n"
    if {![regsub {\n\.control\n.*\n\.endc\n} $deck "\n[string map {& \\& \\ \\\\} $ctl]" deck]} { error "no control block in $src" }
    set d [ilma::rundir ota_cmfb_recheck_$c]
    ilma::write $d/deck.cir $deck
    ilma::spice $d deck.cir
    set e [ilma::results $d/cm.txt]
    set errs [lmap i [lsearch -all $ts *] {dict get $e e$i}]
    set last [tcl::mathfunc::max {*}[lmap x [lrange $errs end-3 end] {expr {abs($x)}}]]
    set settle inf
    for {set i [expr {[llength $errs] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $errs $i]) > [param cm_err_max]} break
        set settle [lindex $ts $i]
    }
    list $last $settle
}

ilma::test "ota target gates: just inside passes, just past fails, each sense" {
    ilma::expect {[target 5.99e-3 6e-3 max] && ![target 6.01e-3 6e-3 max]} "max"
    ilma::expect {[target 45.01 45 min] && ![target 44.99 45 min]} "min"
    ilma::expect {![target NaN 1 max] && ![target {} 1 min]} "no figure"
    # the CMFB bench's verdict: the error over the last phase ends, and the cycle from
    # which it stays inside
    ilma::expect {[ota::cm_verdict 0.0499 10 0.05 20] eq "pass"} "error just inside"
    ilma::expect {[ota::cm_verdict 0.0501 10 0.05 20] eq "fail"} "error just past"
    ilma::expect {[ota::cm_verdict 0.01 20 0.05 20] eq "pass"} "settled at the limit's cycle"
    ilma::expect {[ota::cm_verdict 0.01 20.5 0.05 20] eq "fail"} "settled half a cycle late"
    ilma::expect {[ota::cm_verdict 0.01 inf 0.05 20] eq "fail"} "never settled"
    # the reading over the phase ends: one sample alone past the limit, either sign, moves
    # the figure it belongs to while every other sample stays inside
    set errs {}
    for {set k 1} {$k <= 80} {incr k} { lappend errs [list [expr {$k / 2.0}] [expr {$k < 20 ? 0.3 : 0.01}]] }
    lassign [ota::cm_reading $errs 0.05] m s
    ilma::expect {$m == 0.01 && $s == 10.0} "clean: last $m settled $s"
    foreach sg {1 -1} {
        set x [lreplace $errs end-2 end-2 [list 39.0 [expr {$sg * 0.0501}]]]
        lassign [ota::cm_reading $x 0.05] m s
        ilma::expect {abs($m - 0.0501) < 1e-12 && $s == 39.5 && [ota::cm_verdict $m $s 0.05 20] eq "fail"} "one of the last four at [expr {$sg * 0.0501}]: last $m settled $s"
        set x [lreplace $errs 49 49 [list 25.0 [expr {$sg * 0.0501}]]]
        lassign [ota::cm_reading $x 0.05] m s
        ilma::expect {$m == 0.01 && $s == 25.5 && [ota::cm_verdict $m $s 0.05 20] eq "fail"} "one sample at cycle 25 past: last $m settled $s"
        set x [lreplace $errs 49 49 [list 25.0 [expr {$sg * 0.0499}]]]
        lassign [ota::cm_reading $x 0.05] m s
        ilma::expect {$s == 10.0 && [ota::cm_verdict $m $s 0.05 20] eq "pass"} "one sample at cycle 25 just inside: settled $s"
    }
}
ilma::test "ota mc: input offset sigma within its target at tt" {
    set s [dict get [res ota_mc_tt_sch] vos_sigma]
    ilma::expect {[target $s [param vos_sigma_max] max]} "sigma(Vos) $s V, target [param vos_sigma_max] V"
}
foreach c $corners {
    ilma::test "ota $c sch: noise: 20 Hz..10 kHz total, white floor, 1/f corner and shares" {
        set r [res ota_noise_${c}_sch]
        dict with r {}
        if {$c eq "tt"} {
            ilma::expect {[target $vn_band [param vn_band_max] max]} "noise $vn_band V, target [param vn_band_max] V"
            # the white floor against the sizing's hand figure from the tables' gm (the
            # sinks' and sources' shares beside the pair's; 8 % apart): 20 % catches 2x
            ilma::expect {[ilma::agree $vn_white [hand vn_white] 0.2 rel]} "white floor $vn_white V/rtHz, hand [hand vn_white] V/rtHz"
        }
        # the band holds 1/f noise above the white floor: the total lies between the
        # floor over the band and the density at 20 Hz over the band
        set bw [expr {1e4 - 20}]
        ilma::expect {$vn_band > $vn_white * sqrt($bw) && $vn_band < $vn_10 * sqrt($bw)} "total $vn_band against floor $vn_white and $vn_10 at 10 Hz"
        ilma::expect {$vn_10 > $vn_1k && $vn_1k > $vn_white} "spectrum not falling: 10 Hz $vn_10, 1 kHz $vn_1k, floor $vn_white"
        ilma::expect {$f_corner > 1e3 && $f_corner < 1e7} "1/f corner $f_corner Hz"
        # the devices' shares add up to the total (squares), each input pair half the same
        set sum 0.0
        dict for {k v} $r { if {[string match vn_dev_* $k]} { set sum [expr {$sum + $v * $v}] } }
        ilma::expect {[ilma::agree [expr {sqrt($sum)}] $vn_band 0.02 rel]} "shares add to [expr {sqrt($sum)}] V, total $vn_band V"
        ilma::expect {[ilma::agree $vn_dev_m1 $vn_dev_m2 1e-6 rel] && [ilma::agree $vn_dev_m3 $vn_dev_m4 1e-6 rel]} "halves differ"
    }
    ilma::test "ota $c: the clocked CMFB settles the output common mode (schematic and extraction)" {
        foreach view {sch pex} {
            set r [res ota_cmfb_${c}_$view]
            dict with r {}
            ilma::expect {[ilma::agree $cm_err0 [param cm_kick] 0.01]} "$view: the bench started [format %.4f $cm_err0] V off vocm, not cm_kick"
            ilma::expect {$cm_verdict eq "pass"} "$view: error $cm_err_last_max V (limit $cm_err_limit), settled from cycle $cm_settle_cycles (limit $cm_settle_limit)"
            # Castello's CMFB, by hand: each cycle the switched capacitor shares its charge
            # with the hold capacitor, so the error left falls by cc/(cc + cs) a cycle
            # towards the injection offset e_inf: the decay the waveform shows, and the
            # cycle from which the error stays inside the limit, from cm_kick
            lassign [cm_decay $c $view] ratio einf
            set rr [expr {[param cc] / ([param cc] + [param cs_cmfb])}]
            ilma::expect {[ilma::agree $ratio $rr 0.03 rel]} "$view: the error falls by $ratio a cycle, cc/(cc+cs) is $rr"
            set khat [expr {log(($cm_err_limit - $einf) / ([param cm_kick] - $einf)) / log($rr)}]
            ilma::expect {abs($cm_settle_cycles - $khat) <= 1.5} "$view: settled from cycle $cm_settle_cycles, Castello's decay from cm_kick says [format %.1f $khat]"
        }
        # the error and the settling again from an independent run of the schematic's
        # deck: reltol 1e-5 and 2 ns steps, every phase end read by ngspice's meas, the
        # verdict from those figures
        set r [res ota_cmfb_${c}_sch]
        lassign [cm_rerun $c] last settle
        ilma::expect {[ilma::agree [dict get $r cm_err_last_max] $last 0.002]} "sch: error [dict get $r cm_err_last_max] V, the independent run [format %.5f $last] V"
        ilma::expect {abs([dict get $r cm_settle_cycles] - $settle) <= 0.5} "sch: settled from cycle [dict get $r cm_settle_cycles], the independent run from $settle"
        ilma::expect {[ota::cm_verdict $last $settle [param cm_err_max] [param cm_settle_max]] eq [dict get $r cm_verdict]} "sch: the independent run's verdict differs from the bench's [dict get $r cm_verdict]"
    }
    ilma::test "ota $c sch: the CMFB loop's gain and phase margin by the probe" {
        set r [res ota_cmloop_${c}_sch]
        ilma::expect {[target [dict get $r pm_cm] [param pm_cm_min] min]} "CM loop phase margin [dict get $r pm_cm] deg, target [param pm_cm_min]"
        ilma::expect {[dict get $r t0_cm_db] > 20} "CM loop gain at DC [dict get $r t0_cm_db] dB"
    }
}
ilma::test "ota psrr: supply rejection at 1 kHz over the mismatch samples" {
    set r [res ota_psrr_tt_sch]
    ilma::expect {[dict get $r psrr_runs] >= 30} "[dict get $r psrr_runs] samples"
    ilma::expect {[dict get $r psrr_dm_min] > 40 && [dict get $r psrr_dm_min] <= [dict get $r psrr_dm_max]} "PSRR [dict get $r psrr_dm_min]..[dict get $r psrr_dm_max] dB"
}
ilma::test "ota fault: the CMFB's output opened fails the CMFB bench at every corner" {
    sch_fault cmfb_open_sch cm_fails
}

# The PSRR bench's samples again, from the same seed, by a .dc step of the supply
# (+-10 mV) in place of the 1 kHz .ac: at 1 kHz, far under every pole of the cell's
# differential path, the supply reaches the differential output as at DC. The worst
# sample (the one the psrr_1k record must be) drawn again by
# setseed and as many resets; the record against the worst's .dc figure within 1 dB (a
# factor of 2 is 6 dB), and away from the best sample's (a max for the min).
# (The common mode is not held to this: its path runs through the bench's DC hold of the
# CMFB node, which acts at DC and fades by 1 kHz; the two differ by tens of dB there,
# which is why no common-mode PSRR is reported.)
proc psrr_dc {k} {
    set src [ilma::root build run ota_psrr_tt_sch deck.cir]
    ilma::expect {[file exists $src]} "missing $src (make ota-sim)"
    set deck [ilma::slurp $src]
    set ctl ".control
setseed 13
[string repeat "reset\n" $k]reset
ac lin 3 999 1001
let dm = -db(mag(v(outp)-v(outn))\[1\])
echo \"ac_dm \$&dm\" > res.txt
dc Vdd 3.29 3.31 0.01
let ddm = ((v(outp)\[2\]-v(outn)\[2\])-(v(outp)\[0\]-v(outn)\[0\]))/0.02
let pdm = -db(abs(ddm))
echo \"dc_dm \$&pdm\" >> res.txt
quit
.endc
"
    # (regsub's replacement takes & for the match: the echo lines' $& must stay)
    if {![regsub {\n\.control\n.*\n\.endc\n} $deck "\n[string map {& \\& \\ \\\\} $ctl]" deck]} { error "no control block in $src" }
    # the deck's supply at the corner's vdd, swept around 3.3 V: tt's
    ilma::expect {[regexp -line {^\.param vdd=3.3$} $deck]} "the psrr deck is not at 3.3 V"
    set d [ilma::rundir ota_psrr_dccheck_$k]
    ilma::write $d/deck.cir $deck
    ilma::spice $d deck.cir
    ilma::results $d/res.txt
}
ilma::test "ota psrr: the psrr_1k record is the worst sample's, against a .dc step of that sample's supply" {
    set samples {}
    foreach line [split [string trim [ilma::slurp [ilma::root build run ota_psrr_tt_sch mc.txt]]] \n] {
        lassign $line k dm
        lappend samples [list [expr {int($k)}] $dm]
    }
    set worst [lindex [lsort -real -index 1 $samples] 0]
    set best [lindex [lsort -real -index 1 $samples] end]
    set rec [record psrr_1k tt sch]
    lassign $worst k dm
    set r [psrr_dc $k]
    ilma::expect {[ilma::agree [dict get $r ac_dm] $dm 0.01]} "worst sample $k drawn again gave [dict get $r ac_dm] dB, the bench's $dm dB"
    ilma::expect {[ilma::agree [dict get $r dc_dm] $dm 1.0]} "worst sample $k: .dc [dict get $r dc_dm] dB, .ac at 1 kHz $dm dB"
    ilma::expect {[ilma::agree $rec [dict get $r dc_dm] 1.0]} "psrr_1k record $rec dB, the worst sample's .dc step [dict get $r dc_dm] dB"
    # the samples spread by tens of dB (a nearly symmetric one rejects past 100 dB, where
    # the .dc step reads numerical residue): the best one's .ac figure shows that the record is
    # not it, the largest in place of the least
    ilma::expect {[lindex $best 1] - [lindex $worst 1] > 2.0 && ![ilma::agree $rec [lindex $best 1] 1.0]} "the record $rec dB sits at the best sample ([lindex $best 1] dB)"
}
