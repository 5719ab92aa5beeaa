#!/usr/bin/env tclsh
# The behavioural view's amplitude sweep against the reference loop's, and the view's
# datasheet (loop/beh_datasheet.md).
#
#   tclsh loop/loop_sweep.tcl ?-out FILE? ?-dir RECORDS?
# (sourced, it only defines sweep::*: tests/test_loop.tcl holds the committed datasheet
# against the parameters in force and the records with sweep::datasheet_check)
#
# Reads the full-form records that `make beh-full` leaves in build/loop/beh/full/a*/
# (each the behavioural view's bits and the reference loop's, same stimulus and noise
# samples), takes each one's spectrum (loop/spectrum.py), the peak SNDR, THD at -6 dBFS
# and the DR (loop::dr, a slope-1 fit) of both views, records the behavioural view's
# figures against the spec table (view beh; the binding rows want them on the
# extraction, so they stand beside the not-met list, not in place of it) and writes the
# datasheet. The committed copy is written only from a complete sweep of full records
# (BEH_FULL_AMPS in loop/beh.mk); anything less goes to build/loop/beh_datasheet.md.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
set here [file dirname [file normalize [info script]]]
source [file join $here beh_model.tcl]
source [file join $here dr.tcl]
source [file join $here loop_plot.tcl]
source [file join $here beh_run.tcl]

namespace eval sweep {}

# The amplitudes and the record length of the full form, from loop/beh.mk (their one home).
proc sweep::full_form {} {
    set t [ilma::slurp [ilma::root loop beh.mk]]
    if {![regexp -line {^BEH_FULL_AMPS\s*\?=\s*(.*)$} $t -> amps]} { error "loop/beh.mk: no BEH_FULL_AMPS" }
    if {![regexp -line {^BEH_FULL_N\s*:?=\s*(\d+)} $t -> n]} { error "loop/beh.mk: no BEH_FULL_N" }
    return [list [string trim $amps] $n]
}

# Every record under dir: a list of dicts {amp beh tcl cycles n bin}, beh and tcl the
# spectra (key -> value), in amplitude order.
proc sweep::records {dir} {
    set out {}
    foreach d [glob -nocomplain -type d -directory $dir a*] {
        if {![file exists [file join $d compare.txt]]} continue
        set r [ilma::results [file join $d run.txt]]
        set n [dict get $r n]; set bin [dict get $r bin]
        set cyc [dict get $r cycles]
        if {$cyc < $n} continue
        set skip [expr {$cyc - $n}]
        set b [loop::sndr [file join $d bits.txt] $n $bin $skip]
        set t [loop::sndr [file join $d tcl_bits.txt] $n $bin $skip]
        lappend out [dict create amp [dict get $r amp_dbfs] beh $b tcl $t cycles $cyc n $n bin $bin]
    }
    lsort -real -index 1 $out
}

# Why records are not the full form the committed datasheet is written from ("" when
# they are): an amplitude of BEH_FULL_AMPS missing, or a record shorter than BEH_FULL_N.
proc sweep::incomplete {recs} {
    lassign [full_form] famps fn
    set have [lmap r $recs {format %g [dict get $r amp]}]
    set missing {}
    foreach a $famps { if {[format %g $a] ni $have} { lappend missing $a } }
    set short [lsearch -all -inline -not -exact [lmap r $recs {dict get $r n}] $fn]
    if {![llength $missing] && ![llength $short]} { return "" }
    return "the sweep lacks [join $missing {, }] dBFS or holds records shorter than $fn points"
}

# The full sweep's records as `make beh-full` runs them now (loop/beh.mk), each
# {name args fingerprint}: the fingerprint of what the record in build/ simulated, or
# "not run". The committed datasheet carries them (ilma::records); tests/test_loop.tcl
# rebuilds each fingerprint from the committed sources (loop/beh_run.tcl -deck).
proc sweep::record_rows {} {
    lmap r [ilma::records::make_runs beh-full loop/beh_run.tcl] {
        lassign $r name args
        list $name $args [behrun::record_print [ilma::root $name]]
    }
}
proc sweep::records_section {rows} {
    ilma::records::section $rows "The sweep's figures above come from these records, which\
    `make` runs in its step `make beh-full` (BEH_FULL_AMPS of `loop/beh.mk`, with\
    `loop/beh_run.tcl`; about 16 min of one core each) and `make loop-sweep` reads; CI\
    does not run them."
}

# The datasheet's parameter table (its rows, one a line) for beh_params.csv (or FILE).
proc sweep::param_table {{file {}}} {
    set md ""
    dict for {k r} [loop::beh_rows $file] {
        set s [dict get $r source]
        set mark [expr {[string match bench:* $s] ? "" : " **(no bench yet: in the not-met list)**"}]
        append md "| `$k` | [format %.5g [dict get $r value]] | [dict get $r unit] | $s$mark |\n"
    }
    return $md
}

# The datasheet's sweep table (its rows, one a line) for records as sweep::records gives them.
proc sweep::sweep_table {recs} {
    set md ""
    foreach r $recs {
        set b [dict get $r beh]; set t [dict get $r tcl]
        append md [format "| %g | %.2f | %.2f | %+.2f | %.1f |\n" [dict get $r amp] [dict get $b sndr] [dict get $t sndr] \
            [expr {[dict get $b sndr] - [dict get $t sndr]}] [dict get $b thd]]
    }
    return $md
}

# Peak SNDR (and its amplitude), DR and THD at -6 dBFS of both views: a dict beh, tcl,
# each {peak apk dr thd} (thd "" without a -6 dBFS record).
proc sweep::figures {recs} {
    set out [dict create]
    foreach v {beh tcl} {
        set pairs [lmap r $recs {list [dict get $r amp] [dict get [dict get $r $v] sndr]}]
        lassign [loop::peak $pairs] peak apk
        set thd ""
        foreach r $recs { if {[dict get $r amp] == -6} { set thd [dict get [dict get $r $v] thd] } }
        dict set out $v [dict create peak $peak apk $apk dr [loop::dr $pairs] thd $thd]
    }
    return $out
}

# The datasheet's table of those figures (its rows) beside their spec rows.
proc sweep::figure_table {figs} {
    set md ""
    foreach {what k row} {"peak SNDR (dB)" peak sndr_peak "DR (dB)" dr dr "THD at -6 dBFS (dBc)" thd thd} {
        set rw [ilma::spec::row $row]
        set a [dict get $figs beh $k]; set b [dict get $figs tcl $k]
        set fa [expr {$a eq "" ? "not run" : [format %.2f $a]}]
        set fb [expr {$b eq "" ? "not run" : [format %.2f $b]}]
        append md "| $what | $fa | $fb | $row: [expr {[dict get $rw sense] eq "min" ? ">=" : "<="}] [dict get $rw limit] ([dict get $rw brief]), [dict get $rw kind] |\n"
    }
    return $md
}

# The table rows of a datasheet's text that start like a table's rows ("| `" for the
# parameters, "| -" or "| digit" for the sweep), in order.
proc sweep::Rows {text what} {
    # a parameter's row names it (no folder: the records table's rows name record folders)
    set re [dict get {params {^\| `[^`/]+` \|} sweep {^\| -?[\d.]+ \|} figures {^\| (peak SNDR|DR|THD at) }} $what]
    set out {}
    foreach l [split $text \n] { if {[regexp $re $l]} { lappend out $l } }
    return $out
}

# A datasheet's text held against what it must show: its parameter table is the one the
# parameter file in force gives (params, "" for loop/beh_params.csv), row for row; and
# when recs holds records (sweep::records of the run's build/loop/beh/full), its sweep
# table is theirs, row for row (every printed digit: amplitude, both SNDRs, their
# difference, THD), and so is the table of peak SNDR, DR and THD (ilma::spec::load
# first). A list of problems, one per row that differs, is missing or is extra.
proc sweep::datasheet_check {text {params {}} {recs {}}} {
    set bad {}
    set pairs [list params [split [string trimright [param_table $params] \n] \n]]
    if {[llength $recs]} {
        lappend pairs sweep [split [string trimright [sweep_table $recs] \n] \n]
        lappend pairs figures [split [string trimright [figure_table [figures $recs]] \n] \n]
    }
    foreach {what want} $pairs {
        set have [Rows $text $what]
        set n [expr {max([llength $have], [llength $want])}]
        for {set i 0} {$i < $n} {incr i} {
            set h [lindex $have $i]; set w [lindex $want $i]
            if {$h eq $w} continue
            if {$h eq ""} { lappend bad "$what table: row [expr {$i + 1}] missing, wanted \"$w\""; continue }
            if {$w eq ""} { lappend bad "$what table: an extra row \"$h\""; continue }
            lappend bad "$what table, row [expr {$i + 1}]: \"$h\", wanted \"$w\""
        }
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
ilma::main loop_sweep.tcl {
    set out ""
    set dir [ilma::root build loop beh full]
    set args $argv
    while {[llength $args]} {
        set args [lassign $args o v]
        switch -- $o {
            -out { set out [file normalize $v] }
            -dir { set dir [file normalize $v] }
            default { error "usage: tclsh loop/loop_sweep.tcl ?-out FILE? ?-dir RECORDS? (got: $argv)" }
        }
        if {$v eq ""} { error "$o needs a value" }
    }
    ilma::spec::load
    set recs [sweep::records $dir]
    if {[llength $recs] < 3} { error "[llength $recs] full records under $dir: run make beh-full" }
    if {$out eq ""} {
        set why [sweep::incomplete $recs]
        if {$why ne ""} {
            set out [ilma::root build loop beh_datasheet.md]
            puts "loop_sweep: writing $out, not the committed loop/beh_datasheet.md: $why (make beh-full)"
        } else {
            set out [ilma::root loop beh_datasheet.md]
        }
    }

    # figures of both views
    set figs [sweep::figures $recs]
    foreach v {beh tcl} {
        foreach k {peak apk dr thd} { set ${k}($v) [dict get $figs $v $k] }
    }
    set src "behavioural view, tt, [dict get [lindex $recs 0] n]-point records, seed 1"
    ilma::spec::record sndr_peak tt beh [format %.2f $peak(beh)] "$src: mean of three neighbouring amplitudes around $apk(beh) dBFS"
    ilma::spec::record sndr_stretch tt beh [format %.2f $peak(beh)] $src
    ilma::spec::record dr tt beh [format %.2f $dr(beh)] "$src: slope-1 fit (loop::dr)"
    if {$thd(beh) ne ""} { ilma::spec::record thd tt beh [format %.2f $thd(beh)] "$src: at -6 dBFS" }

    # the plot
    set pdir [ilma::root build loop sweep]
    file mkdir $pdir
    set plot [file join $pdir beh_sndr.svg]
    loop::plot::views $plot $pdir $recs $dr(beh) $dr(tcl)
    set pics [file join [file dirname $out] plots]
    file mkdir $pics
    file copy -force $plot [file join $pics beh_sndr.svg]

    # the datasheet
    set S [loop::sizes]
    set md "# Behavioural view of the loop: datasheet\n\n"
    append md "The modulator's loop in Verilog-A (OpenVAF, loaded in ngspice) behind the pins the\
    transistor modulator will have: `loop/dsm_beh.sch` with the symbol `loop/dsm_beh.sym`.\
    Ideal switches and capacitors are allowed in this view; it is a model, never a signed-off\
    block. Written by `loop/loop_sweep.tcl` from the records of `make beh-full`.\n\n"
    append md "!\[The behavioural view\](dsm_beh.svg)\n\n"
    append md "## Pins\n\n| pin | dir | function |\n|---|---|---|\n"
    foreach {p d f} {
        vdd inout "3.3 V supply" vss inout "ground"
        inp in "non-inverting input" inn in "inverting input"
        vrefp in "positive reference (VDD for a ratiometric bridge)" vrefn in "negative reference (VSS)"
        vcm in "common mode of inputs, outputs and integrators" iref inout "reference current of the OTAs' bias"
        clk in "the 1.28 MHz clock; the view makes its phases" dout out "the bitstream, one bit a cycle"
    } { append md "| $p | $d | $f |\n" }
    append md "\n## What it models\n\n"
    append md "- two fully differential SC integrators with the capacitors of `loop/loop_sizes.csv`,\
    the resonator as its T network, bottom-plate sampling on the clock plan of the system note;\n"
    append md "- each OTA (`loop/va/dsm_ota.va`): finite gain (the least incremental gain over the\
    loop's swing), a transconductance and output capacitance giving the bench's unity-gain\
    frequency (GBW-limited settling), a current limit giving the bench's slew rate, and the\
    output swing where the bench's gain falls 20 dB;\n"
    append md "- the comparator (`loop/va/dsm_cmp.va`): latched at the end of phi1, with its offset;\n"
    append md "- kT/C of the first sampling capacitor and the OTAs' noise (white and 1/f), entered as\
    per-cycle samples from a seeded Tcl generator through XSPICE filesources (trnoise cannot\
    be seeded here), the same samples the reference loop takes.\n\n"
    append md "## Parameters (`loop/beh_params.csv`, collected from the transistor benches)\n\n"
    append md "| name | value | unit | source |\n|---|---|---|---|\n"
    append md [sweep::param_table]
    append md "\n## Against the reference loop\n\n"
    append md "CI holds the view against `loop::run` (tests/test_beh.tcl): the same bits for 256\
    cycles and states within 1 mV, noiseless and with noise; the planted fault (first\
    integrator's gain 10 % high) must fail that; and 4096-cycle noisy records whose SNDRs\
    agree within 1 dB.\n\n"
    append md "Full records, tt, the same noise samples in both, [dict get [lindex $recs 0] n] points on bin\
    [dict get [lindex $recs 0] bin] after [expr {[dict get [lindex $recs 0] cycles] - [dict get [lindex $recs 0] n]}] cycles of start-up:\n\n"
    append md "Below about -20 dBFS the harmonics sit under the noise, so THD there reads the noise\
    in the harmonics' bins. A single-bit loop's small-signal SNDR scatters by a few dB from\
    one amplitude to the next (idle patterns), in both views alike.\n\n"
    append md "| amplitude (dBFS) | SNDR, behavioural (dB) | SNDR, reference loop (dB) | difference (dB) | THD, behavioural (dBc) |\n|---|---|---|---|---|\n"
    append md [sweep::sweep_table $recs]
    append md "\n| figure | behavioural | reference loop | spec row (limit, brief) |\n|---|---|---|---|\n"
    append md [sweep::figure_table $figs]
    append md "\nThe binding rows are judged on the extracted transistor view; these are the\
    behavioural view's own figures, recorded as view `beh`.\n\n"
    append md "!\[SNDR against amplitude, both views\](plots/beh_sndr.svg)\n\n"
    append md "[sweep::records_section [sweep::record_rows]]\n"
    set bench [ilma::root build loop beh bench bench.txt]
    append md "## Run time (one ngspice thread; `make beh-bench`)\n\n"
    if {[file exists $bench]} {
        foreach l [split [string trimright [ilma::slurp $bench]] \n] { append md "    $l\n" }
    } else {
        append md "not run\n"
    }
    ilma::write $out $md
    puts "wrote $out"
    puts [format "peak SNDR beh %.2f tcl %.2f; DR beh %.2f tcl %.2f" $peak(beh) $peak(tcl) $dr(beh) $dr(tcl)]
}
}
