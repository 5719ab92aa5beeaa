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
foreach c $corners {
    ilma::test "ota $c sch: every device saturated with 50 mV to spare" {
        set r [res ota_ac_${c}_sch]
        dict for {k v} $r {
            if {[string match vsat_* $k]} { ilma::expect {$v > 0.05} "$k = $v V" }
        }
        ilma::expect {abs([dict get $r vocm_meas] - 1.65) < 0.02} "output common mode [dict get $r vocm_meas]"
    }
}
ilma::test "ota rows: gain and phase margin recorded at every corner on both views" {
    ilma::spec::load
    foreach row {ota_gain ota_pm} {
        foreach c [dict get [ilma::spec::row $row] corners] {
            foreach v [dict get [ilma::spec::row $row] views] {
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
            set rec [record ota_gain $c $view]
            ilma::expect {$rec == [dict get $r a_min_db]} "ota_gain record $rec dB, the swing's least gain [dict get $r a_min_db] dB"
            # the curve for the plot: the whole swing, its least gain the figure's
            set rows [ilma::csv_read [ilma::root build ota res ota_swing_${c}_$view.csv]]
            ilma::expect {abs([dict get [lindex $rows 0] vod_target] + $gs) < 1e-9 && abs([dict get [lindex $rows end] vod_target] - $gs) < 1e-9} "curve from [dict get [lindex $rows 0] vod_target] to [dict get [lindex $rows end] vod_target] V"
            set m [tcl::mathfunc::min {*}[lmap x $rows {dict get $x gain_db}]]
            ilma::expect {$m == [dict get $r a_min_db]} "curve minimum $m dB, recorded [dict get $r a_min_db] dB"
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
ilma::test "ota mc: offset sigma against Pelgrom's estimate from the kit's coefficients" {
    # 30 samples estimate a sigma to about 13 %; 35 % still catches a factor of 2
    set s [dict get [res ota_mc_tt_sch] vos_sigma]
    ilma::expect {[ilma::agree $s [hand vos_sigma] 0.35 rel]} "MC sigma $s V, hand [hand vos_sigma] V"
}
ilma::test "ota tt: supply current against the sizing's branch currents" {
    set i [dict get [res ota_ac_tt_sch] ivdd]
    ilma::expect {[ilma::agree $i [hand ivdd] 0.02 rel]} "simulated $i A, sized [hand ivdd] A"
}

# --- the schematic-side planted fault -------------------------------------------------
# a schematic-side fault's record: caught, and failed at every corner of the gain row;
# returns the record for the fault's own checks
proc sch_fault {name} {
    set f [ilma::root build faults $name.txt]
    ilma::expect {[file exists $f]} "missing $f (make ota-faults-sim)"
    set r [ilma::results $f]
    ilma::expect {[dict get $r caught] == 1} "not caught: [ilma::slurp $f]"
    foreach c [dict get [ilma::spec::row ota_gain] corners] {
        ilma::expect {[dict exists $r verdict_$c] && [dict get $r verdict_$c] eq "fail"} "not failed at $c: [ilma::slurp $f]"
    }
    return $r
}
ilma::test "ota fault: cascode L cut to the minimum fails the gain row at every corner" {
    sch_fault lcas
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
}
ilma::test "ota mc: input offset sigma within its target at tt" {
    set s [dict get [res ota_mc_tt_sch] vos_sigma]
    ilma::expect {[target $s [param vos_sigma_max] max]} "sigma(Vos) $s V, target [param vos_sigma_max] V"
}
foreach c $corners {
    ilma::test "ota $c sch: noise: 20 Hz..10 kHz total, white floor, 1/f corner and shares" {
        set r [res ota_noise_${c}_sch]
        dict with r {}
        if {$c eq "tt"} { ilma::expect {[target $vn_band [param vn_band_max] max]} "noise $vn_band V, target [param vn_band_max] V" }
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
            ilma::expect {$cm_verdict eq "pass" && $cm_verdict eq [ota::cm_verdict $cm_err_last_max $cm_settle_cycles $cm_err_limit $cm_settle_limit]} \
                "$view: error $cm_err_last_max V (limit $cm_err_limit), settled from cycle $cm_settle_cycles (limit $cm_settle_limit)"
        }
    }
    ilma::test "ota $c sch: the CMFB loop's gain and phase margin by the probe" {
        set r [res ota_cmloop_${c}_sch]
        ilma::expect {[target [dict get $r pm_cm] [param pm_cm_min] min]} "CM loop phase margin [dict get $r pm_cm] deg, target [param pm_cm_min]"
        ilma::expect {[dict get $r t0_cm_db] > 20} "CM loop gain at DC [dict get $r t0_cm_db] dB"
    }
}
ilma::test "ota psrr: supply rejection at 1 kHz over the mismatch samples, recorded" {
    set r [res ota_psrr_tt_sch]
    ilma::expect {[dict get $r psrr_runs] >= 30} "[dict get $r psrr_runs] samples"
    ilma::expect {[dict get $r psrr_dm_min] > 40 && [dict get $r psrr_dm_min] <= [dict get $r psrr_dm_max]} "PSRR [dict get $r psrr_dm_min]..[dict get $r psrr_dm_max] dB"
    ilma::expect {[record psrr_1k tt sch] == [dict get $r psrr_dm_min]} "psrr_1k record, worst sample [dict get $r psrr_dm_min]"
}
ilma::test "ota fault: the CMFB's output opened fails the CMFB bench at every corner" {
    set r [sch_fault cmfb_open_sch]
    foreach c [dict get [ilma::spec::row ota_gain] corners] {
        ilma::expect {[dict get $r value_$c] > [param cm_err_max]} "error at $c [dict get $r value_$c]"
    }
}

# The PSRR bench's first mismatch sample again, from the same seed, by a .dc step of the
# supply (+-10 mV) in place of the 1 kHz .ac: at 1 kHz, far under every pole of the
# cell's differential path, the supply reaches the differential output as at DC. Within
# 1 dB; a factor of 2 is 6 dB. (The common mode is not held to this: its path runs
# through the bench's DC hold of the CMFB node, which acts at DC and fades by 1 kHz;
# the two differ by tens of dB there, which is why no common-mode PSRR is reported.)
ilma::test "ota psrr: the first sample's 1 kHz figures against a .dc step of the supply" {
    set src [ilma::root build run ota_psrr_tt_sch deck.cir]
    ilma::expect {[file exists $src]} "missing $src (make ota-sim)"
    set deck [ilma::slurp $src]
    set ctl ".control
setseed 13
reset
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
    set d [ilma::rundir ota_psrr_dccheck]
    ilma::write $d/deck.cir $deck
    ilma::spice $d deck.cir
    set r [ilma::results $d/res.txt]
    lassign [split [lindex [split [string trim [ilma::slurp [ilma::root build run ota_psrr_tt_sch mc.txt]]] \n] 0]] k dm
    ilma::expect {[ilma::agree [dict get $r ac_dm] $dm 0.01]} "the same seed gave [dict get $r ac_dm] dB, the bench's sample 0 $dm dB"
    ilma::expect {[ilma::agree [dict get $r dc_dm] $dm 1.0]} "differential: .dc [dict get $r dc_dm] dB, .ac at 1 kHz $dm dB"
}
