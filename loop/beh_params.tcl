#!/usr/bin/env tclsh
# Collects the behavioural view's parameters from the transistor benches' records into
# loop/beh_params.csv. Nothing here is typed in: each value is a bench record (or a
# quantity derived from records of one bench), named in the row's source column as
#   bench:BENCH@CORNER/VIEW:KEY[,KEY...]
# so that tests/test_loop.tcl can derive it again and hold the file against it. A
# parameter whose bench does not exist yet carries the loop budget's figure with the
# source "budget:..." or "none:...": spec/spec.tcl names this file, and every such row
# stands in the not-met list until its bench exists.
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
    set ceff [expr {$cs2 + $cout + $ci1 * ($cs1 + $cin) / ($ci1 + $cs1 + $cin)}]
    set cl [key $ac ac cl]
    lappend rows [list ota_sr [expr {$sr * $ceff / ($cl + $cout)}] V/s \
        [src slew {sr cs1 ci1 cs2 cjd_m6 cgdol_m6 cjd_m8 cgdol_m8 cc cgg_m2 cgsol_m2 cgdol_m2 lp_cgbov_m2}] \
        "differential slew rate into ota_cl + ota_cout: the integrator bench's rate times its load over the model's"]
    # output swing: where the incremental gain has fallen 20 dB below its value at zero
    lappend rows [list ota_swing [key $sw swing vod_lim] V [src swing vod_lim] \
        "differential output where the incremental gain is 20 dB below its centre value"]

    # no bench yet: the loop budget's figure, pending in the not-met list
    lappend rows [list cmp_vos 0 V "none: the comparator's offset bench (issue 8)" \
        "comparator offset; the loop tolerates [loop::get $sz cmp_vos_max loop_sizes.csv] V (loop_sizes.csv cmp_vos_max)"]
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

# The parameter file held against the records: a list of problems, empty when every
# row whose source is a bench record equals that record's value within rel (relative;
# the file keeps six digits), and every row names a bench or says it has none.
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
        if {![string match bench:* $src]} continue
        if {![ilma::agree [dict get $h value] $v $rel rel]} {
            lappend problems "$n: [dict get $h value] in $file, the bench record gives $v"
        }
    }
    dict for {n h} $have {
        if {$n ni $known} { lappend problems "$n: no bench record or budget figure behind it (source [dict get $h source])" }
    }
    return $problems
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
