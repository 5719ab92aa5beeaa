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

# The probe itself, on a loop whose return ratio is known in closed form: transconductors
# 2 gm differential into R || C, the input side loaded by Cx, unity feedback. The
# current run matters here (Cx loads the x side), so a wrong Ti sign shows.
ilma::test "loop-gain probe: an ideal differential loop gives its analytic return ratio" {
    set d [ilma::rundir test_probe]
    ilma::write $d/lg.cir "* ideal loop
Gp 0 outp inp inn 1e-4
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
.control
op
[ilma::loopgain_ctl {Vpp Vpn} {Ipp Ipn} {inn inp} {outp outn} {dec 10 1 1G}]
let s = j(2*pi*frequency)
let texact = 2e-4/(1e-7 + s*1.3e-12)
let err = mag(t/texact-1)
let emax = vecmax(err)
echo \"emax \$&emax\" > res.txt
.endc
.end
"
    ilma::spice $d lg.cir
    set e [dict get [ilma::results $d/res.txt] emax]
    ilma::expect {$e < 1e-6} "largest relative error of T: $e"
}

# --- one source of sizes --------------------------------------------------------------
ilma::test "ota sizes: the committed sizes, params and report are ota_size.tcl's output" {
    ilma::kit
    set d [ilma::rundir test_ota_size]
    exec tclsh [ilma::root ota ota_size.tcl] -out $d
    foreach f {ota_sizes.csv ota_params.csv ota_hand.csv ota_sizing.md} { same_file [ilma::root ota $f] $d/$f }
}
ilma::test "ota sizes: the committed schematic and benches are the generators' output" {
    ilma::kit
    set d [ilma::rundir test_ota_sch]
    exec tclsh [ilma::root ota ota_sch.tcl] $d/ota.sch
    exec tclsh [ilma::root ota ota_tb.tcl] -out $d
    foreach f {ota.sch ota_tb_ac.sch ota_tb_dc.sch ota_tb_loop.sch} { same_file [ilma::root ota $f] $d/$f }
}

# device lines of a SPICE netlist: name -> {nets model w l ng}, W and L in um
proc devices {file} {
    set out [dict create]
    foreach line [split [ilma::slurp $file] \n] {
        if {![regexp -nocase {^[MX](M?\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> n d g s b model rest]} continue
        set p [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set p [string tolower $k] $v }
        proc um {v} { expr {[string map {u e-6 n e-9} $v] * 1e6} }
        set n [string toupper [regsub {^M(M\d+)$} $n {\1}]]
        dict set out $n [list [list $d $g $s $b] $model [um [dict get $p w]] [um [dict get $p l]] \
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
# ".tN" suffixes. Dummies (every terminal on one net) drop out; the fingers of a device
# are summed by their terminals, which the schematic's devices all differ in.
ilma::test "ota sizes: the layout (Magic extraction) holds every device of ota_sizes.csv" {
    set f [ilma::root build ota ota_pex.spice]
    ilma::expect {[file exists $f]} "missing $f (make ota-pex)"
    set got [dict create]
    foreach line [split [ilma::slurp $f] \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> d g s b model rest]} continue
        lassign [lmap n [list $d $g $s $b] {regsub {\.t\d+$} $n {}}] d g s b
        if {$d eq $g && $g eq $s} continue
        regexp {\mw=([0-9.]+)u} $rest -> w
        regexp {\ml=([0-9.]+)u} $rest -> l
        set key [list $model [format %.3f $l] $g [lsort [list $d $s]] $b]
        dict update got $key e {
            if {![info exists e]} { set e {0 0} }
            set e [list [expr {[lindex $e 0] + $w}] [expr {[lindex $e 1] + 1}]]
        }
    }
    set n 0
    foreach r [ota::sizes] {
        dict with r {
            set key [list $model [format %.3f $l] $g [lsort [list $d $s]] $b]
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

# --- simulations against the sizing script's hand figures ---------------------------
proc hand {k} {
    foreach r [ota::params [ilma::root ota ota_hand.csv]] {
        if {[dict get $r name] eq $k} { return [dict get $r value] }
    }
    error "no $k in ota_hand.csv"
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
ilma::test "ota fault: cascode L cut to the minimum fails the gain row" {
    set f [ilma::root build faults lcas.txt]
    ilma::expect {[file exists $f]} "missing $f (make ota-faults-sim)"
    ilma::expect {[dict get [ilma::results $f] caught] == 1} "not caught: [ilma::slurp $f]"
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
