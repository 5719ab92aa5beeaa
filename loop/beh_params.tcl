#!/usr/bin/env tclsh
# Collects the behavioural view's parameters from the transistor benches' records into
# loop/beh_params.csv. Nothing here is typed in: each value is a bench record (or a
# quantity derived from records of one bench), named in the row's source column as
#   bench:BENCH@CORNER/VIEW:KEY[,KEY...]
# so that tests/test_loop.tcl can derive it again and hold the file against it. A
# parameter whose bench does not exist yet carries the loop budget's figure and names it,
# "budget:FILE:KEY", and compare holds it to that figure: spec/spec.tcl names this file,
# and every such row stands in the not-met list until its bench exists.
#
#   tclsh loop/beh_params.tcl ?-out FILE? ?-res DIR?
# (default: loop/beh_params.csv from build/ota/res, the typical corner's schematic view)
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] loop_files.tcl]

namespace eval loop::beh {
    # the behavioural view is the typical loop: typical corner, schematic view
    variable corner tt
    variable view sch
}

# The records of one bench run: key -> value (ilma::results format).
proc loop::beh::record {resdir bench} {
    variable corner; variable view
    set f [file join $resdir ota_${bench}_${corner}_${view}.txt]
    if {![file exists $f]} { error "no bench record $f (run: make ota-sim)" }
    return [ilma::results $f]
}

proc loop::beh::key {rec bench k} {
    if {![dict exists $rec $k]} { error "bench record ota_$bench has no $k" }
    return [dict get $rec $k]
}

proc loop::beh::src {bench keys} {
    variable corner; variable view
    return "bench:ota_$bench@$corner/$view:[join $keys ,]"
}

# The load each output of the slew bench (the first integrator's largest step) carries
# while it slews: cs2, the OTA's own cout, and ci1 in series with cs1 and the input's
# gate capacitance cin.
proc loop::beh::slew_load {cs1 ci1 cs2 cout cin} {
    expr {$cs2 + $cout + $ci1 * ($cs1 + $cin) / ($ci1 + $cs1 + $cin)}
}

# Every parameter as {name value unit source why}, from the records in resdir.
proc loop::beh::derive {resdir} {
    set rows {}
    set sw [record $resdir swing]
    set ac [record $resdir ac]
    set sl [record $resdir slew]
    set sz [loop::sizes]

    # gain: the least incremental gain over the loop's swing, the gain an integrator sees
    set a [expr {pow(10.0, [key $sw swing a_min_db] / 20.0)}]
    lappend rows [list ota_a0 $a V/V [src swing a_min_db] "minimum incremental gain over +-[key $sw swing gain_swing] V differential"]
    # unity-gain frequency into the ac bench's load
    lappend rows [list ota_ugf [key $ac ac ugf] Hz [src ac ugf] "unity-gain frequency with the ac bench's load ota_cl"]
    lappend rows [list ota_cl [key $ac ac cl] F [src ac cl] "the ac bench's load per output"]
    # The OTA's own output capacitance (junctions and overlaps of the output devices,
    # from the slew bench's operating point, and the CMFB's hold capacitor, which the
    # outputs drive in every phase): the model's single pole sees ota_cl + it.
    foreach k {cjd_m6 cgdol_m6 cjd_m8 cgdol_m8 cc cgg_m2 cgsol_m2 cgdol_m2 lp_cgbov_m2 cs1 ci1 cs2 sr} {
        set $k [key $sl slew $k]
    }
    set cout [expr {$cjd_m6 + $cgdol_m6 + $cjd_m8 + $cgdol_m8 + $cc}]
    lappend rows [list ota_cout $cout F [src slew {cjd_m6 cgdol_m6 cjd_m8 cgdol_m8 cc}] \
        "the OTA's own output capacitance per side: drain junctions and overlaps of the output devices and the CMFB's hold capacitor"]
    # slew: measured in the first integrator's configuration, where each output carries
    # sr Ceff / 2 into Ceff = cs2 + cout + ci1 in series with cs1 and the input's gate
    # capacitance; expressed as the slew rate that current gives into ota_cl + ota_cout,
    # the model's load
    set cin [expr {$cgg_m2 + $cgsol_m2 + $cgdol_m2 + $lp_cgbov_m2}]
    set ceff [slew_load $cs1 $ci1 $cs2 $cout $cin]
    set cl [key $ac ac cl]
    lappend rows [list ota_sr [expr {$sr * $ceff / ($cl + $cout)}] V/s \
        [src slew {sr cs1 ci1 cs2 cjd_m6 cgdol_m6 cjd_m8 cgdol_m8 cc cgg_m2 cgsol_m2 cgdol_m2 lp_cgbov_m2}] \
        "differential slew rate into ota_cl + ota_cout: the integrator bench's rate times its load over the model's"]
    # output swing: where the incremental gain has fallen 20 dB below its value at zero
    lappend rows [list ota_swing [key $sw swing vod_lim] V [src swing vod_lim] \
        "differential output where the incremental gain is 20 dB below its centre value"]

    # no bench of the comparator yet (item cmp_cell): the budget's figure, which the row claims
    # by name and compare holds it to; pending in the not-met list until the bench exists
    set vsrc "budget:loop/loop_sizes.csv:cmp_vos_sys"
    lappend rows [list cmp_vos [budget $vsrc] V $vsrc \
        "comparator offset: the budget's systematic offset of a symmetric latch; the loop tolerates [loop::get $sz cmp_vos_max loop_sizes.csv] V (loop_sizes.csv cmp_vos_max)"]
    # Noise, from the noise bench (input-referred, differential). The behavioural view
    # draws one value a cycle (loop/beh_noise.tcl): its white part must carry the OTA's
    # white floor as the integrator samples it, folded from the closed loop's bandwidth:
    # variance S pi/2 f_c, f_c = beta1 gm / (2 pi (cl1_phi2 + cout)) with gm = 2 pi
    # ota_ugf (ota_cl + ota_cout) as the model takes it; held a cycle, that is a density
    # sqrt(S pi f_c / fs) up to fs/2. Its 1/f part, kf = (ota_vn_1k^2 - ota_vn_white^2)
    # 1 kHz, must be the bench's: ota_vn_1k carries the bench's 1/f density at 1 kHz
    # (its density less its floor) over the sampled white part.
    set nz [record $resdir noise]
    set w [key $nz noise vn_white]
    set d1k [key $nz noise vn_1k]
    set fs [expr {1.0 / [loop::get $sz t_period loop_sizes.csv]}]
    set fc [expr {[loop::get $sz beta1 loop_sizes.csv] * [key $ac ac ugf] * ($cl + $cout) / ([loop::get $sz cl1_phi2 loop_sizes.csv] + $cout)}]
    set ws [expr {$w * sqrt(acos(-1) * $fc / $fs)}]
    lappend rows [list ota_vn_white $ws V/rtHz [src noise {vn_white}] \
        "OTA input-referred white noise as sampled once a cycle, differential: the bench's floor folded from the first integrator's closed-loop bandwidth ([format %.3g $fc] Hz with ota_ugf, ota_cl, ota_cout and loop_sizes.csv beta1, cl1_phi2)"]
    lappend rows [list ota_vn_1k [expr {sqrt($d1k ** 2 - $w ** 2 + $ws ** 2)}] V/rtHz [src noise {vn_1k vn_white}] \
        "OTA input-referred noise density at 1 kHz as the behavioural view holds it: the bench's 1/f density at 1 kHz and the sampled white part, differential"]
    return $rows
}

# The figure a budget source names, "budget:FILE:KEY" (FILE a name/value CSV of the
# repository, such as loop/loop_sizes.csv).
proc loop::beh::budget {src} {
    if {![regexp {^budget:([^:]+):(\w+)$} $src -> f k]} { error "source \"$src\" is not budget:FILE:KEY" }
    set path [ilma::root {*}[file split $f]]
    if {![file exists $path]} { error "source \"$src\": no file $f" }
    return [loop::get [loop::sizes $path] $k $f]
}

# The parameter file held against the records: a list of problems, empty when every
# row whose source is a bench record equals that record's value within rel (relative;
# the file keeps six digits), every row without a bench claims a budget figure
# (budget:FILE:KEY) and equals it within rel, and each row's source is the one derive
# gives it.
proc loop::beh::compare {file resdir {rel 1e-5}} {
    set problems {}
    set have [loop::beh_rows $file]
    if {[catch {derive $resdir} want]} { return [list $want] }
    set known {}
    foreach r $want {
        lassign $r n v u src
        lappend known $n
        if {![dict exists $have $n]} { lappend problems "$n: missing from $file"; continue }
        set h [dict get $have $n]
        if {[dict get $h source] ne $src} {
            lappend problems "$n: source \"[dict get $h source]\", the bench gives \"$src\""
            continue
        }
        if {![ilma::agree [dict get $h value] $v $rel rel]} {
            set what [expr {[string match bench:* $src] ? "the bench record gives" : "the budget figure it claims is"}]
            lappend problems "$n: [dict get $h value] in $file, $what $v"
        }
    }
    dict for {n h} $have {
        if {$n ni $known} { lappend problems "$n: no bench record or budget figure behind it (source [dict get $h source])" }
    }
    return $problems
}

# --- the behavioural OTA on the transistor OTA's benches ----------------------------------
# ota/ota_bench.tcl's view beh runs the loop's own dsm_ota card (loop::beh_ota_netlist)
# through the benches the parameters come from, by the same measurement code. Each
# figure is held against the parameter that sets it (the file in force) and against the
# transistor record that parameter names, so that a model, a card or loop::beh_values
# that does not do what its parameter says fails here, and so does a parameter file that
# drifted from its records:
#   a_min_db  least gain over the swing (swing)  20 log ota_a0; the record's a_min_db
#   vod_lim   output limit (swing, wide sweep)   ota_swing; the record's vod_lim
#   ugf       unity-gain frequency (ac)           ota_ugf; the record's ugf
#   sr        the integrator's slew rate (slew)   2 imax / Ceff, imax = ota_sr (ota_cl +
#             ota_cout) / 2 the model's current limit and Ceff its load in the bench
#             (slew_load without a gate capacitance); the record's sr times the
#             transistor's load over the model's (the same current)
# The phase margin is not held: the model has one pole (its margin is 90 degrees); what
# a second pole would change in the loop, the settling residual at the end of phi2, is
# below 1e-5 of the step in both views (tests/test_beh.tcl holds that).
namespace eval loop::beh {
    # Tolerances. a_min_db 0.01 dB: the model's gain is flat over the swing (it reads
    # 4e-5 dB from the record) and both sweeps take the same 101 points. vod_lim 0.04 V:
    # both limits are read on the wide sweep's 0.02 V steps, where a three-point
    # derivative reads an abrupt fall (the model's clamp) one step early: two steps (the
    # model reads 1.88 V for 1.90). ugf 1 %: the ac sweep's 40 points a decade,
    # interpolated (the model reads 0.03 % off). sr 5 %: the 20-80 % rate falls short of
    # 2 imax / Ceff where the tanh softens the end of slewing (the model reads 1.1 %
    # short); the planted 1.5 x and 1/1.5 x move it by tens of percent.
    variable ota_tol {a_min_db {0.01 abs} vod_lim {0.04 abs} ugf {0.01 rel} sr {0.05 rel}}
}

# The items of the gate: a list of {figure against value want tol mode}, from the view
# beh's records (ota_BENCH_tt_beh$tag.txt in resdir; tag one suffix for all, or a dict
# bench -> suffix), the parameter file in force (params, "" for loop/beh_params.csv) and
# the transistor records (ota_BENCH_tt_sch.txt).
proc loop::beh::ota_items {resdir {tag ""} {params ""}} {
    variable ota_tol
    set B [loop::beh_params $params]
    foreach b {swing ac slew} {
        # a bench's tag, or {DIR TAG}: its record in another folder (a planted copy's)
        set tg [expr {[llength $tag] > 1 ? [dict get $tag $b] : $tag}]
        set rd $resdir
        if {[llength $tg] == 2} { lassign $tg rd tg }
        set f [file join $rd ota_${b}_tt_beh$tg.txt]
        if {![file exists $f]} { error "no record $f (run: make beh-ota)" }
        set m($b) [ilma::results $f]
        set t($b) [record $resdir $b]
    }
    foreach k {ota_a0 ota_swing ota_ugf ota_sr ota_cl ota_cout} { set $k [loop::get $B $k beh_params.csv] }
    # the model's slew load in its own bench: the bench's capacitors and ota_cout, no gate
    set cb [slew_load [key $m(slew) slew cs1] [key $m(slew) slew ci1] [key $m(slew) slew cs2] $ota_cout 0.0]
    # the transistor's, as derive takes it
    set ts $t(slew)
    foreach k {cjd_m6 cgdol_m6 cjd_m8 cgdol_m8 cc cgg_m2 cgsol_m2 cgdol_m2 lp_cgbov_m2} { set $k [key $ts slew $k] }
    set ct [slew_load [key $ts slew cs1] [key $ts slew ci1] [key $ts slew cs2] \
        [expr {$cjd_m6 + $cgdol_m6 + $cjd_m8 + $cgdol_m8 + $cc}] [expr {$cgg_m2 + $cgsol_m2 + $cgdol_m2 + $lp_cgbov_m2}]]
    set items {}
    foreach {b k against want} [list \
        swing a_min_db "20 log ota_a0" [expr {20.0 * log10($ota_a0)}] \
        swing a_min_db "ota_swing@tt/sch a_min_db" [key $t(swing) swing a_min_db] \
        swing vod_lim ota_swing $ota_swing \
        swing vod_lim "ota_swing@tt/sch vod_lim" [key $t(swing) swing vod_lim] \
        ac ugf ota_ugf $ota_ugf \
        ac ugf "ota_ac@tt/sch ugf" [key $t(ac) ac ugf] \
        slew sr "ota_sr (ota_cl + ota_cout) / Ceff" [expr {$ota_sr * ($ota_cl + $ota_cout) / $cb}] \
        slew sr "ota_slew@tt/sch sr Ceff(sch) / Ceff" [expr {[key $ts slew sr] * $ct / $cb}]] {
        lassign [dict get $ota_tol $k] tol mode
        lappend items [list $k $against [key $m($b) $b $k] $want $tol $mode]
    }
    return $items
}

# The behavioural comparator's offset by its static decision bench (loop::beh_cmp_trip's
# vos) against cmp_vos of the parameter file in force: one item. 0.1 mV: the search
# resolves 1 uV and the model decides an exact zero +1 through a 1 uV tie, so a
# model honouring cmp_vos reads it within microvolts; a millivolt off is ten times past.
namespace eval loop::beh { variable cmp_tol 1e-4 }
proc loop::beh::cmp_items {vos {params ""}} {
    variable cmp_tol
    set want [loop::get [loop::beh_params $params] cmp_vos beh_params.csv]
    return [list [list cmp_vos "cmp_vos of [expr {$params eq "" ? "beh_params.csv" : [file tail $params]}]" $vos $want $cmp_tol abs]]
}

# The verdict on a list of items: one problem per item outside its tolerance.
proc loop::beh::judge {items} {
    set out {}
    foreach it $items {
        lassign $it k against v want tol mode
        if {![ilma::agree $v $want $tol $mode]} {
            # a figure that is no number (NaN, empty) is printed as it came
            foreach x {v want} { if {![catch {format %.6g [set $x]} f]} { set $x $f } }
            lappend out [format "%s: the behavioural view's bench gives %s, %s gives %s (tolerance %g%s)" \
                $k $v $against $want [expr {$mode eq "rel" ? 100 * $tol : $tol}] [expr {$mode eq "rel" ? " %" : ""}]]
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ilma::main beh_params.tcl {
        set out [ilma::root loop beh_params.csv]
        set res [ilma::root build ota res]
        set args $argv
        while {[llength $args]} {
            set args [lassign $args o]
            switch -- $o {
                -out { set args [lassign $args out]; set out [file normalize $out] }
                -res { set args [lassign $args res]; set res [file normalize $res] }
                default { error "unknown option \"$o\"; usage: tclsh loop/beh_params.tcl ?-out FILE? ?-res DIR?" }
            }
        }
        set t "name,value,unit,source,why\n"
        foreach r [loop::beh::derive $res] {
            lassign $r n v u s w
            append t [::csv::join [list $n [format %.6g $v] $u $s $w]] \n
        }
        ilma::update $out $t
        puts "wrote $out"
    }
}
