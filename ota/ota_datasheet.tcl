#!/usr/bin/env tclsh
# Writes the OTA's datasheet (markdown): the top cell ota, made of ota_core, ota_bias and
# ota_cmfb, from the latest results under build/:
#   tclsh ota/ota_datasheet.tcl ?OUT?
# Without OUT it writes the committed ota/ota_datasheet.md only from a complete full-form
# build (`make`: every corner of the spec table, every bench on both views where it runs,
# the full Monte Carlo run count); from anything less, a short `make test` run above all,
# it writes build/ota/ota_datasheet.md and says why, so the committed copy never shows a
# partial run. Every figure is read from a result file; a step that has not run shows as
# "not run". The pictures (ota/ota_plots.tcl) go into plots/ beside the markdown: ota/plots
# for the committed copy, build/ota/plots for the build copy.
# Environment: ILMA_RES takes the bench results (ota_<bench>_<corner>_<view>.txt/.csv)
# from another folder than build/ota/res (the tests remove one there); OUT is then
# required, so a copy of the results can never write the committed datasheet. Layout,
# faults and spec records are read from build/ as always.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [ilma::root ota ota_checks.tcl]
source [ilma::root ota ota_files.tcl]

namespace eval ds {
    # benches on both views at every corner; cmloop breaks the net between two cells and
    # so runs on the schematic only (ota/ota.mk)
    variable benches {ac dc loop tran swing slew noise cmfb}
    variable sch_only {cmloop}
    # the benches that leave a curve beside their figures (the datasheet's pictures)
    variable curves {ac noise swing cmfb cmloop}
}

# The extraction's capacitance against the layout's own estimate (the sign-off's
# caps lines of build/ota/pex.txt): what the check holds, the total, the ten largest nets.
proc ds::pex_caps {t} {
    if {![regexp -line {^caps (\S+)$} $t -> v]} { return "\nThe extraction's capacitance: not checked.\n" }
    regexp -line {^caps_limits net (\S+) (\S+) total (\S+) (\S+)$} $t -> nlo nhi tlo thi
    set md "\nThe extraction's parasitic capacitance (its C cards, a coupling counted on both of\
    its nets) is held against an estimate made from the GDS alone (`ota/pex_cap.py`: each\
    net's conductor areas, fringes and sidewalls in KLayout times the kit's nominal\
    coefficients from its Magic extraction rules), every net within $nlo..$nhi of its\
    estimate and the total within $tlo..$thi: **$v**."
    if {[regexp -line {^caps_total extracted (\S+) estimate (\S+) ratio (\S+)$} $t -> x e r]} {
        append md [format " In all %.0f fF extracted against %.0f fF estimated (ratio %.2f)." $x $e $r]
    }
    append md " The ten largest nets:\n\n| net | extracted (fF) | estimate (fF) | ratio |\n|---|---|---|---|\n"
    foreach {- nm x e r} [lrange [regexp -all -line -inline {^caps_net (\S+) extracted (\S+) estimate (\S+) ratio (\S+)$} $t] 0 49] {
        append md [format "| %s | %.1f | %.1f | %.2f |\n" $nm $x $e $r]
    }
    foreach {- w} [regexp -all -line -inline {^reason: (caps .*)$} $t] { append md "\n- $w" }
    return "$md\n"
}

# The folder of the bench results: ILMA_RES or build/ota/res.
proc ds::resdir {} {
    if {[info exists ::env(ILMA_RES)] && $::env(ILMA_RES) ne ""} { return [file normalize $::env(ILMA_RES)] }
    return [ilma::root build ota res]
}

# The full form's Monte Carlo run count: MC_RUNS of FORM=full in the Makefile, its one home.
proc ds::full_runs {{makefile {}}} {
    if {$makefile eq ""} { set makefile [ilma::root Makefile] }
    set re {ifeq\s+\(\$\(FORM\),short\)\s*\n\s*MC_RUNS\s*:?=\s*\d+\s*\n\s*else\s*\n\s*MC_RUNS\s*:?=\s*(\d+)}
    if {![regexp $re [ilma::slurp $makefile] -> n]} {
        error "$makefile: no MC_RUNS for FORM=full in an ifeq (\$(FORM),short) ... else block"
    }
    return $n
}

# The result files a corner of the full form needs: every bench's figures on each view
# where it runs, and the curve of each bench that leaves one.
proc ds::corner_files {c} {
    variable benches; variable sch_only; variable curves
    set out {}
    foreach v {sch pex} {
        foreach b $benches {
            lappend out ota_${b}_${c}_$v.txt
            if {$b in $curves} { lappend out ota_${b}_${c}_$v.csv }
        }
    }
    foreach b $sch_only {
        lappend out ota_${b}_${c}_sch.txt
        if {$b in $curves} { lappend out ota_${b}_${c}_sch.csv }
    }
    return $out
}

# What a corner lacks: the file names, empty when complete.
proc ds::lacks {resdir c} {
    lmap f [corner_files $c] { if {[file exists [file join $resdir $f]]} continue; set f }
}

# What the results in resdir lack for a complete full-form datasheet, as short phrases;
# empty when nothing is missing. (The phrases are the reason the build copy gives.)
proc ds::missing {resdir {makefile {}}} {
    set miss {}
    set partial {}
    foreach c [ilma::spec::corners full] {
        if {[llength [lacks $resdir $c]]} { lappend partial $c }
    }
    if {[llength $partial]} { lappend miss "no complete results at [join $partial {, }]" }
    set full [full_runs $makefile]
    # PSRR first, so that the Monte Carlo phrase stays the last (tests/test_firsthour.tcl
    # reads it there)
    foreach {b key what} {psrr psrr_runs PSRR mc mc_runs "Monte Carlo"} {
        set f [file join $resdir ota_${b}_tt_sch.txt]
        if {![file exists $f]} { lappend miss "no $what run"; continue }
        set r [ilma::results $f]
        set n [expr {[dict exists $r $key] ? [dict get $r $key] : "?"}]
        if {$n ne $full} { lappend miss "$what of $n runs where the full form has $full" }
        if {$b eq "mc" && ![file exists [file join $resdir ota_mc_tt_sch.csv]]} { lappend miss "no Monte Carlo samples (ota_mc_tt_sch.csv)" }
    }
    return $miss
}

# The corners that have run (the ac bench's schematic figures), in the spec's order.
proc ds::corners_run {resdir} {
    lmap c [ilma::spec::corners full] {
        if {![file exists [file join $resdir ota_ac_${c}_sch.txt]]} continue
        set c
    }
}

# Which run the results are, in words for titles: "short form: 3 corners, Monte Carlo
# 30 runs". full: nothing missing; short: exactly the short form's corners; else partial.
proc ds::run_desc {resdir} {
    set cs [corners_run $resdir]
    if {![llength [missing $resdir]]} {
        set form "full form"
    } elseif {$cs eq [ilma::spec::corners short]} {
        set form "short form"
    } else {
        set form "partial run"
    }
    set mcf [file join $resdir ota_mc_tt_sch.txt]
    set n ""
    if {[file exists $mcf]} { set n [expr {[dict exists [ilma::results $mcf] mc_runs] ? [dict get [ilma::results $mcf] mc_runs] : ""}] }
    set mc [expr {$n eq "" ? "Monte Carlo not run" : "Monte Carlo $n runs"}]
    return "$form: [llength $cs] corner[expr {[llength $cs] == 1 ? "" : "s"}], $mc"
}

# The path of `to` as seen from folder `from` (markdown image links).
proc ds::rel {from to} {
    set a [file split [file normalize $from]]
    set b [file split [file normalize $to]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    return [join [concat $up [lrange $b $i end]] /]
}

# The least, greatest and worst values the datasheet reports, each a procedure that
# tests/test_extremes.tcl holds on unequal inputs in both orders.
# The independent checks' largest difference: pairs {figure check where}, the difference
# abs, or rel (over the larger magnitude of the two). {difference where}; {} for no pair.
proc ds::largest_diff {pairs mode} {
    set worst ""; set at ""
    foreach p $pairs {
        lassign $p a b where
        set d [expr {$mode eq "rel" ? abs($a - $b) / max(abs($a), abs($b)) : abs($a - $b)}]
        if {$worst eq "" || $d > $worst} { set worst $d; set at $where }
    }
    if {$worst eq ""} { return {} }
    list $worst $at
}
# The value of the largest magnitude, with its sign: items {value where}. {value where};
# {} for none.
proc ds::largest_abs {items} {
    set worst ""; set at ""
    foreach it $items {
        lassign $it v where
        if {$worst eq "" || abs($v) > abs($worst)} { set worst $v; set at $where }
    }
    if {$worst eq ""} { return {} }
    list $worst $at
}
# The least value: items {value where}. {value where}; {} for none.
proc ds::least {items} {
    set low ""; set at ""
    foreach it $items {
        lassign $it v where
        if {$low eq "" || $v < $low} { set low $v; set at $where }
    }
    if {$low eq ""} { return {} }
    list $low $at
}
# The least and the greatest of a list of numbers: {least greatest}.
proc ds::span {l} { list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] }
# The rows of the planted faults' table: the OTA's own faults (ota::faults), in their
# order, each from dir/NAME.txt, "not run" where it is missing; any other file in dir
# (another block's fault) is not the OTA's and has no row.
proc ds::fault_rows {dir} {
    set md ""
    foreach {name side} [ota::faults] {
        set f [file join $dir $name.txt]
        if {![file exists $f]} { append md "| $name | $side | not run | | | not run |\n"; continue }
        set t [ilma::slurp $f]
        set planted ""; set gate ""; set caught ""
        # what the copy drew (a layout fault), else what its patch plants
        set r [ilma::results $f]
        set planted [expr {[dict exists $r drawn] ? [dict get $r drawn] : [expr {[dict exists $r planted] ? [dict get $r planted] : ""}]}]
        regexp -line {^gate (.*)$} $t -> gate
        regexp -line {^caught (\S+)} $t -> caught
        set saw {}
        foreach {- m} [regexp -all -line -inline {^(drc_count \d+|lvs \S+|drc_rule .*)$} $t] { lappend saw $m }
        if {[regexp -line {^lvs_reason: (device .*)$} $t -> first]} { lappend saw $first }
        foreach {- c v} [regexp -all -line -inline {^value_(\S+) (\S+)$} $t] {
            lappend saw "$c [expr {[string is double -strict $v] && $v == $v ? [format %.4g $v] : $v}]"
        }
        set ok [expr {[string is boolean -strict $caught] && $caught ? "yes" : "**NO**"}]
        append md "| $name | $side | $planted | $gate | [join $saw {; }] | $ok |\n"
    }
    return $md
}

# The fingerprint of what one bench run simulated (args as ota/ota.mk gives them to
# ota/ota_bench.tcl: BENCH_CORNER_VIEW, or BENCH CORNER VIEW RUNS): its result file's
# deck, or, for a run made before result files held one, that of the deck in its run
# folder; "not run" when neither is there.
proc ds::record_print {words resdir} {
    if {[llength $words] == 1} {
        set w [split $words _]
        set words [list [lindex $w 0] [join [lrange $w 1 end-1] _] [lindex $w end]]
    }
    lassign $words b c v
    set name ota_${b}_${c}_$v
    set f [file join $resdir $name.txt]
    if {[file exists $f]} {
        set r [ilma::results $f]
        if {[dict exists $r deck]} { return [dict get $r deck] }
    }
    set d [ilma::root build run $name]
    if {![file exists $f] || ![file exists [file join $d deck.cir]]} { return "not run" }
    if {$v ne "pex"} { return [ilma::deck_print $d {deck.cir .spiceinit}] }
    # on the extraction, the one in build/ must be the one the deck holds
    set pex [ilma::root build ota ota_pex.spice]
    if {![file exists $pex] || [catch {ota::pex_print_files $d [ilma::slurp [file join $d deck.cir]] [ilma::slurp $pex] [ota::hold_of $b]} files]} { return "not run" }
    ilma::deck_print $d $files
}

# The bench runs of FORM as `make` runs them now (ota/ota.mk), each {name args
# fingerprint}; tests/test_datasheet.tcl rebuilds each fingerprint from the committed
# sources (ota/ota_bench.tcl with ILMA_DECK_ONLY=1).
proc ds::record_rows {resdir form} {
    lmap r [ilma::records::make_runs {ota-sim ota-pexsim} ota/ota_bench.tcl $form] {
        lassign $r name args
        list $name $args [record_print $args $resdir]
    }
}
proc ds::records_section {rows form} {
    ilma::records::section $rows "The benches' figures above come from these runs of\
    `ota/ota_bench.tcl`, which `make` runs (`ota-sim` and `ota-pexsim` of `ota/ota.mk`, the\
    [expr {$form eq "full" ? "full form: every corner, Monte Carlo and PSRR at [full_runs] runs" : "$form form"}])\
    and `make ota-datasheet` reads[expr {$form eq "full" ? "; CI runs the short form only" : ""}]." 1
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} return

ilma::main ota_datasheet.tcl {
    ilma::spec::load
    if {[llength $argv] > 1} { error "usage: tclsh ota/ota_datasheet.tcl ?OUT? (got: $argv)" }
    set resdir [ds::resdir]
    set miss [ds::missing $resdir]
    if {[llength $argv]} {
        set out [file normalize [lindex $argv 0]]
        set said "wrote $out"
    } elseif {$resdir ne [ilma::root build ota res]} {
        error "ILMA_RES=$resdir: name OUT (a copy of the results never writes the committed datasheet)"
    } elseif {[llength $miss]} {
        set out [ilma::root build ota ota_datasheet.md]
        set said "ota_datasheet: wrote build/ota/ota_datasheet.md, not the committed ota/ota_datasheet.md: build/ holds no complete full-form run ([join $miss {; }]; make writes one)"
    } else {
        set out [ilma::root ota ota_datasheet.md]
        set said "wrote $out"
    }
    set here [file dirname $out]
    # the pictures beside the markdown, so that its links hold wherever it is written
    set plotdir [file join $here plots]
    exec tclsh [ilma::root ota ota_plots.tcl] -res $resdir $plotdir >@ stdout 2>@ stderr
    proc img {alt file} {
        upvar 1 here here
        if {![file exists $file]} { return "($alt: not run)\n\n" }
        return "!\[$alt\]([ds::rel $here $file])\n\n"
    }
    proc plot {alt name} {
        upvar 1 plotdir plotdir
        uplevel 1 [list img $alt [file join $plotdir $name.svg]]
    }

    set corners [ds::corners_run $resdir]
    set desc [ds::run_desc $resdir]
    set pv [dict create]
    set pwhy [dict create]
    foreach r [ota::params] {
        dict set pv [dict get $r name] [dict get $r value]
        dict set pwhy [dict get $r name] [dict get $r why]
    }

    proc res {name} {
        set f [file join [ds::resdir] $name.txt]
        expr {[file exists $f] ? [ilma::results $f] : [dict create]}
    }
    proc kv {args} {
        set f [ilma::root {*}$args]
        expr {[file exists $f] ? [ilma::results $f] : [dict create]}
    }
    proc fmt {d k {scale 1} {f %.2f}} {
        if {![dict exists $d $k]} { return "not run" }
        set v [dict get $d $k]
        if {![string is double -strict $v]} { return $v }
        format $f [expr {$v * $scale}]
    }
    proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }
    proc num {v} { expr {[string is double -strict $v] && $v == $v} }
    # si: 1e-6 -> "1 u" for prose (the parameter table's values)
    proc si {v unit} {
        foreach {p s} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
            if {abs($v) < $p * 999.5 || $s eq ""} { return "[format %.4g [expr {$v / $p}]] $s$unit" }
        }
    }

    set md "# OTA datasheet\n\n"
    append md "Fully differential folded-cascode OTA with its own bias network and a\
    switched-capacitor common-mode feedback: the amplifier of the modulator's integrators\
    (ILMA, IHP SG13G2, 3.3 V devices). Written by `ota/ota_datasheet.tcl` from the results\
    of `make`; every figure is the simulator's, read from a result file, and the main\
    figures are each checked by an independent simulation.\n\n"
    regsub {: (\d+ corners?)} $desc ": \\1 ([join $corners {, }])" shown
    append md "Results: $shown.\n\n"
    if {[llength $miss]} {
        # what the corners that ran lack (their curves, a bench on one view)
        set lack {}
        foreach c $corners { lappend lack {*}[ds::lacks $resdir $c] }
        append md "> **Not the committed datasheet.** The results lack what a complete full-form run\
        holds: [join $miss {; }][expr {[llength $lack] ? ". Missing at the corners that ran: [join $lack {, }]" : ""}].\
        The committed `ota/ota_datasheet.md` is written only from a complete `make`.\n\n"
    }

    # ------------------------------------------------------------------ pins
    set tt [ilma::spec::corner [lindex [ilma::spec::corners short] 0]]
    append md "## Function and pins\n\n"
    append md "| pin | dir | function |\n|---|---|---|\n"
    foreach {p d f} [list \
        vdd inout "supply, [dict get $tt vdd] V" vss inout "ground" \
        inp in "non-inverting input (raises outp)" inn in "inverting input" \
        outp out "positive output" outn out "negative output" \
        iref in "reference current, [si [dict get $pv iref] A] into the pin (the bias network's diode MB1 sinks it): every bias voltage is derived from it" \
        vocm in "output common-mode reference, [dict get $pv vocm] V (the loop's vcm); the CMFB holds (outp + outn)/2 there" \
        phi1 in "clock phase 1 (NMOS switches): the CMFB's switched capacitors are charged to vocm - vbn" \
        phi1b in "phase 1 inverted (PMOS switches of the vocm-side transmission gates)" \
        phi2 in "clock phase 2 (NMOS switches): the switched capacitors join the hold capacitors between outputs and cmfb" \
        phi2b in "phase 2 inverted (PMOS switches of the output-side transmission gates)" \
    ] { append md "| $p | $d | $f |\n" }
    set why_vicm ""
    regexp {\((.*)\)} [dict get $pwhy vicm] -> why_vicm
    append md "\nThe two phases are the loop's own non-overlapping clocks; the OTA needs no other\
    signal. The input common mode is set by the integrator around it (the benches hold\
    vicm = [dict get $pv vicm] V[expr {$why_vicm ne "" ? "; $why_vicm" : ""}]).\n\n"
    append md "**Input pair: PMOS.** A PMOS pair has lower 1/f noise than an NMOS pair of the\
    same area, which matters for a bridge readout whose band starts at DC; it folds into NMOS\
    cascodes, whose higher mobility keeps the folding pole well above the unity-gain\
    frequency; and it works with an input common mode in the lower half of the supply\
    ([dict get $pv vicm] V here), where the switched-capacitor integrator puts it. Its bulk is\
    tied to vdd, so every PMOS shares one n-well; the body effect is taken as margin on the\
    input common mode.\n\n"

    # ------------------------------------------------------------------ cells
    proc roles {cell} {
        set by [dict create]
        foreach r [ota::cell_rows $cell] { dict lappend by [dict get $r role] [dict get $r dev] }
        join [lmap {role devs} $by {string cat [join $devs { }] " ($role)"}] "; "
    }
    append md "## Cells\n\n"
    append md "### ota (top)\n\n"
    append md "The three cells wired: the bias network's four voltages (vbp, vcp, vcn, and vbn\
    for the CMFB) from the one current on iref; the CMFB's output cmfb on the core's fold\
    sinks; the outputs to the CMFB's sensing capacitors.\n\n"
    append md [img "ota: top schematic" [ilma::root ota svg ota.svg]]
    append md "### ota_core: folded cascode\n\n"
    append md "PMOS tail and input pair folding into NMOS sinks; NMOS and PMOS cascodes form the\
    outputs. The sinks' gate is the common-mode control (pin cmfb). Devices: [roles ota_core].\n\n"
    append md [img "ota_core schematic" [ilma::root ota svg ota_core.svg]]
    append md "### ota_bias: bias network\n\n"
    append md "Every gate bias from iref: NMOS mirrors of the reference diode feed one branch\
    per voltage; each branch ends in a replica of the devices it biases, so vbp sets the\
    PMOS sources' current, the cascode gates keep the sources and sinks at the Vds the\
    sizing chose, and vbn (a replica of the sinks) is the CMFB's reference. Devices:\
    [roles ota_bias].\n\n"
    append md [img "ota_bias schematic" [ilma::root ota svg ota_bias.svg]]
    append md "### ota_cmfb: switched-capacitor CMFB (Castello)\n\n"
    append md "The hold capacitors CC1, CC2 sit between each output and cmfb and sense the\
    output common mode. In phase 1 each switched capacitor CS1, CS2 is charged to\
    vocm - vbn; in phase 2 it is connected across its hold capacitor, so that cmfb settles,\
    over a few cycles, where the hold capacitors carry that same voltage: the output common\
    mode at vocm with the sinks' gate at vbn (their bias current). Transmission gates switch\
    the output and vocm side, NMOS switches the low cmfb and vbn side. Devices:\
    [roles ota_cmfb].\n\n"
    append md [img "ota_cmfb schematic" [ilma::root ota svg ota_cmfb.svg]]

    # ------------------------------------------------------------------ sizing
    append md "## Sizing (from the device tables)\n\n"
    set sz [ilma::slurp [ilma::root ota ota_sizing.md]]
    regsub {^#[^\n]*\n\n} $sz {} sz
    # its sections become subsections here
    regsub -all -line {^## } $sz {### } sz
    append md "$sz\n"

    # ------------------------------------------------------------------ benches
    append md "## Benches\n\n"
    append md "Parameters (`ota/ota_params.csv`, written by `ota/ota_size.tcl`):\n\n"
    foreach r [ota::params] {
        append md "- `[dict get $r name]` = [dict get $r value]: [dict get $r why]\n"
    }
    append md "\nEvery bench holds the top cell `ota` (its bias from iref, its CMFB clocked or\
    held as below) and runs at each corner on the schematic (xschem netlist) and on the\
    extracted layout (Magic, R and C; its capacitance held against the layout's own\
    estimate, see Layout), unless said otherwise.\n\n"
    foreach {tb benches text} {
        ac {ac} "Open loop, differential AC into `cl` per output (the loop's smallest load, the phase margin's worst case); a 1 GH unity loop holds the DC operating point, so offset from mismatch cannot rail the outputs: DC gain, unity-gain frequency, phase margin, supply current."
        dc {dc} "Open-loop DC transfer: the gain by a central difference of +-10 uV, the check of the AC gain."
        loop {loop tran} "Unity feedback with a Middlebrook probe in each path: the loop gain and its phase margin at beta = 1 (the check of the open loop's). The same drawing driven by a sine averages the supply current over whole periods (tran)."
        swing {swing mc} "A DC servo holds the differential output at each of 101 targets across +-gain_swing (loop/loop_sizes.csv) and the incremental gain d vod / d vid is read along it: its least value is the spec row ota_gain; a wider sweep finds where the gain falls 20 dB under its centre. With mismatch (mc) each sample runs the same servo sweep."
        slew {slew} "The first integrator of the loop in its integrating phase (cs1, ci1, cs2 from loop/loop_sizes.csv) given the loop's largest step at once: slew rate, settling to 0.1 %, the error left at t_settle."
        noise {noise} "Output noise with the inputs held by the DC loop, referred to the input: the spectrum, its white floor, the 1/f corner, the total in 20 Hz..10 kHz and each device's share."
        psrr {psrr} "Unity feedback with AC on the supply: the differential output's response, the worst of the Monte Carlo samples (a symmetric cell turns none of it differential); schematic, tt."
        cmfb {cmfb} "Unity feedback with the phases running: the output common mode starts cm_kick above vocm and the clocked CMFB brings it back; its error at the end of each phase, the cycle from which it stays inside cm_err_max."
        cmloop {cmloop} "The three cells with the CMFB loop broken between the CMFB's output and the sinks' gates by a probe, phase 2 held: the common-mode loop gain, its unity-gain frequency and phase margin. Schematic only (the extraction has no place to break the net)."
    } {
        append md "**`ota_tb_$tb.sch`** (bench[expr {[llength $benches] > 1 ? "es" : ""}] [join $benches {, }]): $text\n\n"
        append md [img "ota_tb_$tb" [ilma::root ota svg ota_tb_$tb.svg]]
    }
    append md "**The CMFB's DC hold.** The CMFB is switched-capacitor: in a DC or small-signal\
    analysis its node (cmfb, the sinks' gate) holds charge only and has no DC value. Every\
    bench but cmloop (whose drawing holds its own) gets, inside the OTA and only in its run\
    folder, a current source that pulls cmfb with 0.1 uS to the voltage the clocked CMFB\
    settles to, v(vbn) + (v(outp) + v(outn))/2 - v(vocm) (Castello's steady state: no charge\
    moves when the switched capacitors' voltage equals the hold capacitors'). It acts in the\
    operating point, the .dc sweeps, and the .ac and .noise analyses linearized around it,\
    where it touches the common mode only, below about 20 kHz. In the cmfb bench it lets go\
    after time 0 and the clocks act alone: that bench checks the steady state assumed here\
    against the clocked circuit (the independent check on vocm_meas below). 0.1 uS because\
    the off switches and the sinks' gates leak picoamperes, which a teraohm did not outpull,\
    and 1 uS failed one .dc sweep in 300 Monte Carlo samples.\n\n"

    append md "Corners (spec/spec.tcl):\n\n| corner | MOS | CAP | temperature | VDD |\n|---|---|---|---|---|\n"
    foreach c $corners {
        set cd [ilma::spec::corner $c]
        append md "| $c | [dict get $cd mos] | [dict get $cd cap] | [dict get $cd temp] C | [dict get $cd vdd] V |\n"
    }

    # ------------------------------------------------------------------ figures
    append md "\n## Figures at each corner, before (sch) and after (pex) extraction\n\n"
    # {label key bench scale format role} or a group heading {- text}; a bench that runs
    # on the schematic only has its rows in the schematic's table alone
    set lines {
        {- "open loop and gain over the swing"}
        {"least incremental gain over the swing (dB)" a_min_db swing 1 %.2f "spec row ota_gain"}
        {"swing it is taken over (V, differential, +-)" gain_swing swing 1 %.2f "loop_sizes.csv"}
        {"incremental gain at vod = 0, servo (dB)" a_0_db swing 1 %.2f ""}
        {"output limit: gain 20 dB under its centre (V, differential)" vod_lim swing 1 %.2f "behavioural view's clip"}
        {"DC gain, .ac at 1 Hz (dB)" a0_db ac 1 %.2f "check of the servo at vod = 0"}
        {"DC gain, .dc difference (dB)" a0_fd_db dc 1 %.2f "check of the .ac gain"}
        {"loop gain at DC, beta = 1 (dB)" t0_db loop 1 %.2f "check of the .ac gain"}
        {"unity-gain frequency into cl (MHz)" ugf ac 1e-6 %.2f ""}
        {"loop-gain crossover (MHz)" ugf_lg loop 1e-6 %.2f "check of the UGF"}
        {"phase margin (deg)" pm ac 1 %.1f "spec row ota_pm"}
        {"phase margin, loop-gain probe (deg)" pm_lg loop 1 %.1f "check of the phase margin"}
        {- "supply"}
        {"supply current, op, core and bias (uA)" ivdd ac 1e6 %.2f ""}
        {"supply current, transient average (uA)" itran tran 1e6 %.2f "check of the current"}
        {- "large signal"}
        {"slew rate, first integrator's largest step (V/us)" sr slew 1e-6 %.2f "behavioural view's slew"}
        {"settling to 0.1 % of that step (ns)" t_settle_01 slew 1e9 %.1f "the loop gives t_settle"}
        {"error left at t_settle (relative)" err_tsettle slew 1 %.1e ""}
        {- "noise (input-referred, differential)"}
        {"total in 20 Hz..10 kHz (uVrms)" vn_band noise 1e6 %.2f "target vn_band_max at tt"}
        {"total in 20 Hz..10 kHz, trapezoid (uVrms)" vn_band_trap noise 1e6 %.2f "check of the total"}
        {"white floor (nV/rtHz)" vn_white noise 1e9 %.1f ""}
        {"density at 1 kHz (nV/rtHz)" vn_1k noise 1e9 %.1f ""}
        {"density at 10 Hz (nV/rtHz)" vn_10 noise 1e9 %.0f ""}
        {"1/f corner (kHz)" f_corner noise 1e-3 %.1f "density^2 twice the floor's"}
        {- "common-mode feedback"}
        {"output common mode, DC hold (V)" vocm_meas ac 1 %.4f "small-signal benches"}
        {"output common mode, clocked steady state (V)" cm_hold_state cmfb 1 %.4f "check of the hold"}
        {"CM error after settling, largest of the last 4 phase ends (mV)" cm_err_last_max cmfb 1e3 %.1f "target cm_err_max"}
        {"CM error at the last phase end (mV)" cm_err_end cmfb 1e3 %.1f ""}
        {"cycles to settle inside cm_err_max (from a cm_kick start)" cm_settle_cycles cmfb 1 %.1f "target cm_settle_max"}
        {"CM loop gain at DC (dB)" t0_cm_db cmloop 1 %.1f ""}
        {"CM loop unity-gain frequency (MHz)" ugf_cm cmloop 1e-6 %.2f ""}
        {"CM loop phase margin (deg)" pm_cm cmloop 1 %.1f "target pm_cm_min"}
    }
    foreach v {sch pex} {
        append md "[dict get {sch "Schematic (xschem netlist):" pex "Extracted layout (Magic, R and C):"} $v]\n\n"
        append md "| figure | role | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
        foreach l $lines {
            if {[lindex $l 0] eq "-"} {
                append md "| *[lindex $l 1]* | |[string repeat " |" [llength $corners]]\n"
                continue
            }
            lassign $l label key bench scale f note
            if {$v eq "pex" && $bench in $ds::sch_only} continue
            append md "| $label | $note | "
            foreach c $corners { append md "[fmt [res ota_${bench}_${c}_$v] $key $scale $f] | " }
            append md "\n"
        }
        append md "\n"
    }
    append md "The CMFB loop probe breaks the net between two cells and runs on the schematic\
    only; the clocked CMFB bench runs on both views.\n\n"

    # ------------------------------------------------------------------ pictures
    append md "### Open loop: gain and phase\n\n"
    append md [plot "Open-loop Bode plot at every corner, sch solid, pex dashed" ota_bode]
    append md "### Gain over the output swing\n\n"
    append md [plot "Incremental gain over the output swing, with the ota_gain row's limit" ota_swing]
    append md "### Noise\n\n"
    append md [plot "Input-referred noise spectrum with the 20 Hz..10 kHz band and the 1/f corner" ota_noise]
    # each device's share of the band at the first corner, schematic (the bench's contrib)
    set c0 [lindex $corners 0]
    set nz [res ota_noise_${c0}_sch]
    if {[dict exists $nz vn_band]} {
        set tot [expr {[dict get $nz vn_band] ** 2}]
        append md "Share of the band's noise power by device ($c0, schematic; devices of at least 1 %):\n\n"
        append md "| devices | role | rms each (uV) | share of the power |\n|---|---|---|---|\n"
        set byrole [dict create]
        foreach r [ota::cell_rows ota_core] {
            dict lappend byrole [dict get $r role] [string tolower [dict get $r dev]]
        }
        set rows {}
        dict for {role devs} $byrole {
            set p 0.0
            set each {}
            foreach d $devs {
                if {![dict exists $nz vn_dev_$d]} continue
                set p [expr {$p + [dict get $nz vn_dev_$d] ** 2}]
                lappend each [dict get $nz vn_dev_$d]
            }
            if {![llength $each] || $p / $tot < 0.01} continue
            lappend rows [list $p [string toupper [join $devs { }]] $role [format %.2f [expr {[lindex $each 0] * 1e6}]] [format "%.0f %%" [expr {100.0 * $p / $tot}]]]
        }
        foreach r [lsort -real -decreasing -index 0 $rows] {
            lassign $r - devs role each share
            append md "| $devs | $role | $each | $share |\n"
        }
        append md "\n"
    }
    append md "### Common-mode feedback\n\n"
    append md [plot "Output common-mode error at the end of each phase from a start cm_kick off" ota_cm_settle]
    append md [plot "CMFB loop gain and phase by the probe" ota_cm_loop]

    # ------------------------------------------------------------------ targets
    append md "### Design targets (ota/ota_params.csv)\n\n"
    append md "| target | limit | corner/view | value | verdict |\n|---|---|---|---|---|\n"
    # name, bench, key, where it is held, display scale, unit, sense
    set targets {
        vos_sigma_max mc vos_sigma {tt/sch} 1e3 mV max
        vn_band_max noise vn_band {tt/sch tt/pex} 1e6 uVrms max
        pm_cm_min cmloop pm_cm sch 1 deg min
        cm_err_max cmfb cm_err_last_max {sch pex} 1e3 mV max
        cm_settle_max cmfb cm_settle_cycles {sch pex} 1 cycles max
    }
    foreach {name bench key where scale unit sense} $targets {
        if {![dict exists $pv $name]} continue
        set lim [dict get $pv $name]
        # the target's name and meaning once, on its first row
        set first 1
        set places {}
        foreach w $where {
            if {[string match */* $w]} { lappend places [split $w /]; continue }
            foreach c $corners { lappend places [list $c $w] }
        }
        foreach p $places {
            lassign $p c v
            set d [res ota_${bench}_${c}_$v]
            set val [get $d $key]
            if {![num $val]} {
                set shown "not run"; set verdict "not run"
            } else {
                set shown "[format %.4g [expr {$val * $scale}]] $unit"
                set ok [expr {$sense eq "max" ? $val <= $lim : $val >= $lim}]
                set verdict [expr {$ok ? "met" : "**missed**"}]
            }
            set op [expr {$sense eq "max" ? "<=" : ">="}]
            set what [expr {$first ? "`$name`: [regsub {^(design target|CMFB bench): } [dict get $pwhy $name] {}]" : ""}]
            set first 0
            append md "| $what | $op [format %.4g [expr {$lim * $scale}]] $unit | $c/$v | $shown | $verdict |\n"
        }
    }

    # ------------------------------------------------------------------ spec rows
    append md "\n### Against the specification\n\n| row | limit (brief) | corner/view | value | verdict |\n|---|---|---|---|---|\n"
    foreach e [ilma::spec::evaluate] {
        if {[dict get $e row] ni {ota_gain ota_pm psrr_1k}} continue
        set rw [ilma::spec::row [dict get $e row]]
        if {[dict get $rw limit] eq ""} {
            set lim "none: measured and printed"
        } else {
            set lim "[expr {[dict get $rw sense] eq "min" ? ">=" : "<="}] [dict get $rw limit] [dict get $rw unit] ([dict get $rw brief])"
        }
        set v [dict get $e value]
        if {[string is double -strict $v]} { set v "[format %.2f $v] [dict get $rw unit]" }
        if {[dict get $e status] eq "unmeasured"} { set v "not run" }
        append md "| [dict get $e row] | $lim | [dict get $e corner]/[dict get $e view] | $v | [dict get $e status] |\n"
    }

    # ------------------------------------------------------------------ checks
    append md "\n### Independent checks\n\nEach figure against a second simulation that measures\
    the same thing another way (`ota/ota_checks.tcl`, the tests' gates); the largest\
    difference over the corners and views that ran:\n\n"
    append md "| figure | check | tolerance | largest difference (corner/view) | within | why |\n|---|---|---|---|---|---|\n"
    foreach chk $::ota_checks {
        lassign $chk fig fb cfig cb tol mode why
        set pairs {}; set ok 1
        foreach v {sch pex} {
            foreach c $corners {
                set a [get [res ota_${fb}_${c}_$v] $fig]
                set b [get [res ota_${cb}_${c}_$v] $cfig]
                if {![num $a] || ![num $b]} continue
                lappend pairs [list $a $b $c/$v]
                if {![ilma::agree $a $b $tol $mode]} { set ok 0 }
            }
        }
        set n [llength $pairs]
        lassign [ds::largest_diff $pairs $mode] worst at
        if {!$n} {
            set shown "not run"; set within "not run"
        } else {
            set shown "[expr {$mode eq "rel" ? [format "%.2f %%" [expr {$worst * 100}]] : [format %.3g $worst]}] ($at)"
            set within [expr {$ok ? "yes ($n)" : "**NO**"}]
        }
        append md "| $fig ($fb) | $cfig ($cb) | [expr {$mode eq "rel" ? "[expr {$tol*100}] %" : $tol}] | $shown | $within | $why |\n"
    }

    # ------------------------------------------------------------------ Monte Carlo
    append md "\n## Monte Carlo (mismatch sections, tt, schematic, fixed seed)\n\n"
    set mc [res ota_mc_tt_sch]
    append md "| runs | Vos mean (mV) | Vos sigma (mV) | max abs Vos (mV) | least gain over the swing: mean (dB) | sigma (dB) | worst (dB, spec row) | gain at vod = 0: mean (dB) | worst (dB) | current mean (uA) | current sigma (uA) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    append md "| [fmt $mc mc_runs 1 %d] | [fmt $mc vos_mean 1e3] | [fmt $mc vos_sigma 1e3] | [fmt $mc vos_absmax 1e3] |\
    [fmt $mc amin_mean] | [fmt $mc amin_sigma 1 %.3f] | [fmt $mc amin_min] | [fmt $mc a0_mean] | [fmt $mc a0_min] | [fmt $mc ivdd_mean 1e6] | [fmt $mc ivdd_sigma 1e6 %.3f] |\n\n"
    append md [plot "Input offset histogram of the Monte Carlo samples with the Gaussian of the same mean and sigma and the target" ota_mc_vos]
    set hand [dict create]
    foreach r [ota::params [ilma::root ota ota_hand.csv]] { dict set hand [dict get $r name] [dict get $r value] }
    if {[num [get $mc vos_sigma]] && [num [get $mc mc_runs]]} {
        set n [get $mc mc_runs]
        append md "The sizing's hand estimate of the offset sigma (Pelgrom, the kit's coefficients,\
        `ota/ota_hand.csv`) is [format %.2f [expr {[dict get $hand vos_sigma] * 1e3}]] mV; a sigma\
        estimated from $n samples is known to about +-[format %.0f [expr {100.0 / sqrt(2.0 * ($n - 1))}]] %.\n\n"
        append md "Each sample's offset against the offset its own draws predict (every device's\
        drawn threshold, mobility, length and width deviation, read back from ngspice, times\
        its measured sensitivity; `ota/ota_offset.tcl`, 5 % gates): sigma ratio\
        [expr {[num [get $mc vos_pred_sigma]] ? [format %.4f [expr {[get $mc vos_sigma] / [get $mc vos_pred_sigma]}]] : "not run"}], rms difference\
        [fmt $mc vos_pred_rms 1e6 %.1f] uV. The linear sigma from the sensitivities is\
        [fmt $mc vos_lin_sigma 1e3 %.3f] mV (threshold [fmt $mc vos_lin_delvto 1e3 %.3f], mobility\
        [fmt $mc vos_lin_factuo 1e3 %.3f], length [fmt $mc vos_lin_l 1e3 %.3f], width\
        [fmt $mc vos_lin_w 1e3 %.3f] mV; the bias network and the CMFB move both sides alike),\
        the population's sigma that the samples estimate.\n\n"
    }
    append md "Supply rejection at 1 kHz (`ota_tb_psrr`, unity feedback, the same mismatch\
    sections; a symmetric cell rejects the supply perfectly, so the figure is the worst sample):\n\n"
    set ps [res ota_psrr_tt_sch]
    append md "| samples | differential PSRR, worst (dB, spec row psrr_1k) | best (dB) |\n|---|---|---|\n"
    append md "| [fmt $ps psrr_runs 1 %d] | [fmt $ps psrr_dm_min 1 %.1f] | [fmt $ps psrr_dm_max 1 %.1f] |\n\n"
    append md "The supply's common-mode path is not reported: at 1 kHz it runs through the\
    bench's DC hold of the CMFB node, which stands for the clocked CMFB at DC only (a .dc\
    step of the supply and the 1 kHz .ac disagree there by tens of dB, while the\
    differential figures agree within 0.1 dB: tests/test_ota.tcl).\n\n"

    # ------------------------------------------------------------------ layout
    append md "## Layout\n\n"
    append md [img "OTA layout: ota_core above, ota_bias and ota_cmfb below" [ilma::root ota ota_layout.png]]
    set lt [expr {[file exists [ilma::root build ota layout.txt]] ? [ilma::slurp [ilma::root build ota layout.txt]] : ""}]
    set ring [kv build ota ring.txt]
    set pex [kv build ota pex.txt]
    append md "| cell | size (um) | DRC violations (KLayout: main, extra and antenna rules; density off) | LVS against the xschem netlist | guard rings around every gate | extraction (Magic, R and C) |\n|---|---|---|---|---|---|\n"
    foreach cell {ota ota_core ota_bias ota_cmfb} {
        set size "not run"
        if {$cell eq "ota"} {
            regexp -line {^area_um (.*)$} $lt -> size
        } else {
            regexp -line "^cell $cell area_um (.*?)( magic_drc_count.*)?\$" $lt -> size
        }
        set sfx [expr {$cell eq "ota" ? "" : "_$cell"}]
        set drc [kv build ota drc$sfx.txt]
        set lvs [kv build ota lvs$sfx.txt]
        set rg [expr {[dict exists $ring ring_$cell] ? [dict get $ring ring_$cell] : "not run"}]
        if {$cell eq "ota"} {
            set px [expr {[dict exists $pex pex] ? [dict get $pex pex] : "not run"}]
        } else {
            set px "in the top's"
        }
        append md "| $cell | $size | [fmt $drc drc_count 1 %d] | [fmt $lvs lvs] | $rg | $px |\n"
    }
    if {[dict exists $pex devices]} {
        regexp -line {^(devices .*)$} [ilma::slurp [ilma::root build ota pex.txt]] -> counts
        set counts [join [lmap {k v} $counts {string cat $k " " $v}] ", "]
        append md "\nThe extraction: $counts; the net cmfb kept by name: [fmt $pex net_cmfb];\
        an operating point with the kit's models: [fmt $pex pex_op] (the benches then run on it as\
        the pex view).\n"
        append md [ds::pex_caps [ilma::slurp [ilma::root build ota pex.txt]]]
    }
    regexp -line {^place (.*)$} $lt -> place
    if {[info exists place]} { append md "\nPlacement in the top (cell origins, um): $place.\n" }

    # ------------------------------------------------------------------ faults
    append md "\n## Planted faults\n\nEach a patch (`tests/cases/faults/NAME.patch`, marked a\
    deliberate test bug) applied to a copy of the sources by `tests/faults.tcl`, whose own\
    flow runs the step that must catch it; CI fails unless its gate does. Schematic faults\
    are held by the bench that must fail at every corner of its row; layout faults by DRC\
    or LVS of the top.\n\n"
    append md "| fault | side | planted | gate | what the gate saw | caught |\n|---|---|---|---|---|---|\n"
    append md [ds::fault_rows [ilma::root build faults]]
    append md "\nThe schematic faults' values: lcas the least gain over the swing (dB) against\
    the ota_gain row; cmfb_open_sch the CMFB bench's error after settling (V) against\
    cm_err_max.\n\n"

    # ------------------------------------------------------------------ known limits
    append md "## Known limits\n\n"
    set lim {}
    set ac0 [res ota_ac_${c0}_sch]
    if {[dict exists $nz vn_band] && [num [get $ac0 gm_m3]] && [num [get $ac0 gm_m1]]} {
        set snk [expr {([get $nz vn_dev_m3] ** 2 + [get $nz vn_dev_m4] ** 2) / [dict get $nz vn_band] ** 2}]
        set gmid [expr {[get $ac0 gm_m3] / [get $ac0 ids_m3]}]
        set fc [dict get $nz f_corner]
        lappend lim "**Noise of the fold sinks.** The sinks M3/M4 run in weak inversion (gm/ID\
        [format %.1f $gmid] at $c0 in the operating point), as wide as their current allows at\
        twice the kit's minimum length: the length keeps their output resistance low enough that\
        a cascode cut to the minimum fails the gain row, the width lowers their 1/f noise and\
        offset; their noise current reaches the input multiplied by gm3/gm1 =\
        [format %.1f [expr {[get $ac0 gm_m3] / [get $ac0 gm_m1]}]] against the input pair's own,\
        so they carry [format %.0f [expr {100 * $snk}]] % of the band's noise power at $c0. The\
        white floor is [format %.1f [expr {[dict get $nz vn_white] * 1e9}]] nV/rtHz against the\
        sizing's hand figure of [format %.1f [expr {[dict get $hand vn_white] * 1e9}]] nV/rtHz, in\
        which the sinks' thermal noise comes first. [expr {$fc > 1e4 ? "The 1/f corner, [format %.1f [expr {$fc * 1e-3}]] kHz,\
        lies above the 10 kHz band: the band's [format %.1f [expr {[dict get $nz vn_band] * 1e6}]] uVrms\
        is mostly 1/f noise, which only chopping or larger devices would lower." : "The 1/f corner,\
        [format %.1f [expr {$fc * 1e-3}]] kHz, lies inside the 10 kHz band."}]"
    }
    # the clocked CMFB's own offset: its steady state against vocm, both views
    set offs {}; set items {}
    foreach v {sch pex} {
        foreach c $corners {
            set h [get [res ota_cmfb_${c}_$v] cm_hold_state]
            if {![num $h]} continue
            set o [expr {$h - [dict get $pv vocm]}]
            dict lappend offs $v $o
            lappend items [list $o $c/$v]
        }
    }
    lassign [ds::largest_abs $items] worst at
    if {$worst ne ""} {
        set rng {}
        foreach v {sch pex} {
            if {![dict exists $offs $v]} continue
            lassign [ds::span [dict get $offs $v]] lo hi
            lappend rng "[format %+.1f [expr {$lo * 1e3}]]..[format %+.1f [expr {$hi * 1e3}]] mV ($v)"
        }
        lappend lim "**Charge injection of the CMFB's switches.** The clocked CMFB holds the output\
        common mode off vocm by [join $rng {, }], the largest [format %+.1f [expr {$worst * 1e3}]] mV\
        at $at: the charge its minimum switches inject at each phase end, which the\
        small-signal benches' DC hold does not have. [expr {abs($worst) <= [dict get $pv cm_err_max] ? "It stays inside" : "It is **outside**"}]\
        cm_err_max ([format %.0f [expr {[dict get $pv cm_err_max] * 1e3}]] mV) and is taken from\
        the outputs' headroom."
    }
    set pms {}
    foreach v {sch pex} {
        foreach c $corners {
            set p [get [res ota_ac_${c}_$v] pm]
            if {[num $p]} { lappend pms [list $p $c/$v] }
        }
    }
    lassign [ds::least $pms] pmin pat
    if {$pmin ne ""} {
        set row [ilma::spec::row ota_pm]
        lappend lim "**Phase margin after extraction.** The least phase margin,\
        [format %.1f $pmin] deg at $pat into the loop's smallest load, is\
        [format %.1f [expr {abs($pmin - [dict get $row limit])}]] deg\
        [expr {$pmin >= [dict get $row limit] ? "above" : "**below**"}] the ota_pm row: the\
        extraction's wiring adds capacitance at the folding nodes and lowers the non-dominant\
        pole; a larger load only raises the margin."
    }
    if {[num [get $mc mc_runs]]} {
        set n [get $mc mc_runs]
        lappend lim "**Monte Carlo size.** Offset and gain spread come from $n samples at tt on the\
        schematic (sigma known to about +-[format %.0f [expr {100.0 / sqrt(2.0 * ($n - 1))}]] %); the\
        extraction's mismatch is not simulated."
    }
    if {![llength $lim]} { lappend lim "not run" }
    append md "[join $lim "\n\n"]\n"

    # ------------------------------------------------------------------ the run
    set form [expr {[llength $miss] ? "short" : "full"}]
    set rows [ds::record_rows $resdir $form]
    append md "\n[ds::records_section $rows $form]"

    ilma::write $out $md
    puts $said
}
