#!/usr/bin/env tclsh
# Writes the OTA core's datasheet (markdown) from the latest results under build/:
#   tclsh ota/ota_datasheet.tcl ?OUT?
# Without OUT it writes the committed ota/ota_datasheet.md only from a complete full-form
# build (`make`: every corner of the spec table on both views, the full Monte Carlo run
# count); from anything less, a short `make test` run above all, it writes
# build/ota/ota_datasheet.md and says why, so the committed copy never shows a partial run.
# Every figure is read from a result file; a step that has not run shows as "not run".
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [ilma::root ota ota_checks.tcl]
source [ilma::root ota ota_files.tcl]

namespace eval ds {}

# The full form's Monte Carlo run count: MC_RUNS of FORM=full in the Makefile, its one home.
proc ds::full_runs {{makefile {}}} {
    if {$makefile eq ""} { set makefile [ilma::root Makefile] }
    set re {ifeq\s+\(\$\(FORM\),short\)\s*\n\s*MC_RUNS\s*:?=\s*\d+\s*\n\s*else\s*\n\s*MC_RUNS\s*:?=\s*(\d+)}
    if {![regexp $re [ilma::slurp $makefile] -> n]} {
        error "$makefile: no MC_RUNS for FORM=full in an ifeq (\$(FORM),short) ... else block"
    }
    return $n
}

# What the results in resdir lack for a complete full-form datasheet, as short phrases;
# empty when nothing is missing.
proc ds::missing {resdir {makefile {}}} {
    set miss {}
    set partial {}
    foreach c [ilma::spec::corners full] {
        set have 1
        foreach v {sch pex} {
            foreach b {ac dc loop tran swing slew} {
                if {![file exists [file join $resdir ota_${b}_${c}_$v.txt]]} { set have 0 }
            }
        }
        if {!$have} { lappend partial $c }
    }
    if {[llength $partial]} { lappend miss "no complete results at [join $partial {, }]" }
    set full [full_runs $makefile]
    set mc [file join $resdir ota_mc_tt_sch.txt]
    if {![file exists $mc]} {
        lappend miss "no Monte Carlo run"
    } else {
        set r [ilma::results $mc]
        set n [expr {[dict exists $r mc_runs] ? [dict get $r mc_runs] : "?"}]
        if {$n ne $full} { lappend miss "Monte Carlo of $n runs where the full form has $full" }
    }
    return $miss
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} return

ilma::main ota_datasheet.tcl {
    ilma::spec::load
    if {[llength $argv] > 1} { error "usage: tclsh ota/ota_datasheet.tcl ?OUT? (got: $argv)" }
    if {[llength $argv]} {
        set out [lindex $argv 0]
        set said "wrote $out"
    } elseif {[llength [set miss [ds::missing [ilma::root build ota res]]]]} {
        set out [ilma::root build ota ota_datasheet.md]
        set said "ota_datasheet: wrote build/ota/ota_datasheet.md, not the committed ota/ota_datasheet.md: build/ holds no complete full-form run ([join $miss {; }]; make writes one)"
    } else {
        set out [ilma::root ota ota_datasheet.md]
        set said "wrote $out"
    }
    # every corner that has run (make runs the full form, make test the short one)
    set corners {}
    foreach c [ilma::spec::corners full] {
        if {[file exists [ilma::root build ota res ota_ac_${c}_sch.txt]]} { lappend corners $c }
    }

    proc res {name} {
        set f [ilma::root build ota res $name.txt]
        expr {[file exists $f] ? [ilma::results $f] : [dict create]}
    }
    proc kv {file} {
        set f [ilma::root {*}$file]
        expr {[file exists $f] ? [ilma::results $f] : [dict create]}
    }
    proc fmt {d k {scale 1} {f %.2f}} {
        if {![dict exists $d $k]} { return "not run" }
        set v [dict get $d $k]
        if {![string is double -strict $v]} { return $v }
        format $f [expr {$v * $scale}]
    }

    set md "# OTA core datasheet\n\n"
    append md "Fully differential folded-cascode OTA, the core of the modulator's integrators\
    (ILMA, IHP SG13G2, 3.3 V devices). Written by `ota/ota_datasheet.tcl` from the results\
    of `make`; the figures are the simulator's, each checked by an independent simulation.\n\n"

    append md "## Function and pins\n\n"
    append md "| pin | dir | function |\n|---|---|---|\n"
    foreach {p d f} {
        vdd inout "3.3 V supply" vss inout "ground"
        inp in "non-inverting input (raises outp)" inn in "inverting input"
        outp out "positive output" outn out "negative output"
        vbp in "gate of the PMOS tail and top current sources (bias)"
        vcp in "PMOS cascode gate (bias)" vcn in "NMOS cascode gate (bias)"
        cmfb in "gate of the NMOS folding sinks: the common-mode feedback control"
    } { append md "| $p | $d | $f |\n" }
    append md "\nIn this release the bias voltages and the CMFB control are pins that the benches\
    drive; the bias network and the switched-capacitor CMFB come next.\n\n"

    append md "**Input pair: PMOS.** A PMOS pair has lower 1/f noise than an NMOS pair of the\
    same area, which matters for a bridge readout whose band starts at DC; it folds into NMOS\
    cascodes, whose higher mobility puts the folding pole about ten times above the\
    unity-gain frequency; and it works with an input common mode in the lower half of the\
    supply (1.2 V here), where the switched-capacitor integrator puts it. Its bulk is tied to\
    vdd, so every PMOS shares one n-well; the body effect of a source about 1 V under the well\
    is taken as margin on the input common mode.\n\n"

    append md "## Sizing (from the device tables)\n\n"
    set sz [ilma::slurp [ilma::root ota ota_sizing.md]]
    regsub {^#[^\n]*\n\n} $sz {} sz
    append md "$sz\n"

    append md "## Benches\n\n"
    set pars {}
    foreach r [ota::params] {
        append md "- `[dict get $r name]` = [dict get $r value]: [dict get $r why]\n"
    }
    append md "\n`ota_tb_ac.sch`: open loop, differential AC, each output loaded by `cl` to ground\
    (the first integrator in its integrating phase: the second integrator's 0.25 pF sampling\
    capacitor, 0.5 pF in series with 1 pF from the first, wiring and comparator, rounded up);\
    a 1 GH unity loop holds the DC operating point, so offset from mismatch cannot rail the\
    outputs. `ota_tb_dc.sch`: open loop DC, gain by a central difference of +-10 uV.\
    `ota_tb_swing.sch`: a DC servo (ideal) holds the differential output at each of 101\
    targets across +-gain_swing (loop/loop_sizes.csv: the loop's largest state + 25 %)\
    and the incremental gain d vod / d vid is read along it: its least value is the spec\
    row; a wider sweep finds where the gain falls 20 dB under its centre.\
    `ota_tb_slew.sch`: the first integrator of the loop in its integrating phase (cs1,\
    ci1, cs2 from loop/loop_sizes.csv) given the loop's largest step at once.\
    `ota_tb_loop.sch`: unity feedback with a Middlebrook probe in each path (loop gain, phase\
    margin at beta = 1) and a driven transient for the average supply current. The benches\
    bias the cell with replicas of M9, M7, M5, M3 fed by ideal currents and an ideal CMFB\
    around the sink replica; the cascode replicas stand on ideal sources of `vmp` / `vmn`.\n\n"

    append md "Corners (spec/spec.tcl):\n\n| corner | MOS | CAP | temperature | VDD |\n|---|---|---|---|---|\n"
    foreach c $corners {
        set cd [ilma::spec::corner $c]
        append md "| $c | [dict get $cd mos] | [dict get $cd cap] | [dict get $cd temp] C | [dict get $cd vdd] V |\n"
    }

    append md "\n## Figures at each corner, before (sch) and after (pex) extraction\n\n"
    set lines {
        {"least incremental gain over the swing (dB)" a_min_db swing 1 %.2f "spec row ota_gain"}
        {"swing it is taken over (V, differential, +-)" gain_swing swing 1 %.2f "loop_sizes.csv"}
        {"incremental gain at vod = 0, servo (dB)" a_0_db swing 1 %.2f ""}
        {"output limit: gain 20 dB under its centre (V, differential)" vod_lim swing 1 %.2f "behavioural view's clip"}
        {"DC gain, .ac at 1 Hz (dB)" a0_db ac 1 %.2f "check of the servo at vod = 0"}
        {"DC gain, .dc difference (dB)" a0_fd_db dc 1 %.2f "check of the .ac gain"}
        {"loop gain at DC, beta = 1 (dB)" t0_db loop 1 %.2f "check of the .ac gain"}
        {"unity-gain frequency (MHz)" ugf ac 1e-6 %.2f ""}
        {"loop-gain crossover (MHz)" ugf_lg loop 1e-6 %.2f "check of the UGF"}
        {"phase margin (deg)" pm ac 1 %.1f "spec row ota_pm"}
        {"phase margin, loop-gain probe (deg)" pm_lg loop 1 %.1f "check of the phase margin"}
        {"supply current, op (uA)" ivdd ac 1e6 %.2f ""}
        {"supply current, transient average (uA)" itran tran 1e6 %.2f "check of the current"}
        {"slew rate, first integrator's largest step (V/us)" sr slew 1e-6 %.1f "behavioural view's slew"}
        {"settling to 0.1 % of that step (ns)" t_settle_01 slew 1e9 %.1f "the loop gives t_settle"}
        {"error left at t_settle (relative)" err_tsettle slew 1 %.1e ""}
    }
    foreach v {sch pex} {
        append md "[dict get {sch "Schematic (xschem netlist):" pex "Extracted layout (Magic, R and C):"} $v]\n\n"
        append md "| figure | role | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
        foreach l $lines {
            lassign $l label key bench scale f note
            append md "| $label | $note | "
            foreach c $corners { append md "[fmt [res ota_${bench}_${c}_$v] $key $scale $f] | " }
            append md "\n"
        }
        append md "\n"
    }

    append md "### Against the specification\n\n| row | limit (brief) | corner/view | value | verdict |\n|---|---|---|---|---|\n"
    foreach e [ilma::spec::evaluate] {
        if {[dict get $e row] ni {ota_gain ota_pm}} continue
        set rw [ilma::spec::row [dict get $e row]]
        set lim "[expr {[dict get $rw sense] eq "min" ? ">=" : "<="}] [dict get $rw limit] [dict get $rw unit] ([dict get $rw brief])"
        set v [dict get $e value]
        if {[string is double -strict $v]} { set v [format %.2f $v] }
        append md "| [dict get $e row] | $lim | [dict get $e corner]/[dict get $e view] | $v | [dict get $e status] |\n"
    }

    append md "\n### Independent checks\n\n| figure | check | tolerance | why |\n|---|---|---|---|\n"
    foreach chk $::ota_checks {
        lassign $chk fig fb cfig cb tol mode why
        append md "| $fig ($fb) | $cfig ($cb) | [expr {$mode eq "rel" ? "[expr {$tol*100}] %" : $tol}] | $why |\n"
    }

    append md "\n## Monte Carlo (mismatch sections, tt, fixed seed)\n\n"
    set mc [res ota_mc_tt_sch]
    append md "| runs | Vos mean (mV) | Vos sigma (mV) | max abs Vos (mV) | least gain over the swing: mean (dB) | sigma (dB) | worst (dB, spec row) | gain at vod = 0: mean (dB) | worst (dB) | current mean (uA) | current sigma (uA) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    append md "| [fmt $mc mc_runs 1 %d] | [fmt $mc vos_mean 1e3] | [fmt $mc vos_sigma 1e3] | [fmt $mc vos_absmax 1e3] |\
    [fmt $mc amin_mean] | [fmt $mc amin_sigma 1 %.3f] | [fmt $mc amin_min] | [fmt $mc a0_mean] | [fmt $mc a0_min] | [fmt $mc ivdd_mean 1e6] | [fmt $mc ivdd_sigma 1e6 %.3f] |\n\n"
    append md "The offset is dominated by the folding sinks M3/M4: they are drawn at the kit's\
    minimum L so that the gain rests on the cascodes (a cascode built short must fail the\
    60 dB row, one of the brief's planted faults), and a minimum-length sink has a large\
    threshold mismatch and 1/f noise. The chopped OTA option of the next release removes\
    both; until then they are the price of a gain that the fault can move.\n\n"

    append md "## Layout\n\n"
    if {[file exists [ilma::root ota ota_layout.png]]} { append md "!\[OTA core layout\](ota_layout.png)\n\n" }
    append md "| check | result |\n|---|---|\n"
    set size "not run"
    set lf [ilma::root build ota layout.txt]
    if {[file exists $lf]} { regexp -line {^area_um (.*)$} [ilma::slurp $lf] -> size }
    append md "| cell size (um) | $size |\n"
    foreach {f k what} {
        {build ota drc.txt} drc_count "KLayout DRC, main and extra rules, density off: violations"
        {build ota lvs.txt} lvs "KLayout LVS against the xschem netlist, pins and sizes"
        {build ota ring.txt} ring "guard rings closed around every gate"
        {build ota pex.txt} pex "Magic extraction with R and C"
    } {
        set d [kv $f]
        append md "| $what | [expr {[dict exists $d $k] ? [dict get $d $k] : "not run"}] |\n"
    }

    append md "\n## Planted faults\n\nEach on a copy in its own run folder; CI fails unless its gate catches it.\n\n"
    append md "| fault | planted | gate | what the gate saw | caught |\n|---|---|---|---|---|\n"
    foreach f [lsort [glob -nocomplain [ilma::root build faults *.txt]]] {
        set t [ilma::slurp $f]
        set planted ""; set gate ""; set caught ""
        regexp -line {^planted (.*)$} $t -> planted
        regexp -line {^gate (\S+)} $t -> gate
        regexp -line {^caught (\S+)} $t -> caught
        set saw {}
        foreach {re} {{^(drc_count \d+)} {^(lvs \S+)} {^(value_\S+ \S+)}} {
            foreach {- m} [regexp -all -line -inline $re $t] { lappend saw $m }
        }
        set c [expr {[string is boolean -strict $caught] && $caught ? "yes" : "NO"}]
        append md "| [file rootname [file tail $f]] | $planted | $gate | [join $saw {, }] | $c |\n"
    }
    ilma::write $out $md
    puts $said
}
