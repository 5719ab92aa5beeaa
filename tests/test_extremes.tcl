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
ilma::test "spec: an out-of-reach row's best attempt, the highest of a min row and the lowest of a max row, in both orders" {
    set work [ilma::root build run test_extremes_spec]
    file delete -force $work
    file mkdir $work/attempts
    set n 0
    foreach {sense limit unit figs want} {min 70 dB {61.0 66.5 62.0} 66.5 min 70 dB {66.5 62.0 61.0} 66.5
                                          max 250 uA {300.0 260.0 280.0} 260.0 max 250 uA {260.0 280.0 300.0} 260.0} {
        set reps {}
        foreach fig $figs {
            set f [file join $work attempts a[incr n].md]
            ilma::write $f "# attempt\n\nfigure: $fig $unit\n"
            lappend reps [string range $f [string length [ilma::root]]+1 end]
        }
        set spec [file join $work spec$n.tcl]
        ilma::write $spec "release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row r {quantity \"a figure\" unit $unit sense $sense brief $limit limit $limit
    kind binding block m corners {tt} views {sch} rev 0 reason \"\" attempts {$reps}}
"
        ilma::spec::load $spec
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
