# Every least, greatest or worst value that a gate judges or a result, report, datasheet
# or parameter file carries, held on unequal inputs in both orders: each selection is the
# product's own procedure (or ngspice fragment), given made-up inputs whose two
# candidates differ, once one way round and once the other, so that a min in place of a
# max, or one side read for the other, fails here even where the circuit's own figures
# happen to be alike (the symmetric OTA's two output limits differ by microvolts).
# The last cases hold the Monte Carlo benches' records (make ota-sim) against their own
# samples, sorted here: the bench's call of each selection. The one ngspice run takes a
# fraction of a second.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_files.tcl]
source [file join $here .. ota ota_datasheet.tcl]
source [file join $here .. loop noise_check.tcl]
source [file join $here .. loop beh_run.tcl]
source [file join $here .. loop loop_sweep.tcl]
source [file join $here .. dsm dsm_ron.tcl]
source [file join $here .. dsm dsm_datasheet.tcl]
source [file join $here .. devices check.tcl]
source [file join $here .. devices readme.tcl]
source [file join $here .. ota signoff.tcl]
source [file join $here .. loop loop_size.tcl]

# relative agreement, for figures of any size
proc near {a b {tol 1e-12}} { expr {abs($a - $b) <= $tol * abs($b)} }

# --- the swing bench: output limit and least gain ---------------------------------------
# A wide sweep as the bench writes it (rows {vod_target vod vid gain_db}, -2.6..2.6 V in
# 0.02 V steps, vod off target by off): the gain a0 inside, 40 dB under it from the first
# point past each side's limit outwards, and extra {target gain} points set on top.
proc wide {pos neg a0 {extra {}} {off 0.0}} {
    set rows {}
    for {set i -130} {$i <= 130} {incr i} {
        set v [expr {$i * 0.02}]
        set g [expr {($v > 0 && $v >= $pos - 1e-9) || ($v < 0 && -$v >= $neg - 1e-9) ? $a0 - 40.0 : $a0}]
        foreach {xv xg} $extra { if {abs($v - $xv) < 1e-9} { set g $xg } }
        lappend rows [list $v [expr {$v + $off}] [expr {$v / pow(10.0, $a0 / 20.0)}] $g]
    }
    return $rows
}
ilma::test "swing output limit: each side read on its own side, the smaller of the two, in both orders" {
    foreach {pos neg} {1.90 1.70 1.70 1.90} {
        set r [ota::out_limits [wide $pos $neg 70.0] 70.0]
        ilma::expect {[near [dict get $r vod_lim_pos] $pos] && [near [dict get $r vod_lim_neg] $neg]} "limits +$pos and -$neg read as $r"
        ilma::expect {[near [dict get $r vod_lim] 1.70]} "limits +$pos and -$neg: vod_lim [dict get $r vod_lim], the smaller is 1.70"
    }
    # equal sides; no fall anywhere: each side's own end (vod 10 mV over target: 2.61, 2.59)
    ilma::expect {[near [dict get [ota::out_limits [wide 1.8 1.8 70.0] 70.0] vod_lim] 1.8]} "equal sides"
    set r [ota::out_limits [wide 9 9 70.0 {} 0.01] 70.0]
    ilma::expect {[near [dict get $r vod_lim_pos] 2.61] && [near [dict get $r vod_lim_neg] 2.59] && [near [dict get $r vod_lim] 2.59]} "no fall: $r"
    foreach off {0.01 -0.01} {
        set r [ota::out_limits [wide 9 1.7 70.0 {} $off] 70.0]
        ilma::expect {[near [dict get $r vod_lim_pos] [expr {2.6 + $off}]] && [near [dict get $r vod_lim] [expr {1.7 - $off}]]} "no fall above, -1.7 V below, vod off by $off: $r"
    }
}
ilma::test "swing output limit: 20 dB under the centre's gain, just past counts and just inside does not, each side" {
    foreach {side v} {pos 1.5 neg -1.5} {
        set r [ota::out_limits [wide 1.9 1.9 70.0 [list $v 49.99]] 70.0]
        ilma::expect {[near [dict get $r vod_lim_$side] 1.5] && [near [dict get $r vod_lim] 1.5]} "$side: 20.01 dB down at $v V: $r"
        set r [ota::out_limits [wide 1.9 1.9 70.0 [list $v 50.01]] 70.0]
        ilma::expect {[near [dict get $r vod_lim_$side] 1.9] && [near [dict get $r vod_lim] 1.9]} "$side: 19.99 dB down at $v V: $r"
    }
}
ilma::test "swing least gain: the row of the least gain, at either end or inside" {
    set bowl {}
    for {set i -50} {$i <= 50} {incr i} {
        set v [expr {$i * 0.02}]
        lappend bowl [list $v $v 0.0 [expr {70.0 - 2.0 * $v * $v}]]
    }
    # the left end lower than the right, then the right lower than the left
    set left [lreplace $bowl 0 0 [lreplace [lindex $bowl 0] 3 3 67.5]]
    ilma::expect {[ota::least_gain_row $left] == 0} "left end 67.5 dB: row [ota::least_gain_row $left]"
    set right [lreplace $bowl end end [lreplace [lindex $bowl end] 3 3 67.5]]
    ilma::expect {[ota::least_gain_row $right] == 100} "right end 67.5 dB: row [ota::least_gain_row $right]"
    set dip [lreplace $bowl 30 30 [lreplace [lindex $bowl 30] 3 3 60.0]]
    ilma::expect {[ota::least_gain_row $dip] == 30} "a dip inside: row [ota::least_gain_row $dip]"
}

# --- Monte Carlo and PSRR: the samples' least and greatest ------------------------------
ilma::test "mc and psrr samples: least, greatest, mean, sigma and largest magnitude, in both orders" {
    foreach l {{1.0 2.0 3.0} {3.0 2.0 1.0} {2.0 3.0 1.0}} {
        lassign [ota::stats $l] mu s lo hi
        ilma::expect {[near $mu 2.0] && [near $s 1.0] && $lo == 1.0 && $hi == 3.0} "$l: mean $mu sigma $s least $lo greatest $hi"
    }
    # the offset's largest magnitude: the negative side larger, then the positive
    foreach l {{-3e-3 1e-3 2e-3} {3e-3 -1e-3 -2e-3} {1e-3 -3e-3 2e-3} {-2e-3 3e-3 -1e-3}} {
        ilma::expect {[near [ota::absmax $l] 3e-3]} "$l: largest magnitude [ota::absmax $l]"
    }
}
ilma::test "mc least gain of a sample (ngspice vecmin fragment): the least at the start, at the end" {
    set d [ilma::rundir test_extremes_vecmin]
    set ctl ""
    foreach {name vals} {first {68.2 69.5 70.0 69.4 68.6} last {68.6 69.4 70.0 69.5 68.2}} {
        append ctl "compose adb_$name values [join $vals]\n[ota::least_ctl adb_$name amin_$name]\necho \"amin_$name \$&amin_$name\" >> res.txt\n"
    }
    ilma::write $d/deck.cir "* the least of a vector\n.control\n$ctl\nquit\n.endc\n.end\n"
    ilma::spice $d deck.cir
    set r [ilma::results $d/res.txt]
    foreach k {first last} { ilma::expect {[near [dict get $r amin_$k] 68.2 1e-9]} "$k: least [dict get $r amin_$k], want 68.2" }
}

# --- noise and slew ------------------------------------------------------------------------
# 20 points a decade from 1 Hz to 1 GHz
proc spectrum {fn} {
    set sp {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {pow(10.0, $k / 20.0)}]
        lappend sp [list $f [{*}$fn $f]]
    }
    return $sp
}
ilma::test "noise white floor: the least density inside 10 kHz..10 MHz, at its low end or its high end" {
    # rising through the window (least at 10 kHz; lower still below it), then falling
    # through it (least at 10 MHz; lower still above it)
    set up [spectrum {apply {f { expr {1e-8 * sqrt($f / 1e4)} }}}]
    ilma::expect {[near [ota::white_floor $up 1e4 1e7] 1e-8]} "rising: [ota::white_floor $up 1e4 1e7]"
    set down [spectrum {apply {f { expr {1e-8 * sqrt(1e7 / $f)} }}}]
    ilma::expect {[near [ota::white_floor $down 1e4 1e7] 1e-8]} "falling: [ota::white_floor $down 1e4 1e7]"
    # 1/f, a floor, the roll-off's rise: the floor's least point, 10^6.55 Hz
    set bath [spectrum {apply {f { expr {1e-8 * sqrt(1.0 + 1e5 / $f + ($f / 3e7) ** 2)} }}}]
    set f0 [expr {pow(10.0, 131 / 20.0)}]
    ilma::expect {[near [ota::white_floor $bath 1e4 1e7] [expr {1e-8 * sqrt(1.0 + 1e5 / $f0 + ($f0 / 3e7) ** 2)}] 1e-9]} "bath: [ota::white_floor $bath 1e4 1e7]"
}
ilma::test "slew kick: the sample furthest against the step, a step up and a step down" {
    set w {{0 0.0} {1e-9 -0.1} {2e-9 -0.3} {3e-9 0.5} {4e-9 1.0} {5e-9 1.0}}
    ilma::expect {[ota::kick_row $w 1] == 2} "step up: row [ota::kick_row $w 1]"
    set m [lmap r $w {list [lindex $r 0] [expr {-[lindex $r 1]}]}]
    ilma::expect {[ota::kick_row $m -1] == 2} "step down: row [ota::kick_row $m -1]"
}

# --- the OTA datasheet ------------------------------------------------------------------
ilma::test "ota datasheet: the checks' largest difference, abs and rel, in both orders" {
    foreach pairs [list {{70.0 70.1 tt/sch} {70.0 70.4 ss_hot/sch}} {{70.0 70.4 ss_hot/sch} {70.0 70.1 tt/sch}}] {
        lassign [ds::largest_diff $pairs abs] d at
        ilma::expect {[near $d 0.4 1e-6] && $at eq "ss_hot/sch"} "abs $pairs: $d at $at"
    }
    # rel: over the larger magnitude of the two (1/101, not 1/100), the larger first or second
    foreach pairs [list {{100.0 101.0 a} {10.0 10.05 b}} {{10.05 10.0 b} {101.0 100.0 a}}] {
        lassign [ds::largest_diff $pairs rel] d at
        ilma::expect {[near $d [expr {1.0 / 101.0}]] && $at eq "a"} "rel $pairs: $d at $at"
    }
    ilma::expect {[ds::largest_diff {} abs] eq ""} "no pair"
}
ilma::test "ota datasheet: the CMFB's largest offset with its sign, its range, the least phase margin, in both orders" {
    foreach items [list {{0.006 tt/sch} {-0.008 ss_hot/sch} {0.007 ff_cold/sch}} {{0.007 ff_cold/sch} {-0.008 ss_hot/sch} {0.006 tt/sch}}] {
        lassign [ds::largest_abs $items] v at
        ilma::expect {$v == -0.008 && $at eq "ss_hot/sch"} "$items: $v at $at"
    }
    foreach items [list {{-0.008 a} {0.006 b} {0.007 c}} {{0.008 a} {-0.006 b} {-0.007 c}}] {
        lassign [ds::largest_abs $items] v at
        ilma::expect {abs($v) == 0.008 && $at eq "a"} "$items: $v at $at"
    }
    foreach l {{-0.008 0.006 0.007} {0.007 0.006 -0.008}} {
        ilma::expect {[ds::span $l] eq {-0.008 0.007}} "$l: range [ds::span $l]"
    }
    foreach items [list {{72.4 tt/sch} {61.0 ff_cold/pex} {75.0 ss_hot/sch}} {{75.0 ss_hot/sch} {61.0 ff_cold/pex} {72.4 tt/sch}}] {
        lassign [ds::least $items] v at
        ilma::expect {$v == 61.0 && $at eq "ff_cold/pex"} "$items: least $v at $at"
    }
}

# --- the OTA's sizing ---------------------------------------------------------------------
ilma::test "ota sizing: the bench load the least of the loop's loads, cl_max the greatest, in both orders" {
    foreach loads {{cl1_phi2 2.4e-13 cl1_phi1 1.6e-13 cl2_phi2 1.2e-13 cl2_phi1 0.9e-13}
                   {cl2_phi1 0.9e-13 cl2_phi2 1.2e-13 cl1_phi1 1.6e-13 cl1_phi2 2.4e-13}} {
        ilma::expect {[ota::load_span $loads] eq {0.9e-13 2.4e-13}} "$loads: [ota::load_span $loads]"
    }
}
ilma::test "ota sizing: Vdsat the greater of 2/(gm/ID) and 4.5 kT/q, strong and weak inversion" {
    set kt 0.025865
    ilma::expect {[near [ota::vdsat_est 5.0 $kt] 0.4]} "gm/ID 5: [ota::vdsat_est 5.0 $kt]"
    ilma::expect {[near [ota::vdsat_est 25.0 $kt] [expr {4.5 * $kt}]]} "gm/ID 25: [ota::vdsat_est 25.0 $kt]"
}

# --- the modulator's switches -------------------------------------------------------------
ilma::test "dsm switches: the worst resistance over a range, rising, falling or peaking inside" {
    set up {{0.0 100.0} {0.25 125.0} {0.5 150.0} {0.75 175.0} {1.0 200.0}}
    ilma::expect {[near [dsmron::worst $up 0.1 0.9] 190.0]} "rising: [dsmron::worst $up 0.1 0.9]"
    set down [lmap p $up {list [lindex $p 0] [expr {300.0 - [lindex $p 1]}]}]
    ilma::expect {[near [dsmron::worst $down 0.1 0.9] 190.0]} "falling: [dsmron::worst $down 0.1 0.9]"
    set bump {{0.0 100.0} {0.25 120.0} {0.5 300.0} {0.75 120.0} {1.0 100.0}}
    ilma::expect {[near [dsmron::worst $bump 0.1 0.9] 300.0]} "a peak inside: [dsmron::worst $bump 0.1 0.9]"
    ilma::expect {[near [dsmron::worst $bump 0.6 0.9] [expr {300.0 - 0.1 / 0.25 * 180.0}]]} "the peak outside the range: [dsmron::worst $bump 0.6 0.9]"
}
ilma::test "dsm sizing: a switch's worst corner, its resistance and the greatest spread over one range, in both orders" {
    # corner a spreads most, corner b reaches the greatest resistance
    set a {{0.0 100.0} {1.0 500.0}}
    set b {{0.0 550.0} {1.0 600.0}}
    ilma::expect {[dsmsize::rmax $a] == 500.0 && [dsmsize::rmin $a] == 100.0 && [dsmsize::rmax [lreverse $a]] == 500.0 && [dsmsize::rmin [lreverse $a]] == 100.0} "rmax, rmin"
    foreach curves [list [list {mos_ff -40} $a {mos_ss 85} $b] [list {mos_ss 85} $b {mos_ff -40} $a]] {
        lassign [dsmsize::worst_of $curves 1e-12] r ct dtau
        ilma::expect {$r == 600.0 && $ct eq {mos_ss 85} && [near $dtau 400e-12]} "$curves: R $r at $ct, dtau $dtau"
    }
}
ilma::test "dsm sizing: the tail's least margin over the corners, in both orders" {
    set l {{mos_tt@27C 0.35} {mos_ss@85C 0.28} {mos_ff@-40C 0.40}}
    ilma::expect {[dsmsize::least_margin $l] eq {mos_ss@85C 0.28}} "[dsmsize::least_margin $l]"
    ilma::expect {[dsmsize::least_margin [lreverse $l]] eq {mos_ss@85C 0.28}} "reversed: [dsmsize::least_margin [lreverse $l]]"
}
ilma::test "dsm datasheet: a switch's worst corner and the records' time range, in both orders" {
    set rows [list [dict create corner tt r_sim 1200.0] [dict create corner ss_hot r_sim 2100.0] [dict create corner ff_cold r_sim 900.0]]
    ilma::expect {[dict get [dsmds::worst_row $rows] corner] eq "ss_hot"} "[dsmds::worst_row $rows]"
    ilma::expect {[dict get [dsmds::worst_row [lreverse $rows]] corner] eq "ss_hot"} "reversed: [dsmds::worst_row [lreverse $rows]]"
    ilma::expect {[dsmds::worst_row {}] eq ""} "no row"
    # the estimate's most conservative row, by its ratio, either order
    set q {{role in corner tt ratio 1.7} {role dh corner ff_cold ratio 4.6} {role t1 corner ss_hot ratio 1.07}}
    ilma::expect {[dict get [dsmds::top_row $q ratio] role] eq "dh" && [dict get [dsmds::top_row [lreverse $q] ratio] role] eq "dh"} "top_row ratio: [dsmds::top_row $q ratio]"
    ilma::expect {[dsmds::span {15.2 27.0 18.1}] eq {15.2 27.0} && [dsmds::span {27.0 18.1 15.2}] eq {15.2 27.0}} "span"
}
ilma::test "dsm records: the references' largest error on the pins, either sign, first or last" {
    # four rows a cycle, the pins' reference in column 7 of row 4 i + 2
    proc rows {errs} {
        set out {}
        foreach e $errs {
            foreach k {0 1 2 3} { lappend out [list 0 0 0 0 0 0 0 [expr {$k == 2 ? 3.3 + $e : 9.9}]] }
        }
        return $out
    }
    foreach errs {{2e-3 -5e-3 1e-3 0.0} {1e-3 -2e-3 5e-3 0.0}} {
        ilma::expect {[near [behrun::vref_err_max [rows $errs] 4 3.3] 5e-3 1e-6]} "$errs: [behrun::vref_err_max [rows $errs] 4 3.3]"
    }
}

# --- the noise check ---------------------------------------------------------------------
ilma::test "noise check: the largest deviation with its sign, either sign, first or last" {
    foreach {items want} {{0.2 100 -0.7 1000 0.5 10000} {-0.7 1000} {0.5 100 0.2 1000 -0.7 10000} {-0.7 10000}
                          {0.7 100 -0.2 1000 -0.5 10000} {0.7 100}} {
        ilma::expect {[nchk::largest $items] eq $want} "$items: [nchk::largest $items], want $want"
    }
}

# --- the spec checker and the agreement gates ----------------------------------------------
ilma::test "agreement gate, rel: over the larger magnitude, either order" {
    # 1.005 apart: inside 1 % of 101.005, past 1 % of 100
    ilma::expect {[ilma::agree 100.0 101.005 0.01 rel] && [ilma::agree 101.005 100.0 0.01 rel]} "101.005 against 100 at 1 %"
    ilma::expect {![ilma::agree 100.0 101.02 0.01 rel] && ![ilma::agree 101.02 100.0 0.01 rel]} "101.02 against 100 at 1 %"
    ilma::expect {[near [ilma::devcheck::rel 100.0 101.0] [expr {1.0 / 101.0}]] && [near [ilma::devcheck::rel 101.0 100.0] [expr {1.0 / 101.0}]]} "devcheck::rel over the larger"
}
# A one-row table (row r at tt/sch) whose row names an attempt report for each figure in
# figs, in that order, written under work (case n): the table's file.
proc attempts_table {work n sense limit unit figs} {
    set reps {}
    set i 0
    foreach fig $figs {
        set f [file join $work attempts a${n}_[incr i].md]
        ilma::write $f "# attempt\n\nfigure: $fig $unit\n"
        lappend reps [string range $f [string length [ilma::root]]+1 end]
    }
    ilma::write [file join $work spec$n.tcl] "release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row r {quantity \"a figure\" unit $unit sense $sense brief $limit limit $limit
    kind binding block m corners {tt} views {sch} rev 0 reason \"\" attempts {$reps}}
"
}
ilma::test "spec: an out-of-reach row's best attempt, the highest of a min row and the lowest of a max row, in both orders" {
    set work [ilma::root build run test_extremes_spec]
    file delete -force $work
    file mkdir $work/attempts
    set n 0
    foreach {sense limit unit figs want} {min 70 dB {61.0 66.5 62.0} 66.5 min 70 dB {66.5 62.0 61.0} 66.5
                                          max 250 uA {300.0 260.0 280.0} 260.0 max 250 uA {260.0 280.0 300.0} 260.0} {
        ilma::spec::load [attempts_table $work [incr n] $sense $limit $unit $figs]
        ilma::expect {[ilma::spec::best_attempt r] == $want} "$sense row, attempts $figs: best [ilma::spec::best_attempt r], want $want"
    }
    ilma::spec::load
}

# --- the loop ----------------------------------------------------------------------------
ilma::test "loop peak: the highest mean of three neighbours, at the low or the high end of the sweep" {
    set lo {{-40 40.0} {-30 50.0} {-20 70.0} {-12 71.0} {-6 69.0} {-3 55.0} {-1 30.0}}
    lassign [loop::peak $lo] pk a
    ilma::expect {[near $pk 70.0] && $a == -12} "peak $pk at $a"
    set hi {{-40 40.0} {-30 50.0} {-20 55.0} {-12 60.0} {-6 69.0} {-3 71.0} {-1 70.0}}
    lassign [loop::peak $hi] pk a
    ilma::expect {[near $pk 70.0] && $a == -3} "peak $pk at $a"
}
ilma::test "behavioural datasheet check: a row missing or extra at a table's end fails" {
    ilma::spec::load
    set t [ilma::slurp [ilma::root loop beh_datasheet.md]]
    set recs {}
    foreach {- a b r th} [regexp -all -line -inline {^\| (-?[\d.]+) \| ([\d.]+) \| ([\d.]+) \| [-+][\d.]+ \| (-?[\d.]+) \|} $t] {
        lappend recs [dict create amp $a beh [dict create sndr $b thd $th] tcl [dict create sndr $r thd [expr {$th - 1.0}]]]
    }
    ilma::expect {[llength $recs] >= 8} "[llength $recs] sweep rows in loop/beh_datasheet.md"
    set sw [split [string trimright [sweep::sweep_table $recs] \n] \n]
    set good "[sweep::param_table]\n[join $sw \n]\n[sweep::figure_table [sweep::figures $recs]]"
    ilma::expect {![llength [sweep::datasheet_check $good "" $recs]]} "as made: [sweep::datasheet_check $good {} $recs]"
    set last [lindex $sw end]
    foreach {what text} [list "the last sweep row gone" [string map [list "$last\n" ""] $good] \
                              "a sweep row added at the end" [string map [list "$last\n" "$last\n$last\n"] $good]] {
        set p [sweep::datasheet_check $text "" $recs]
        ilma::expect {[llength $p] == 1 && [string match "sweep table*" [lindex $p 0]]} "$what: $p"
    }
}

# --- the device tables ---------------------------------------------------------------------
ilma::test "tables: between two lengths the gm/ID range is what both reach, whichever sets each end" {
    foreach dev {sg13_hv_nmos sg13_hv_pmos} {
        lassign [ilma::table::lengths $dev] a b
        set L [expr {sqrt($a * $b)}]
        lassign [ilma::table::range $dev $L] lo hi
        ilma::expect {![catch {ilma::table::lookup $dev $L $lo}] && ![catch {ilma::table::lookup $dev $L $hi}]} "$dev: the range's ends $lo..$hi are not served"
        ilma::expect {[catch {ilma::table::lookup $dev $L [expr {$lo * 0.999}]}] && [catch {ilma::table::lookup $dev $L [expr {$hi * 1.001}]}]} "$dev: past $lo..$hi served"
        # each end is the narrower of the two lengths' ranges
        lassign [ilma::table::range $dev $a] alo ahi
        lassign [ilma::table::range $dev $b] blo bhi
        ilma::expect {$lo >= $alo && $lo >= $blo && $hi <= $ahi && $hi <= $bhi && ($lo == $alo || $lo == $blo) && ($hi == $ahi || $hi == $bhi)} "$dev: $lo..$hi against $alo..$ahi and $blo..$bhi"
    }
}

# --- at the call -------------------------------------------------------------------------
# The cases above hold each selection; these hold the code that calls it and carries the
# value into a page, a CSV, a record or a verdict, on planted inputs with the extreme in
# one place and then in another: the call reading the other extreme (or one side only)
# fails here even where every procedure it calls is right.

# The loop's sizing (loop/loop_size.tcl): each record's largest states and steps, which
# become x1_max, x2_max and step1_max of loop_sizes.csv, and the most stable amplitude.
# The records' order is the loop's own, so the extreme is planted first, last and just
# after the skipped start (which must not count); tests/test_loop.tcl holds the calls by
# a fresh run of the whole sizing against the committed table.
ilma::test "at the call, loop sizing: a record's largest |x1|, |x2| and one-phase steps, first or last, the skipped start left out" {
    set base {0.1 -0.2 0.15 -0.1 0.05 0.12}
    foreach {where x1 x2} [list \
            first [linsert $base 2 -0.9] [linsert [lmap x $base {expr {$x / 2}}] 2 0.7] \
            last  [concat $base -0.9]    [concat [lmap x $base {expr {$x / 2}}] 0.7]] {
        set skip 2
        # before the skip, a larger state still, that no record counts
        set x1 [linsert $x1 0 5.0 -5.0]; set x2 [linsert $x2 0 -4.0 4.0]
        set m [size::state_maxima $x1 $x2 $skip]
        set want1 0.0; set want2 0.0; set st1 0.0; set st2 0.0
        foreach v [lrange $x1 $skip end] { set want1 [expr {max($want1, abs($v))}] }
        foreach v [lrange $x2 $skip end] { set want2 [expr {max($want2, abs($v))}] }
        set d1 [lsort -real -decreasing [lmap a [lrange $x1 $skip end-1] b [lrange $x1 [expr {$skip + 1}] end] {expr {abs($b - $a)}}]]
        set d2 [lsort -real -decreasing [lmap a [lrange $x2 $skip end-1] b [lrange $x2 [expr {$skip + 1}] end] {expr {abs($b - $a)}}]]
        ilma::expect {[dict get $m max_x1] == 0.9 && [dict get $m max_x2] == 0.7} "$where: max_x1 [dict get $m max_x1] (0.9), max_x2 [dict get $m max_x2] (0.7)"
        ilma::expect {[near [dict get $m step1] [lindex $d1 0]] && [near [dict get $m step2] [lindex $d2 0]]} "$where: steps [dict get $m step1] [dict get $m step2], the records' largest [lindex $d1 0] [lindex $d2 0]"
    }
}
ilma::test "at the call, loop sizing: the most stable amplitude is the largest within 6 dB of the peak, from the peak up" {
    # {amp sqnr}: the peak 74 dB at -5 dBFS; within 6 dB up to -2, overloaded past it
    set sw {{-40 40} {-20 60} {-10 70} {-5 74} {-4 73} {-3 71} {-2 68.5} {-1 60} {-0.5 30}}
    foreach s [list $sw [lreverse $sw]] {
        ilma::expect {[size::msa $s 74 -5] == -2} "msa [size::msa $s 74 -5], -2 dBFS"
    }
    # an amplitude below the peak's within 6 dB is no more stable than the peak's
    ilma::expect {[size::msa {{-8 73} {-5 74} {-4 60}} 74 -5] == -5} "msa [size::msa {{-8 73} {-5 74} {-4 60}} 74 -5]"
    # the maxima over a sweep stop at the design amplitude, whichever record holds them
    set rows {{-20 60 0.2 0.1 0.05 0.02} {-5 74 0.6 0.4 0.2 0.1} {-2 68 0.9 0.8 0.5 0.3}}
    foreach r [list $rows [lreverse $rows]] {
        ilma::expect {[size::maxima $r -5] eq {0.6 0.4 0.2 0.1}} "maxima up to -5 dBFS: [size::maxima $r -5]"
    }
}
ilma::test "at the call, dsm datasheet: the estimate's range and its most conservative switch, in both orders" {
    set q [list [dict create role in corner tt ratio 1.7] [dict create role dh corner ff_cold ratio 4.6] [dict create role t1 corner ss_hot ratio 1.07]]
    foreach rr [list $q [lreverse $q] [lrange $q 1 end]] {
        set t [dsmds::estimate_text $rr]
        ilma::expect {[string match "*: 1.07 to 4.60 times the simulated resistance over every switch and corner, the most for dh (one PMOS) at ff_cold,*" $t]} $t
    }
    # the greatest first, then last
    foreach rr [list [lrange $q 0 1] [lreverse [lrange $q 0 1]]] {
        set t [dsmds::estimate_text $rr]
        ilma::expect {[string match "*: 1.70 to 4.60 times*the most for dh (one PMOS) at ff_cold,*" $t]} $t
    }
}
ilma::test "at the call, dsm datasheet: a switch's row shows its worst corner, wherever it comes" {
    set q [list [dict create role in corner tt r_sim 1200.0 r_table 1500.0] [dict create role in corner ss_hot r_sim 2100.0 r_table 2600.0] \
               [dict create role in corner ff_cold r_sim 900.0 r_table 1000.0] [dict create role t1 corner tt r_sim 5000.0 r_table 6000.0]]
    foreach rr [list $q [lreverse $q] [lrange $q 1 end]] {
        set lines [split [dsmds::switch_rows $rr] \n]
        set in [lsearch -inline $lines "| in |*"]
        ilma::expect {[string match "*| 2.1 (ss_hot) | 2.6 |*" $in]} $in
        set t1 [lsearch -inline $lines "| t1 |*"]
        ilma::expect {[string match "*| 5.0 (tt) | 6.0 |*" $t1]} $t1
        ilma::expect {[string match "*| - | - |*" [lsearch -inline $lines "| dh |*"]]} "a switch without rows: [lsearch -inline $lines {| dh |*}]"
    }
}
ilma::test "at the call, dsm datasheet: the records' minutes and points a cycle as ranges, in both orders" {
    set runs [list {seconds 1086 points 36000 cycles 1000} {seconds 900 points 45000 cycles 1000} {seconds 1620 points 30000 cycles 1000}]
    foreach r [list $runs [lreverse $runs] [lrange $runs 1 end] [lreverse [lrange $runs 1 end]]] {
        ilma::expect {[string match "The records themselves (the table above) took 15.0 to 27.0 min each with 30 to 45 time points a cycle,*" [dsmds::cost_text $r]]} [dsmds::cost_text $r]
    }
    ilma::expect {[dsmds::cost_text {}] eq ""} "no record"
}

ilma::test "at the call, dsm sizing: the fit's worst corner, first or last among the corners" {
    # the curves planted per corner (R falls as 1/W): ff spreads most, ss reaches the
    # greatest resistance; a limit every width meets, so the first width is the fit
    rename dsmsize::ron_curve ron_curve_kept
    proc dsmsize::ron_curve {sw vlo vhi vdd corner temp {n 23}} {
        set w [dict get $sw wn]
        expr {$corner eq "mos_ss" ? [list [list 0.0 [expr {550.0 / $w}]] [list 1.0 [expr {600.0 / $w}]]] : [list [list 0.0 [expr {100.0 / $w}]] [list 1.0 [expr {500.0 / $w}]]]}
    }
    try {
        foreach corners {{{mos_ff -40} {mos_ss 85}} {{mos_ss 85} {mos_ff -40}}} {
            lassign [dsmsize::fit tg 0.0 1.0 3.3 1e-12 1e12 series 1e4 $corners] sw w worst worst_c dtau
            set w0 [dict get $sw wn]
            ilma::expect {[near $worst [expr {600.0 / $w0}]] && $worst_c eq {mos_ss 85} && [near $dtau [expr {400.0 / $w0 * 1e-12}]]} "$corners: R $worst at $worst_c, dtau $dtau"
        }
    } finally {
        rename dsmsize::ron_curve {}
        rename ron_curve_kept dsmsize::ron_curve
    }
}
ilma::test "at the call, dsm sizing: a switch's R tt is the greatest of its typical curve, rising or falling" {
    foreach cvt {{{0.0 1000.0} {0.5 1500.0} {1.0 2500.0}} {{0.0 2500.0} {0.5 1500.0} {1.0 1000.0}}} {
        set c [dsmsize::r_columns $cvt 3000.0 {mos_ss 85} 9000.0 1e-9 1e-5]
        ilma::expect {[dict get $c r_tt] == 2500 && [dict get $c r_worst] == 3000 && [dict get $c worst] eq "mos_ss@85C"} "$cvt: $c"
    }
}
ilma::test "at the call, dsm sizing: the tail's least margin at each level, first or last, into the CSV and the note" {
    set a {{mos_tt@27C 0.35} {mos_ss@85C 0.28} {mos_ff@-40C 0.40}}
    set b {{mos_tt@27C 0.12} {mos_ss@85C 0.20} {mos_ff@-40C 0.09}}
    foreach {va vb} [list $a $b [lreverse $a] [lreverse $b]] {
        lassign [dsmsize::tail_report [dict create 1.2 $va 1.65 $vb] 1.2 1.65 1.5] rows md
        lassign $rows r1 r2
        ilma::expect {[dict get $r1 value] eq "0.280" && [string match "*(mos_ss@85C)" [dict get $r1 why]]} "vicm: $r1"
        ilma::expect {[dict get $r2 value] eq "0.090" && [string match "*(mos_ff@-40C)" [dict get $r2 why]]} "vcm: $r2"
        ilma::expect {[string match "*At vicm the tail keeps at least 280 mV over saturation (mos_ss@85C); at vcm only 90 mV (mos_ff@-40C).*" $md]} $md
    }
}
ilma::test "at the call, dsm switches: a row's simulated worst over the range and the tables' greatest, rising or falling" {
    set r [dict create vlo 0.5 vhi 2.5 r_limit 1e5]
    set up {{0.0 100.0} {1.0 200.0} {2.0 300.0} {3.0 400.0}}
    set down [lmap p $up {list [lindex $p 0] [expr {600.0 - [lindex $p 1]}]}]
    foreach sim [list $up $down] tab [list $down $up] want {350 450} wtab {500 400} {
        set row [dsmron::row in $r tt x $sim $tab]
        ilma::expect {[dict get $row r_sim] == $want && [dict get $row r_table] == $wtab && [dict get $row verdict] eq "pass"} "$sim: $row"
    }
    set row [dsmron::row in [dict replace $r r_limit 400.0] tt x $down $up]
    ilma::expect {[dict get $row verdict] eq "fail"} "the worst 450 over a 400 limit: $row"
}

ilma::test "at the call, dsm records: run.txt's vref_err_max the largest error, either sign, first or last" {
    # four rows a cycle: time, three unused, the charge meters (columns 4..6), the pins'
    # reference in column 7 (row 4 i + 2: phi2e's fall)
    proc samplerows {errs} {
        set out {}; set i 0
        foreach e $errs {
            foreach k {0 1 2 3} {
                set t [expr {1e-6 * $i + 2.5e-7 * $k}]
                lappend out [list $t 0 0 0 [expr {1e-3 * $t}] [expr {2e-3 * $t}] [expr {-1e-3 * $t}] [expr {$k == 2 ? 3.3 + $e : 9.9}]]
            }
            incr i
        }
        return $out
    }
    foreach errs {{-5e-3 2e-3 1e-3 0.0 9.0} {1e-3 2e-3 -5e-3 0.0 9.0} {5e-3 -2e-3 1e-3 0.0 9.0}} {
        # the last cycle's 9 V is past the N - 1 cycles read
        set f [behrun::sch_figures [samplerows $errs] 4 3.3]
        ilma::expect {[dict get $f vref_err_max] eq "0.005" && [near [dict get $f i_vdd] 1e-3 1e-6]} "$errs: $f"
    }
}

ilma::test "at the call, noise check: the record's largest deviations, either sign, first or last" {
    set band {{0.30 50} {-0.40 2000}}
    foreach {tran model alpha scatter want_at} {
        {-0.7 0.2 0.5} {0.1 -0.3 0.2} {0.05 0.1 -0.6} {0.9 0.1 0.2} 100
        {0.5 0.2 -0.7} {0.2 -0.3 0.1} {-0.6 0.1 0.05} {0.2 0.1 0.9} 10000} {
        set res [dict create]
        foreach f {100 1000 10000} a $tran b $model c $alpha d $scatter {
            dict set res $f [dict create dev_tran $a dev_model $b dev_alpha $c scatter $d]
        }
        foreach {band_dev bm ba} [list $band 0.300 -0.400 [lreverse $band] -0.400 0.300] {
            lassign [nchk::maxima $res {100 1000 10000} $band_dev] l raw
            ilma::expect {[dict get $l dev_tran_max] eq "-0.700" && [dict get $l dev_tran_max_at] eq $want_at} "transient: $l"
            ilma::expect {[dict get $l dev_model_max] eq "-0.300" && [dict get $l dev_model_max_at] eq "1000"} "model: $l"
            ilma::expect {[dict get $l dev_alpha_max] eq "-0.600" && [dict get $l scatter_max] eq "0.900"} "alpha, scatter: $l"
            ilma::expect {[dict get $l dev_model_band_max] eq $bm && [dict get $l dev_alpha_band_max] eq $ba} "band: $l"
        }
    }
}
ilma::test "at the call, noise check: the verdict takes the model's largest deviation over the band, first or last" {
    # white-only models: the followed one 1e-16 V^2/Hz, the other 2e-16
    set m1 {1e-16 0.0 1.0}; set ma {2e-16 0.0 1.0}
    proc bandpts {devs} {
        set out {}
        foreach f {20 100 1000 10000} d $devs { lappend out $f [expr {1e-16 / pow(10.0, $d / 10.0)}] }
        return $out
    }
    foreach devs {{-1.5 0.3 0.2 0.1} {0.1 0.2 0.3 -1.5} {1.5 -0.3 0.2 0.1}} at {20 10000 20} {
        lassign [nchk::judge [bandpts $devs] $m1 $ma "" {0.1 -0.2} 1.0] band_dev v
        lassign [lindex $band_dev 0] d f
        ilma::expect {$v eq "fail" && [near [expr {abs($d)}] 1.5 1e-9] && $f == $at} "$devs: $v, band $band_dev"
    }
    foreach devs {{-0.9 0.3 0.2 0.1} {0.1 0.2 0.3 0.9}} {
        lassign [nchk::judge [bandpts $devs] $m1 $ma "" {0.1 -0.2} 1.0] band_dev v
        ilma::expect {$v eq "pass"} "$devs within 1 dB: $v, band $band_dev"
    }
}

ilma::test "at the call, loop sweep: each view's peak SNDR and its amplitude, low or high in the sweep" {
    set amps {-60 -50 -40 -30 -20 -12 -6 -3 -1}
    set lo {10.0 20.0 30.0 40.0 60.0 70.0 62.0 50.0 40.0}
    set hi {9.0 19.0 29.0 39.0 49.0 57.0 66.0 72.0 68.0}
    foreach {b t bpk bapk tpk tapk} [list $lo $hi 64.0 -12 [expr {206.0 / 3}] -3 $hi $lo [expr {206.0 / 3}] -3 64.0 -12] {
        set recs [lmap a $amps x $b y $t {dict create amp $a beh [dict create sndr $x thd -80] tcl [dict create sndr $y thd -81]}]
        set f [sweep::figures $recs]
        ilma::expect {[near [dict get $f beh peak] $bpk 1e-9] && [dict get $f beh apk] == $bapk} "beh: [dict get $f beh]"
        ilma::expect {[near [dict get $f tcl peak] $tpk 1e-9] && [dict get $f tcl apk] == $tapk} "tcl: [dict get $f tcl]"
    }
}

ilma::test "at the call, spec: the not-met list and the report print an out-of-reach row's best attempt, in both orders" {
    set work [ilma::root build run test_extremes_spec_call]
    file delete -force $work
    file mkdir $work/attempts
    set n 0
    foreach {sense limit unit figs miss want} {min 70 dB {66.5 62.0 61.0} 60.0 66.5 min 70 dB {61.0 62.0 66.5} 60.0 66.5
                                               max 250 uA {260.0 280.0 300.0} 320.0 260.0 max 250 uA {300.0 280.0 260.0} 320.0 260.0} {
        ilma::spec::load [attempts_table $work [incr n] $sense $limit $unit $figs]
        set d [file join $work meas$n]
        file mkdir $d
        ilma::spec::measdir $d
        ilma::spec::record r tt sch $miss
        lassign [ilma::spec::notmet_text] t
        ilma::expect {[string match "*out of reach after 3 recorded attempts*best figure $want $unit*" $t]} "$sense row, attempts $figs: $t"
        ilma::spec::report [file join $work report$n.md]
        set rep [ilma::slurp [file join $work report$n.md]]
        ilma::expect {[string match "*out of reach after 3 recorded attempts*; best figure $want $unit*" $rep]} "$sense row, attempts $figs: the report says [regexp -inline {best figure [^\n]*} $rep]"
    }
    ilma::spec::load
}

ilma::test "at the call, ota bench (swing): the least gain's row and the output limit into the record, either end" {
    set nsw 100
    foreach {end want_vod} {0 -1.0 100 1.0} {
        set rows {}
        for {set i 0} {$i <= $nsw} {incr i} {
            set v [expr {-1.0 + 0.02 * $i}]
            lappend rows [list $v $v [expr {$v * 1e-3}] [expr {$i == $end ? 66.0 : 70.0 - 2.0 * $v * $v + ($i == 100 - $end ? 1.0 : 0.0)}]]
        }
        foreach {pos neg} {1.90 1.70 1.70 1.90} {
            set r [ota::swing_reading $rows [wide $pos $neg 70.0] $nsw 1.0]
            ilma::expect {[dict get $r a_min_db] == 66.0 && [near [dict get $r vod_at_min] $want_vod] && [dict get $r a_0_db] == 70.0} "least at row $end: $r"
            ilma::expect {[near [dict get $r vod_lim] 1.70] && [near [dict get $r vod_lim_pos] $pos]} "limits +$pos -$neg: $r"
        }
    }
}
ilma::test "at the call, ota bench (slew): the kick against the step, up and down" {
    proc wave {sg} {
        set w {}
        for {set i 0} {$i <= 400} {incr i} {
            set t [expr {$i * 1e-10}]
            lappend w [list $t [expr {$sg * ($t < 2e-9 ? -0.05 * $t / 2e-9 : 0.5 - 0.55 * exp(-($t - 2e-9) / 5e-9))}]]
        }
        return $w
    }
    foreach sg {1 -1} {
        set r [ota::slew_reading [wave $sg] [lindex [wave $sg] end 1] x]
        ilma::expect {[near [dict get $r vod_kick] [expr {-$sg * 0.05}] 1e-9]} "step [expr {$sg > 0 ? "up" : "down"}]: $r"
        # from the kick, 20 % .. 80 % of the way to the final value
        ilma::expect {[dict get $r sr] > 0 && [dict get $r sr] < 0.6 * 0.55 / (5e-9 * log(4.0)) * 1.01} "slew rate [dict get $r sr]"
    }
}
ilma::test "at the call, ota bench (noise): the record's white floor the least density inside the window, either side" {
    set up [spectrum {apply {f { expr {1e-8 * sqrt($f / 1e4)} }}}]
    set down [spectrum {apply {f { expr {1e-8 * sqrt(1e7 / $f)} }}}]
    foreach sp [list $up $down] {
        set r [ota::noise_reading $sp]
        ilma::expect {[near [dict get $r vn_white] 1e-8]} $r
    }
}
ilma::test "at the call, ota bench (cmfb): the largest of the last four errors into the record and the verdict, first or last" {
    # phase-end errors, two phases a cycle: settling, then the last four
    proc cmwave {errs} {
        set w {}
        for {set i 0} {$i <= 4000} {incr i} {
            set t [expr {$i * 1e-9}]
            set e [lindex $errs [expr {min(int($t / 5e-7), [llength $errs] - 1)}]]
            lappend w [list $t [expr {1.65 + $e}] 0.5 0.7]
        }
        return $w
    }
    foreach last {{0.004 -0.009 0.002 0.001} {0.001 0.002 -0.009 0.004} {-0.009 0.004 0.002 0.001} {0.001 0.002 0.004 0.009}} {
        set errs [concat {0.2 0.1 0.05 0.03} $last]
        lassign [ota::cmfb_reading [cmwave $errs] 1e-6 1.65 2e-9 4 0.005 3] r csv
        ilma::expect {[near [dict get $r cm_err_last_max] 0.009 1e-6] && [dict get $r cm_verdict] eq "fail"} "$last against 5 mV: $r"
        lassign [ota::cmfb_reading [cmwave $errs] 1e-6 1.65 2e-9 4 0.01 3] r csv
        ilma::expect {[near [dict get $r cm_err_last_max] 0.009 1e-6] && [dict get $r cm_verdict] eq "pass" && [dict get $r cm_settle_cycles] == 2.5} "$last against 10 mV: $r"
    }
}
ilma::test "at the call, ota bench (mc deck): each sample's least gain over the swing, at its start or its end" {
    set d [ilma::rundir test_extremes_mc_ctl]
    set ctl ""
    foreach vals {{68.2 69.5 70.0 69.4 68.6} {68.6 69.4 70.0 69.5 68.2}} {
        append ctl [ota::mc_ctl 1 "dc Vdd 0 1 0.25" "compose adb values [join $vals]\ncompose vid values 1 2 3 4 5\ncompose vod values 1 2 3 4 5" 2 ""]
    }
    ilma::write $d/deck.cir "* the Monte Carlo's control on planted vectors\nVdd a 0 1\nR1 a 0 1k\n.control\n$ctl\nquit\n.endc\n.end\n"
    file delete $d/mc.txt
    ilma::spice $d deck.cir
    set lines [split [string trim [ilma::slurp $d/mc.txt]] \n]
    ilma::expect {[llength $lines] == 2} "mc.txt: $lines"
    foreach l $lines { ilma::expect {[near [lindex $l 4] 68.2 1e-9] && [near [lindex $l 2] 70.0 1e-9]} "a sample's line: $l" }
}

ilma::test "at the call, ota sizing: cl the least of the loads the note lists, cl_max the greatest" {
    set d [ilma::root build run test_extremes_ota_size]
    file delete -force $d
    exec tclsh [ilma::root ota ota_size.tcl] -out $d
    set p [dict create]
    foreach r [ilma::csv_read $d/ota_params.csv] { dict set p [dict get $r name] [dict get $r value] }
    regexp {The loop's loads per output[^:]*:([^\n]*) the smallest, ([\d.]+) fF} [ilma::slurp $d/ota_sizing.md] -> list small
    set loads [regexp -all -inline {[\d.]+(?= fF)} $list]
    lassign [lsort -real $loads] lo
    set hi [lindex [lsort -real $loads] end]
    ilma::expect {[llength $loads] == 4 && $lo < $hi} "the note's loads: $list"
    ilma::expect {abs([dict get $p cl] * 1e15 - $lo) <= 0.05 && $small == $lo} "cl [dict get $p cl], the note's smallest $small, the loads $loads"
    ilma::expect {abs([dict get $p cl_max] * 1e15 - $hi) <= 0.05} "cl_max [dict get $p cl_max], the loads $loads"
}

ilma::test "at the call, extraction gate: its net lines run from the largest estimate down, whatever the order given" {
    set nets {a 5 b 20 c 10 vss 30}
    set d [dict create]
    foreach {k v} [lreverse $nets] { dict set d $v $k }
    foreach en [list $nets $d {c 10 vss 30 a 5 b 20}] {
        set est [dict create total 65 substrate vss nets $en aliases {vss vss a a b b c c}]
        set l [sign::cap_compare ".subckt ota a b c vss\nC1 a vss 5f\nC2 b vss 20f\nC3 c vss 10f\n.ends ota\n" $est]
        set order [lmap x [lsearch -all -inline $l "caps_net *"] {lindex $x 1}]
        ilma::expect {$order eq {vss b c a}} "estimate $en: $order"
    }
}

ilma::test "at the call, device page: the fT range's least and most under, the worst agreements, in both orders" {
    # three AC points, gm/(2 pi Cgg) at 0.99, 0.95 and 0.90 of the crossover, each at a
    # length of its own; two finite-difference points
    proc acpt {L q e} {
        set cgg 1e-15; set gm 1e-5
        set ft [expr {$gm / (2 * acos(-1) * $cgg)}]
        list ac {1 30} [dict create L $L gm $gm Cgg $cgg Cdg 0.1e-15] [dict create Cgg [expr {$cgg * (1 + $e)}] fT [expr {$ft / $q}]]
    }
    proc fdpt {e} {
        list fd {0 20} [dict create L 0.45e-6 Id 1e-6 gm 1e-5 gds 1e-7 gmb 2e-6] [dict create Id [expr {1e-6 * (1 + $e)}] gm 1e-5 gds 1e-7 gmb 2e-6]
    }
    set pts [list [acpt 0.45e-6 0.99 1e-3] [fdpt 1e-4] [acpt 0.9e-6 0.90 4e-3] [fdpt 5e-4] [acpt 1.8e-6 0.95 2e-3]]
    foreach p [list $pts [lreverse $pts]] {
        set f [readme::checks_of [list "sg13_hv_nmos mos_tt 27" [dict create points $p]]]
        ilma::expect {[string match "1.0..10.0 % under the crossover over these 3 points (least under at nmos 0.45 um at *, mos_tt 27 C; most at nmos 0.9 um at *" [dict get $f FTRANGE]]} [dict get $f FTRANGE]
        ilma::expect {[dict get $f CGGAGREE] eq "0.4 %"} "Cgg: [dict get $f CGGAGREE]"
        ilma::expect {[string match "Id 0.05 %,*" [dict get $f FDAGREE]]} "Id: [dict get $f FDAGREE]"
    }
}

# --- the Monte Carlo records against their samples ------------------------------------------
# mc.txt of a bench's run folder: one sample a line, columns as the bench echoes them
proc samples {bench} {
    set f [ilma::root build run ota_${bench}_tt_sch mc.txt]
    if {![file exists $f]} { error "missing $f (make ota-sim)" }
    lmap line [split [string trim [ilma::slurp $f]] \n] { regexp -all -inline {\S+} $line }
}
proc record {bench} {
    set f [ilma::root build ota res ota_${bench}_tt_sch.txt]
    if {![file exists $f]} { error "missing $f (make ota-sim)" }
    ilma::results $f
}
# the least and the greatest of column k, by sorting
proc ends {rows k} {
    set s [lsort -real [lmap r $rows {lindex $r $k}]]
    list [lindex $s 0] [lindex $s end]
}
ilma::test "ota mc record: the least and greatest gains and the largest offset are the samples' own" {
    set rows [samples mc]
    set r [record mc]
    ilma::expect {[llength $rows] == [dict get $r mc_runs] && [llength $rows] >= 2} "[llength $rows] samples, [dict get $r mc_runs] runs"
    foreach {k col} {a0 2 amin 4} {
        lassign [ends $rows $col] lo hi
        ilma::expect {$lo < $hi} "$k: the samples do not spread ($lo..$hi)"
        ilma::expect {[dict get $r ${k}_min] == $lo && [dict get $r ${k}_max] == $hi} "${k}_min [dict get $r ${k}_min], ${k}_max [dict get $r ${k}_max]; the samples run $lo..$hi"
    }
    set big [lindex [lsort -real [lmap x $rows {expr {abs([lindex $x 1])}}]] end]
    ilma::expect {[dict get $r vos_absmax] == $big} "vos_absmax [dict get $r vos_absmax], the samples' largest |vos| $big"
}
ilma::test "ota psrr record: the worst and the best are the samples' least and greatest" {
    set rows [samples psrr]
    set r [record psrr]
    lassign [ends $rows 1] lo hi
    ilma::expect {$lo < $hi && [llength $rows] == [dict get $r psrr_runs]} "[llength $rows] samples $lo..$hi, [dict get $r psrr_runs] runs"
    ilma::expect {[dict get $r psrr_dm_min] == $lo && [dict get $r psrr_dm_max] == $hi} "psrr_dm_min [dict get $r psrr_dm_min], psrr_dm_max [dict get $r psrr_dm_max]; the samples run $lo..$hi"
}
# The noise bench's band total by the trapezoid over its printed spectrum, clipped to
# 20 Hz..10 kHz, against ngspice's own integral over the band (0.4 % apart measured): a
# band edge taken from the wrong side (the spectrum below 20 Hz, or everything above
# 10 kHz) lifts it by tens of percent.
ilma::spec::load
foreach view {sch pex} {
    foreach c [ilma::spec::corners [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]] {
        ilma::test "ota $c $view: noise band total by the trapezoid within 2 % of ngspice's" {
            set f [ilma::root build ota res ota_noise_${c}_$view.txt]
            if {![file exists $f]} { error "missing $f (make ota-sim / ota-pexsim)" }
            set r [ilma::results $f]
            ilma::expect {[ilma::agree [dict get $r vn_band_trap] [dict get $r vn_band] 0.02 rel]} "trapezoid [dict get $r vn_band_trap] V, ngspice [dict get $r vn_band] V"
        }
    }
}
