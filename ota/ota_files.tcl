# The readers of the two files ota/ota_size.tcl writes, ota_sizes.csv and ota_params.csv.
# Every script that reads them sources this file, so a damaged row stops each of them
# with the same one line: FILE:LINE: column X.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval ota {
    variable sizecols {cell dev model w l nf m d g s b role}
    variable paramcols {name value why}
    variable models {sg13_hv_nmos sg13_hv_pmos cap_cmim}
    # the OTA's cells: each has its schematic, symbol and layout; ota is the top
    variable cells {ota_core ota_bias ota_cmfb}
    # the OTA's planted faults, their one list: each writes build/faults/NAME.txt, and its
    # side. Each is a patch on a copy of the sources run by tests/faults.tcl (the
    # schematic's OTA_FAULT_SIM in ota/ota.mk, the layout's OTA_FAULTS in ota/layout.mk).
    # build/faults also holds other blocks' faults (the modulator's cint_sch): the OTA's
    # datasheet shows these and no other.
    variable faults {lcas schematic cmfb_open_sch schematic
                     spacing layout missize layout open layout short layout cmfb_open layout}
}
proc ota::faults {} { variable faults; return [list {*}$faults] }

# A row of ota_sizes.csv, as csv_read's check, column by column in the file's order.
proc ota::Sizerow {r} {
    variable models
    variable cells
    if {[dict get $r cell] ni $cells} {
        error "column cell: \"[dict get $r cell]\" is not one of [join $cells {, }]"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $r dev]]} {
        error "column dev: \"[dict get $r dev]\" is not a device name (letters, digits, _)"
    }
    if {[dict get $r model] ni $models} {
        error "column model: \"[dict get $r model]\" is not one of [join $models {, }]"
    }
    ilma::csv_numeric {w l nf m} $r
    foreach c {w l} {
        if {[dict get $r $c] <= 0} { error "column $c: [dict get $r $c] is not a positive size (um)" }
    }
    foreach c {nf m} {
        set v [dict get $r $c]
        if {![string is integer -strict $v] || $v < 1} { error "column $c: \"$v\" is not a count of 1 or more" }
    }
    # a capacitor's plates are d (c0) and s (c1); its g and b are "-"
    set nets [expr {[dict get $r model] eq "cap_cmim" ? {d s} : {d g s b}}]
    foreach c $nets {
        if {[dict get $r $c] eq "" || [dict get $r $c] eq "-"} { error "column $c: the net is empty" }
    }
}

# What each OTA bench is made of, for ota_bench.tcl and the tests that hold the benches:
# the schematic it runs, the loop's figures (loop_sizes.csv) its deck takes as .params,
# and the instance paths (cell -> subcircuit path) at which its control script reads the
# cells' devices.
namespace eval ota {
    variable bench_sch {ac ota_tb_ac dc ota_tb_dc loop ota_tb_loop tran ota_tb_loop mc ota_tb_swing
                        swing ota_tb_swing slew ota_tb_slew noise ota_tb_noise psrr ota_tb_psrr
                        cmfb ota_tb_cmfb cmloop ota_tb_cmloop}
    variable bench_loop {swing {gain_swing} mc {gain_swing} slew {cs1 ci1 cs2 step1_max t_settle}
                         cmfb {t_nov} ac {} dc {} loop {} tran {} noise {} psrr {} cmloop {}}
}
proc ota::benches {} { variable bench_sch; dict keys $bench_sch }
proc ota::Bench {table bench} {
    variable $table
    if {![dict exists [set $table] $bench]} { error "unknown bench \"$bench\"; the benches are [join [benches] {, }]" }
    dict get [set $table] $bench
}
proc ota::bench_sch {bench} { Bench bench_sch $bench }
proc ota::bench_loop {bench} { Bench bench_loop $bench }
# cmloop holds the three cells itself; every other bench the top ota as xota
proc ota::bench_ipath {bench} {
    if {$bench eq "cmloop"} { return {ota_core xxcore ota_bias xxbias ota_cmfb xxcmfb} }
    return {ota_core xxota.xxcore ota_bias xxota.xxbias ota_cmfb xxota.xxcmfb}
}

# The rows of a size table (default ota/ota_sizes.csv), each a dict of sizecols.
proc ota::sizes {{file {}}} {
    variable sizecols
    if {$file eq ""} { set file [ilma::root ota ota_sizes.csv] }
    ilma::csv_columns $file $sizecols
    return [ilma::csv_read $file ota::Sizerow]
}

# The rows of one cell of a size table.
proc ota::cell_rows {cell {file {}}} {
    variable cells
    if {$cell ni $cells} { error "unknown cell \"$cell\"; the OTA's cells are [join $cells {, }]" }
    set r {}
    foreach row [sizes $file] { if {[dict get $row cell] eq $cell} { lappend r $row } }
    return $r
}

# The rows of the bench parameters (default ota/ota_params.csv): name value why.
proc ota::params {{file {}}} {
    variable paramcols
    if {$file eq ""} { set file [ilma::root ota ota_params.csv] }
    ilma::csv_columns $file $paramcols
    return [ilma::csv_read $file ilma::csv_named_value]
}

# The switched-capacitor CMFB's node has no DC value in an operating point: every bench
# but the CMFB loop probe puts, inside the OTA's top subcircuit (xschem's `ota`, or the
# extraction's core under its pin-order wrapper), a current source that pulls cmfb with
# 0.1 uS to the voltage the clocked CMFB settles to (ota_bench.tcl says why). release 1
# (the CMFB bench) lets go of it after time 0, so that the clocks act alone; hold_kick
# (a .param) moves the state: the CMFB bench starts its output common mode hold_kick
# above vocm. Only that bench releases: ngspice's Newton iterations failed on a .dc
# sweep through the conditional (a sweep jumped to outputs at the rail), never on the
# plain source.
proc ota::cmfb_hold {netlist {release 0}} {
    set name [expr {[regexp -line {^\.subckt\s+ota_pexcore\s} $netlist] ? "ota_pexcore" : "ota"}]
    set lines [split $netlist \n]
    set i [lsearch -regexp $lines "^\\.subckt\\s+$name\\s"]
    if {$i < 0} { error "no .subckt $name to hold the CMFB node in" }
    while {[string match "+*" [lindex $lines [expr {$i + 1}]]]} { incr i }
    set hold [list "* bench only (ota_bench.tcl): the DC state the clocked CMFB keeps on cmfb" \
        "Bbench_hold cmfb 0 I=[expr {$release ? "(time > 0 ? 0 : 1)*" : ""}]1e-7*(v(cmfb)-v(vbn)-(v(outp)+v(outn))/2+v(vocm)+{hold_kick})"]
    return [join [linsert $lines [expr {$i + 1}] {*}$hold] \n]
}

# The CMFB hold a bench puts into the OTA (ota::cmfb_hold's release flag), "" for none
# (cmloop holds its own).
proc ota::hold_of {bench} {
    expr {$bench eq "cmloop" ? "" : ($bench eq "cmfb" ? 1 : 0)}
}

# The files a bench run on the extraction is fingerprinted by (ilma::deck_print), written
# into dir: print.cir, the deck with the extraction `raw` (pasted with `hold`,
# ota::hold_of) cut down to its subcircuit headers and the hold, and layout.txt, what the
# extraction names on its first line as made from (ota/ota_pex.tcl's layout_print: the
# hashes of the cells' .mag files it read, less their timestamps, and of the script).
# Magic's RC extraction names its subnodes and sums its capacitances in an order of its
# own: two extractions of one layout differ in node suffixes and in a last printed digit,
# so its text cannot be the fingerprint. The layout is the one the extraction read, never
# the one build/ota holds when the record is printed: an extraction of another layout,
# or one left from an older layout, prints as what it is.
proc ota::pex_print_files {dir deck raw hold} {
    set held [expr {$hold eq "" ? $raw : [cmfb_hold $raw $hold]}]
    if {[string first "\n$held\n" $deck] < 0} { error "$dir: the deck does not hold this extraction" }
    set made [pex_made_from $raw]
    set stub [join [lmap l [split $raw \n] {
        expr {[regexp -nocase {^(\.subckt\s|\.ends|\+)} $l] ? $l : [continue]}
    }] \n]
    if {$hold ne ""} { set stub [cmfb_hold $stub $hold] }
    ilma::write $dir/print.cir [string map [list "\n$held\n" "\n$stub\n"] $deck]
    ilma::write $dir/layout.txt "mag [dict get $made mag]\npex [dict get $made pex]\n"
    return {print.cir .spiceinit layout.txt}
}

# The print of the layout the flow drew (build/ota's cells), which an extraction of this
# design must name as the one it read.
proc ota::drawn_mag {} {
    dict get [ilma::layout_print [ilma::root build ota] [ilma::root ota ota_pex.tcl]] mag
}

# What an extraction's text says it was made from: {mag SHA pex SHA} (ilma::layout_print),
# an error when its first line does not say it.
proc ota::pex_made_from {raw} {
    if {![regexp {^\* layout_print mag ([0-9a-f]{64}) pex ([0-9a-f]{64})\n} $raw -> m p]} {
        error "the extraction names no layout it was made from (its first line is not `* layout_print mag SHA pex SHA`): make ota-pex"
    }
    dict create mag $m pex $p
}

# The CMFB bench's reading of its phase-end samples ({cycle error} in time order): the
# largest error over the last four, and the cycle from which every sample stays within
# lim (inf if the last one does not). Returns {last_max settle}.
proc ota::cm_reading {errs lim} {
    set settle inf
    for {set i [expr {[llength $errs] - 1}]} {$i >= 0} {incr i -1} {
        if {!(abs([lindex $errs $i 1]) <= $lim)} break
        set settle [lindex $errs $i 0]
    }
    set last [lrange $errs end-3 end]
    list [tcl::mathfunc::max {*}[lmap e $last {expr {abs([lindex $e 1])}}]] $settle
}

# The CMFB bench's gate: the output common mode within err_max of vocm over the last
# samples, and inside that limit from cycle settle_max on. pass or fail.
proc ota::cm_verdict {err_last settle err_max settle_max} {
    expr {$err_last <= $err_max && $settle <= $settle_max ? "pass" : "fail"}
}

# --- the benches' readings: the least, greatest and worst values they report ---------
# Each selection is a procedure of its own, which ota_bench.tcl calls and
# tests/test_extremes.tcl holds on unequal inputs in both orders, so that a min in place
# of a max (or the first side for the other) fails there even where this symmetric cell
# gives both sides alike.

# The mean, the sample standard deviation, the least and the greatest of a list of two or
# more samples: {mean sigma least greatest}.
proc ota::stats {l} {
    set n [llength $l]; set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    set mu [expr {$s / $n}]; set q 0.0
    foreach x $l { set q [expr {$q + ($x-$mu)**2}] }
    return [list $mu [expr {sqrt($q / ($n - 1))}] [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
}

# The largest magnitude among samples of either sign (the Monte Carlo's max abs offset).
proc ota::absmax {l} {
    lassign [stats $l] - - lo hi
    expr {max(abs($lo), abs($hi))}
}

# The swing bench's servo sweep, rows {vod_target vod vid gain_db} in target order: the
# row of the least incremental gain (the first of equals), the ota_gain row's figure.
proc ota::least_gain_row {rows} {
    set imin 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 3] < [lindex $rows $imin 3]} { set imin $i }
    }
    return $imin
}

# The ngspice lines that set out to the least value of vec (the Monte Carlo's least gain
# of one sample over the swing).
proc ota::least_ctl {vec out} { return "let $out = vecmin($vec)" }

# The output's limit on each side of the swing bench's wide sweep (rows {vod_target vod
# vid gain_db} in target order, vod = 0 at the middle row): |vod| at the first point out
# from the middle whose gain is drop dB under a0, the centre's gain; the sweep's end if
# none is. The output limit is the smaller side's: the output clips there first (the
# datasheet's output limit, the behavioural view's ota_swing). A dict vod_lim_pos
# vod_lim_neg vod_lim.
proc ota::out_limits {wrows a0 {drop 20.0}} {
    set mid [expr {[llength $wrows] / 2}]
    set out [dict create]
    foreach {k dir_} {lim_pos 1 lim_neg -1} {
        set lim [expr {abs([lindex $wrows [expr {$dir_ > 0 ? "end" : 0}] 1])}]
        for {set i $mid} {$i >= 0 && $i < [llength $wrows]} {incr i $dir_} {
            if {[lindex $wrows $i 3] < $a0 - $drop} { set lim [expr {abs([lindex $wrows $i 1])}]; break }
        }
        dict set out vod_$k $lim
    }
    dict set out vod_lim [expr {min([dict get $out vod_lim_pos], [dict get $out vod_lim_neg])}]
    return $out
}

# The noise bench's white floor: the least density of a spectrum ({f density} rows)
# between f1 and f2 (inf if no point lies there).
proc ota::white_floor {sp {f1 1e4} {f2 1e7}} {
    set white inf
    foreach r $sp { lassign $r f v; if {$f >= $f1 && $f <= $f2} { set white [expr {min($white, $v)}] } }
    return $white
}

# The slew bench's kick: the index of the sample ({t v} rows) furthest against the step's
# sign sg (1 up, -1 down), the extreme the output kicks to before it slews.
proc ota::kick_row {w sg} {
    set k 0
    for {set i 1} {$i < [llength $w]} {incr i} {
        if {$sg * [lindex $w $i 1] < $sg * [lindex $w $k 1]} { set k $i }
    }
    return $k
}

# The sizing's reading of the loop's loads per output (a dict name -> F): {least
# greatest}, the bench load cl (the phase margin's worst case) and cl_max (the slew's).
proc ota::load_span {loads} {
    list [tcl::mathfunc::min {*}[dict values $loads]] [tcl::mathfunc::max {*}[dict values $loads]]
}

# A device's Vdsat as the sizing estimates it from the tables: 2/(gm/ID), and at least
# 4.5 kT/q, where weak inversion leaves saturation (PSP's floor).
proc ota::vdsat_est {gmid kT_q} { expr {max(2.0 / $gmid, 4.5 * $kT_q)} }

# --- the benches' figures from their raw rows ------------------------------------------
# The few lines of ota_bench.tcl that turn a bench's printed rows into the figures its
# record (build/ota/res) carries, where a least, greatest or worst value is picked: here,
# so that tests/test_extremes.tcl holds each call of a selection on planted rows in both
# orders, not only the selection (ngspice cannot be run per case).

# The Monte Carlo bench's control lines: runs samples, each the servo sweep and its
# gain vectors, the sample's least gain over the swing (amin) and its figures at the
# middle row mid echoed to mc.txt; draws: the drawn parameters' lines (or "").
proc ota::mc_ctl {runs sweep gainvecs mid draws} {
    return "setseed 11
let run = 0
repeat $runs
  reset
  $sweep
  $gainvecs
  [least_ctl adb amin]
  let a0 = adb\[$mid\]
  let vos = vid\[$mid\]
  let ivdd = -vdd#branch\[$mid\]
  let np = length(vod)
  echo \"$&run $&vos $&a0 $&ivdd $&amin $&np\" >> mc.txt
$draws  destroy all
  let run = run + 1
end
"
}

# The swing bench's figures: rows the servo sweep ({vod_target vod vid gain_db}, nsw + 1
# in target order), wrows the wide sweep, swing its span. A dict: the least gain's row
# (the ota_gain row's figure), the ends' and the middle's, the output limits.
proc ota::swing_reading {rows wrows nsw swing} {
    set imin [least_gain_row $rows]
    set res [dict create gain_swing $swing]
    dict set res a_min_db [lindex $rows $imin 3]
    dict set res vod_at_min [lindex $rows $imin 1]
    dict set res vid_at_min [lindex $rows $imin 2]
    foreach {k i} [list neg 0 0 [expr {$nsw / 2}] pos $nsw] {
        lassign [lindex $rows $i] tg vod vid adb
        dict set res a_${k}_db $adb; dict set res vod_$k $vod; dict set res vid_$k $vid
    }
    # the output's limit on each side, 20 dB under the centre's gain, and the smaller
    dict merge $res [out_limits $wrows [lindex $rows [expr {$nsw / 2}] 3]]
}

# The time of the first crossing of level after sample k of w ({t v} rows) in the
# direction sg, interpolated.
proc ota::cross {w k level sg} {
    for {set i [expr {$k + 1}]} {$i < [llength $w]} {incr i} {
        lassign [lindex $w $i] t v
        if {$sg * ($v - $level) >= 0} {
            lassign [lindex $w [expr {$i - 1}]] tp vp
            return [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
        }
    }
    error "the output never reaches $level V"
}

# The slew bench's figures from its waveform w ({t vod} rows; file names it in errors)
# for the step the charge asks (want, V): a dict t_end vod_final step step_rel vod_kick
# sr sr_step t_settle_01.
proc ota::slew_reading {w want file} {
    set n [llength $w]
    lassign [lindex $w 0] - v0
    lassign [lindex $w end] tend vfin
    set step [expr {$vfin - $v0}]
    if {$step == 0} { error "$file: the output did not move" }
    # a railed operating point moves the output by nothing like the charge it was given
    if {abs($step / $want - 1.0) > 0.01} {
        error "$file: the output stepped by [format %.4g $step] V where the charge asks for $want V (it starts at [format %.4g $v0] V): the operating point is not the integrator's"
    }
    set sg [expr {$step > 0 ? 1 : -1}]
    # The charge reaches the output through ci1 at once, before the OTA answers: the
    # output first kicks against the step. The OTA slews from that extreme, so the
    # slew rate is read on the way from the kick to the final value.
    set k [kick_row $w $sg]
    set vk [lindex $w $k 1]
    set sr [expr {0.6 * abs($vfin - $vk) / ([cross $w $k [expr {$vk + 0.8*($vfin-$vk)}] $sg] - [cross $w $k [expr {$vk + 0.2*($vfin-$vk)}] $sg])}]
    set srs [expr {0.6 * abs($step) / ([cross $w $k [expr {$v0 + 0.8*$step}] $sg] - [cross $w $k [expr {$v0 + 0.2*$step}] $sg])}]
    # settling: the last time the output is 0.1 % of the step away from its final value
    set tol [expr {1e-3 * abs($step)}]
    set ts 0.0
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        lassign [lindex $w $i] t v
        if {abs($v - $vfin) > $tol} {
            lassign [lindex $w [expr {$i + 1}]] t2 v2
            set e1 [expr {abs($v - $vfin)}]; set e2 [expr {abs($v2 - $vfin)}]
            set ts [expr {$t + ($t2 - $t) * ($e1 - $tol) / ($e1 - $e2)}]
            break
        }
    }
    dict create t_end $tend vod_final $vfin step $step step_rel [expr {$step / $want}] \
        vod_kick [expr {$vk - $v0}] sr $sr sr_step $srs t_settle_01 $ts
}

# log-log interpolation of a spectrum's ({f density} rows) density at f
proc ota::at_f {sp f} {
    for {set i 1} {$i < [llength $sp]} {incr i} {
        lassign [lindex $sp $i] f2 s2
        if {$f2 >= $f} {
            lassign [lindex $sp [expr {$i - 1}]] f1 s1
            set t [expr {log($f / $f1) / log($f2 / $f1)}]
            return [expr {exp((1 - $t) * log($s1) + $t * log($s2))}]
        }
    }
    error "the spectrum ends below $f Hz"
}

# The noise bench's figures from its spectrum sp ({f density} rows, input-referred): a
# dict vn_white vn_1k vn_10 f_corner vn_band_trap.
proc ota::noise_reading {sp} {
    # the white floor: the lowest density between 10 kHz and 10 MHz (above, the
    # open-loop gain's roll-off lifts the input-referred output noise)
    set white [white_floor $sp 1e4 1e7]
    # the 1/f corner: where the density's square falls to twice the white floor's
    set fc [lindex $sp end 0]
    foreach r $sp { lassign $r f v; if {$v * $v <= 2.0 * $white * $white} { set fc $f; break } }
    # the band's total by the trapezoid over the printed spectrum (20 points a decade),
    # against ngspice's own integral on its finer grid
    set tot 0.0
    for {set i 1} {$i < [llength $sp]} {incr i} {
        lassign [lindex $sp [expr {$i - 1}]] f1 s1
        lassign [lindex $sp $i] f2 s2
        set a [expr {max($f1, 20.0)}]; set b [expr {min($f2, 1e4)}]
        if {$b <= $a} continue
        set s1a [at_f $sp $a]; set s2b [at_f $sp $b]
        set tot [expr {$tot + ($b - $a) * ($s1a * $s1a + $s2b * $s2b) / 2.0}]
    }
    dict create vn_white $white vn_1k [at_f $sp 1e3] vn_10 [at_f $sp 10.0] f_corner $fc \
        vn_band_trap [expr {sqrt($tot)}]
}

# column col of w ({t v1 v2 ...} rows) at time t, interpolated; the last row's past its end
proc ota::at_t {w t col} {
    for {set i 1} {$i < [llength $w]} {incr i} {
        if {[lindex $w $i 0] >= $t} {
            lassign [lindex $w [expr {$i - 1}]] t1; lassign [lindex $w $i] t2
            set v1 [lindex $w [expr {$i - 1}] $col]; set v2 [lindex $w $i $col]
            return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    return [lindex $w end $col]
}

# The CMFB bench's figures from its waveform w ({t vcm cmfb vbn} rows): the common mode at
# the end of each phase of ncyc cycles of period T (2 ns before its switches open, t_nov
# the non-overlap) against vocm, the largest error over the last four and the cycle it
# settles from, judged against lim and settle_max. {res csv}: the record's dict and the
# CSV's rows.
proc ota::cmfb_reading {w T vocm t_nov ncyc lim settle_max} {
    set errs {}
    set csv {}
    for {set k 0} {$k < $ncyc} {incr k} {
        foreach {ph tend} [list 1 [expr {($k + 0.5) * $T - $t_nov / 2 - 2e-9}] 2 [expr {($k + 1) * $T - $t_nov / 2 - 2e-9}]] {
            set e [expr {[at_t $w $tend 1] - $vocm}]
            lappend errs [list [expr {$k + 0.5 * $ph}] $e]
            lappend csv [dict create cycle [expr {$k + 0.5 * $ph}] t $tend vcm_err $e cmfb [at_t $w $tend 2] vbn [at_t $w $tend 3]]
        }
    }
    lassign [cm_reading $errs $lim] lastmax settle
    set last [lrange $errs end-3 end]
    set res [dict create cm_err0 [expr {[lindex $w 0 1] - $vocm}] cm_err_end [lindex $errs end 1] cm_err_last_max $lastmax]
    # the clocked steady state: the common mode's mean over the last four phase ends
    set m 0.0
    foreach e $last { set m [expr {$m + [lindex $e 1] / [llength $last]}] }
    dict set res cm_hold_state [expr {$vocm + $m}]
    dict set res cm_settle_cycles $settle
    dict set res cm_err_limit $lim
    dict set res cm_settle_limit $settle_max
    # the CMFB's nodes at the last phase end (its time, not its cycle number)
    dict set res cmfb_end [dict get [lindex $csv end] cmfb]
    dict set res vbn_end [dict get [lindex $csv end] vbn]
    dict set res cm_verdict [cm_verdict $lastmax $settle $lim $settle_max]
    list $res $csv
}
