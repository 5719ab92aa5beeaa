# The specification checker: every gate just past and just inside its limit, the table
# against the brief's own figures, the one-revision rule, the not-met list and the gate.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma


set cases [ilma::root tests cases]
set work [ilma::root build run spec_test_[pid]]
file delete -force $work
file mkdir $work
set n 0
# a fresh, empty record folder per case: tests never touch build/meas
proc fresh {} {
    global work n
    set d [file join $work meas[incr n]]
    file mkdir $d
    ilma::spec::measdir $d
    return $d
}
proc refused {file pattern} {
    set rc [catch {ilma::spec::load $file} msg]
    ilma::expect {$rc == 1} "$file was accepted"
    ilma::expect {[string match $pattern $msg]} "$file refused for another reason: $msg"
}
proc whys {nm id} {
    foreach x $nm { if {[lindex $x 0] eq $id} { return [lindex $x 1] } }
    return {}
}

# ------------------------------------------------------------------ the brief's figures
# Typed from /work/shared/references/brief.txt ("Specification" and "Stretch rows"):
# id {sense brief unit kind}. Used when the brief is not beside the clone.
set typed {
    sndr_peak    {min 70  dB  binding}
    dr           {min 74  dB  binding}
    ota_gain     {min 60  dB  binding}
    ota_pm       {min 60  deg binding}
    i_analog     {max 250 uA  binding}
    area         {max 0.2 mm2 binding}
    sndr_stretch {min 78  dB  stretch}
    thd          {max -80 dBc stretch}
    psrr_1k      {min {}  dB  stretch}
}

# The brief as CI sees it: shared/ inside the clone or beside it.
proc brief_file {} {
    foreach f [list [ilma::root shared references brief.txt] \
                   [file normalize [ilma::root .. shared references brief.txt]]] {
        if {[file readable $f]} { return $f }
    }
    return ""
}

# Parses the brief's Specification bullets and Stretch line into the same shape as $typed.
proc brief_parse {file} {
    set txt [ilma::slurp $file]
    if {![regexp {\nSpecification[^\n]*\n((?:-[^\n]*\n)+)} $txt -> bullets]} {
        error "no Specification section in $file"
    }
    set map {
        {^peak SNDR}        sndr_peak
        {^DR\M}             dr
        {DC gain}           ota_gain
        {phase margin}      ota_pm
        {current}           i_analog
        {^area}             area
    }
    set out {}
    foreach line [split [string trim $bullets] \n] {
        if {![regexp {^-\s*(.*?)\s+at (least|most)\s+(-?[0-9.]+)\s*(\S+)} $line -> what lm fig unit]} {
            error "unread bullet: $line"
        }
        if {$unit eq "degrees"} { set unit deg }
        set id ""
        foreach {re i} $map { if {[regexp $re $what]} { set id $i; break } }
        if {$id eq ""} { error "no row id for bullet: $line" }
        dict set out $id [list [expr {$lm eq "least" ? "min" : "max"}] $fig $unit binding]
    }
    if {![regexp {Stretch rows:([^\n]*)} $txt -> s]} { error "no Stretch rows line" }
    if {![regexp {SNDR\s+(-?[0-9.]+)\s*dB} $s -> f]} { error "no stretch SNDR in: $s" }
    dict set out sndr_stretch [list min $f dB stretch]
    if {![regexp {THD below\s+(-?[0-9.]+)\s*dBc} $s -> f]} { error "no stretch THD in: $s" }
    dict set out thd [list max $f dBc stretch]
    if {![regexp {PSRR at 1 kHz} $s]} { error "no stretch PSRR in: $s" }
    dict set out psrr_1k [list min {} dB stretch]
    return $out
}

set bf [brief_file]
if {$bf ne ""} {
    ilma::test spec_brief_parsed_agrees_with_typed_copy {
        set p [brief_parse $bf]
        ilma::expect {[lsort [dict keys $p]] eq [lsort [dict keys $typed]]} "rows: [dict keys $p]"
        dict for {id want} $typed {
            set got [dict get $p $id]
            foreach i {0 2 3} {
                ilma::expect {[lindex $got $i] eq [lindex $want $i]} "$id: brief says $got, typed $want"
            }
            if {[lindex $want 1] ne ""} {
                ilma::expect {[lindex $got 1] == [lindex $want 1]} "$id: brief says $got, typed $want"
            }
        }
    }
    if {[catch {brief_parse $bf} brief]} { set brief $typed }
} else {
    puts "# brief.txt not beside the clone: comparing with the typed copy"
    set brief $typed
}

# ------------------------------------------------------------------ the real table
ilma::spec::load

ilma::test spec_table_loads_in_safe_child {
    set t [ilma::spec::load]
    ilma::expect {[dict get $t release] ne ""} "release line"
}

ilma::test spec_every_brief_row_present_with_its_figure_sense_kind {
    dict for {id want} $brief {
        lassign $want sense fig unit kind
        ilma::expect {$id in [ilma::spec::rows]} "row $id lost"
        set r [ilma::spec::row $id]
        ilma::expect {[dict get $r sense] eq $sense} "$id sense [dict get $r sense], brief $sense"
        ilma::expect {[dict get $r kind] eq $kind} "$id kind [dict get $r kind], brief $kind"
        ilma::expect {[dict get $r unit] eq $unit} "$id unit [dict get $r unit], brief $unit"
        if {$fig eq ""} {
            ilma::expect {[dict get $r brief] eq ""} "$id: the brief gives no figure"
        } else {
            ilma::expect {[dict get $r brief] == $fig} "$id brief figure [dict get $r brief], brief says $fig"
        }
    }
}

ilma::test spec_binding_rows_are_exactly_the_briefs {
    set b {}
    dict for {id want} $brief { if {[lindex $want 3] eq "binding"} { lappend b $id } }
    set t {}
    foreach id [ilma::spec::rows] {
        if {[dict get [ilma::spec::row $id] kind] eq "binding"} { lappend t $id }
    }
    ilma::expect {[lsort $t] eq [lsort $b]} "binding rows [lsort $t], brief [lsort $b]"
}

# An independent reading of the revision rule, not the loader's code.
ilma::test spec_limits_in_force_within_revision_rule {
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        dict with r {}
        if {$brief eq "" && $limit eq ""} continue
        if {$limit == $brief} { ilma::expect {$rev == 0} "$id rev $rev without a change"; continue }
        ilma::expect {$rev == 1} "$id revised with rev $rev"
        ilma::expect {[string trim $reason] ne ""} "$id revised without reason"
        set d [expr {$sense eq "min" ? $brief - $limit : $limit - $brief}]
        if {$d <= 0} continue
        if {[string match dB* $unit]} {
            ilma::expect {$d <= 6} "$id loosened by $d dB"
        } elseif {$unit eq "deg"} {
            ilma::expect {$d <= 10} "$id loosened by $d deg"
        } else {
            ilma::expect {$limit / double($brief) >= 0.5 && $limit / double($brief) <= 2} "$id loosened beyond 2x"
        }
    }
}

ilma::test spec_corners_typical_and_paired_extremes {
    set want {tt {mos_tt cap_typ} ss_hot {mos_ss cap_wcs} ff_cold {mos_ff cap_bcs}}
    dict for {c pair} $want {
        ilma::expect {$c in [ilma::spec::corners]} "corner $c lost"
        set k [ilma::spec::corner $c]
        ilma::expect {[list [dict get $k mos] [dict get $k cap]] eq $pair} "$c pairs [dict get $k mos] [dict get $k cap], not $pair"
        ilma::expect {[dict get $k vdd] == 3.3} "$c at [dict get $k vdd] V"
    }
    # slow MOS only with the largest CAP, fast only with the smallest, wherever they occur
    set ext 0
    foreach c [ilma::spec::corners] {
        set k [ilma::spec::corner $c]
        switch [dict get $k mos] {
            mos_ss { ilma::expect {[dict get $k cap] eq "cap_wcs"} "$c: slow MOS with [dict get $k cap]"; incr ext }
            mos_ff { ilma::expect {[dict get $k cap] eq "cap_bcs"} "$c: fast MOS with [dict get $k cap]"; incr ext }
        }
    }
    ilma::expect {$ext >= 2} "only $ext extreme corners"
}

# Area is geometry: one figure at tt. Every other binding row is held at typical and at
# both extremes, as the brief's CI paragraph asks.
ilma::test spec_binding_rows_at_typical_and_two_extremes {
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        if {[dict get $r kind] ne "binding"} continue
        ilma::expect {"tt" in [dict get $r corners]} "$id not at tt"
        if {$id eq "area"} continue
        set mos {}
        foreach c [dict get $r corners] { lappend mos [dict get [ilma::spec::corner $c] mos] }
        ilma::expect {"mos_ss" in $mos && "mos_ff" in $mos} "$id corners [dict get $r corners]"
    }
}

# ------------------------------------------------------------------ every gate, both sides
# Just = 0.01 of the unit, and a relative 1e-6 so no tolerance hides in the comparison.
proc edges {id} {
    set r [ilma::spec::row $id]
    set lim [dict get $r limit]
    set tiny [expr {max(1e-9, abs($lim) * 1e-6)}]
    ilma::expect {[ilma::spec::check $id $lim] eq "pass"} "$id exactly at $lim"
    foreach step [list 0.01 $tiny] {
        if {[dict get $r sense] eq "min"} {
            set in [expr {$lim + $step}]; set out [expr {$lim - $step}]
        } else {
            set in [expr {$lim - $step}]; set out [expr {$lim + $step}]
        }
        ilma::expect {[ilma::spec::check $id $in] eq "pass"} "$id $in inside $lim"
        ilma::expect {[ilma::spec::check $id $out] eq "fail"} "$id $out past $lim"
    }
    foreach bad {NaN nan Inf -Inf {} abc} {
        ilma::expect {[ilma::spec::check $id $bad] eq "fail"} "$id value '$bad' did not fail"
    }
}

foreach id [ilma::spec::rows] {
    set r [ilma::spec::row $id]
    if {[dict get $r limit] eq ""} {
        ilma::test spec_check_${id}_no_figure_prints_only {
            ilma::expect {[ilma::spec::check $id 55] eq "info"} "a number is printed"
            foreach bad {NaN {} abc} { ilma::expect {[ilma::spec::check $id $bad] eq "fail"} "'$bad'" }
        }
        continue
    }
    ilma::test spec_check_${id}_[dict get $r sense]_edges [list edges $id]
}

ilma::test spec_check_unknown_row_is_error {
    ilma::expect {[catch {ilma::spec::check no_such_row 1}]} "unknown row accepted"
}

# both senses on a table of our own, whatever the real one holds
ilma::test spec_check_synthetic_min_and_max {
    ilma::spec::load [file join $cases spec_small.tcl]
    ilma::expect {[dict get [ilma::spec::row gain] sense] eq "min"} "gain is min"
    ilma::expect {[dict get [ilma::spec::row cur] sense] eq "max"} "cur is max"
    edges gain
    edges cur
    edges str
    ilma::expect {[ilma::spec::check gain 61] eq "pass" && [ilma::spec::check cur 61] eq "pass"} "both inside"
    ilma::expect {[ilma::spec::check gain 251] eq "pass" && [ilma::spec::check cur 251] eq "fail"} "max side"
    ilma::expect {[ilma::spec::check gain 59] eq "fail" && [ilma::spec::check cur 59] eq "pass"} "min side"
}

# the limit in force, not the brief's figure, is what is held
ilma::test spec_check_uses_revised_limit {
    ilma::spec::load [file join $cases spec_rev_ok.tcl]
    ilma::expect {[ilma::spec::check sndr 64] eq "pass"} "64 at revised 64"
    ilma::expect {[ilma::spec::check sndr 63.99] eq "fail"} "63.99 below 64"
    ilma::expect {[ilma::spec::check cur 499.99] eq "pass"} "499.99 under 500"
    ilma::expect {[ilma::spec::check cur 500.01] eq "fail"} "500.01 over 500"
    ilma::expect {[ilma::spec::check area 0.011] eq "fail"} "tightened area"
    foreach id {sndr thd pm cur area gbw} { edges $id }
}

# ------------------------------------------------------------------ the revision rule
ilma::test spec_revision_within_rule_with_reason_loads {
    set t [ilma::spec::load [file join $cases spec_rev_ok.tcl]]
    ilma::expect {[dict get $t rows sndr limit] == 64} "sndr limit"
    ilma::expect {[ilma::spec::views] eq {pex sch}} "views from rows: [ilma::spec::views]"
}
foreach {f pat} {
    spec_rev_db_over.tcl   *6\ dB*
    spec_rev_dbc_over.tcl  *6\ dB*
    spec_rev_deg_over.tcl  *10\ degrees*
    spec_rev_max_over.tcl  *factor\ 2*
    spec_rev_min_over.tcl  *factor\ 2*
    spec_rev_noreason.tcl  *reason*
    spec_rev_norev.tcl     *rev\ 1*
    spec_rev2.tcl          *changes\ once*
    spec_bad_sense.tcl     *sense*
    spec_no_limit.tcl      *numeric\ limit*
    spec_bad_corner.tcl    *corner\ ss*
} {
    ilma::test spec_refuses_[file rootname $f] [list refused [file join $cases $f] $pat]
}

ilma::test spec_table_is_data_not_code {
    set here [pwd]
    cd $work
    set rc [catch {ilma::spec::load [file join $cases spec_code.tcl]} msg]
    cd $here
    ilma::expect {$rc == 1} "table with \[exec\] accepted"
    ilma::expect {![file exists [file join $work spec_code_ran]]} "the table ran exec"
}

ilma::test spec_refused_table_keeps_previous {
    ilma::spec::load [file join $cases spec_small.tcl]
    catch {ilma::spec::load [file join $cases spec_rev2.tcl]}
    ilma::expect {"gain" in [ilma::spec::rows]} "previous table lost"
}

# ------------------------------------------------------------------ records
ilma::test spec_record_file_format {
    ilma::spec::load [file join $cases spec_small.tcl]
    set d [fresh]
    set f [ilma::spec::record gain tt sch 61.5 "ota/bench_ac tt"]
    ilma::expect {$f eq [file join $d gain@tt@sch.txt]} "file $f"
    set rec [string trim [ilma::slurp $f]]
    ilma::expect {$rec eq [list gain tt sch 61.5 "ota/bench_ac tt"]} "content $rec"
    ilma::expect {[llength [glob -directory $d *]] == 1} "stray files: [glob -directory $d *]"
    # a re-measured figure replaces its own file
    ilma::spec::record gain tt sch 62
    ilma::expect {[lindex [ilma::slurp $f] 3] == 62} "not replaced"
    # an explicit folder wins over the variable
    set d2 [file join $work explicit]
    ilma::spec::record cur tt sch 100 src $d2
    ilma::expect {[file exists [file join $d2 cur@tt@sch.txt]]} "explicit folder"
}

ilma::test spec_record_unknown_names_are_errors {
    ilma::spec::load [file join $cases spec_small.tcl]
    fresh
    ilma::expect {[catch {ilma::spec::record nope tt sch 1}]} "unknown row"
    ilma::expect {[catch {ilma::spec::record gain hot sch 1}]} "unknown corner"
    ilma::expect {[catch {ilma::spec::record gain tt beh 1}]} "unknown view"
    ilma::expect {[glob -nocomplain -directory [ilma::spec::measdir] *] eq ""} "a file was written"
}

ilma::test spec_corrupt_record_is_an_error {
    ilma::spec::load [file join $cases spec_small.tcl]
    set d [fresh]
    ilma::write [file join $d gain@tt@sch.txt] "gain tt sch\n"
    ilma::expect {[catch {ilma::spec::evaluate}]} "a short record was read"
    ilma::write [file join $d gain@tt@sch.txt] "gain ss sch 61 x\n"
    ilma::expect {[catch {ilma::spec::evaluate}]} "a misnamed record was read"
    ilma::write [file join $d gain@tt@sch.txt] "other tt sch 61 x\n"
    ilma::expect {[catch {ilma::spec::evaluate}]} "a record of an unknown row was read"
}

# ------------------------------------------------------------------ not-met list and gate
ilma::test spec_notmet_unmeasured_corner {
    ilma::spec::load [file join $cases spec_small.tcl]
    fresh
    ilma::spec::record gain tt sch 65
    set nm [ilma::spec::notmet]
    ilma::expect {[whys $nm gain] eq {{not measured at ss/sch}}} "gain: [whys $nm gain]"
    ilma::expect {[whys $nm cur] eq {{not measured at tt/sch} {not measured at ss/sch}}} "cur: [whys $nm cur]"
    ilma::expect {[whys $nm str] eq ""} "stretch in the not-met list"
    ilma::expect {[ilma::spec::gate] == 0} "gated before release"
}

ilma::test spec_notmet_miss {
    ilma::spec::load [file join $cases spec_small.tcl]
    fresh
    ilma::spec::record gain tt sch 65
    ilma::spec::record gain ss sch 57.2
    ilma::spec::record cur tt sch 100
    ilma::spec::record cur ss sch 120
    set nm [ilma::spec::notmet]
    ilma::expect {[llength $nm] == 1} "rows: $nm"
    ilma::expect {[whys $nm gain] eq {{missed at ss/sch: 57.2 dB}}} "gain: [whys $nm gain]"
    ilma::expect {[ilma::spec::gate] == 0} "gated before release"
}

ilma::test spec_notmet_nan_is_a_miss {
    ilma::spec::load [file join $cases spec_small.tcl]
    fresh
    foreach c {tt ss} { ilma::spec::record gain $c sch 65; ilma::spec::record cur $c sch 100 }
    ilma::spec::record cur ss sch NaN
    ilma::expect {[whys [ilma::spec::notmet] cur] eq {{missed at ss/sch: NaN uA}}} "[ilma::spec::notmet]"
    ilma::spec::record cur ss sch {}
    ilma::expect {[whys [ilma::spec::notmet] cur] eq {{missed at ss/sch: (empty) uA}}} "[ilma::spec::notmet]"
}

# a corner the row does not require is still held when measured there
ilma::test spec_notmet_extra_corner_miss_counts {
    ilma::spec::load [file join $cases spec_small.tcl]
    fresh
    foreach c {tt ss} { ilma::spec::record gain $c sch 65; ilma::spec::record cur $c sch 100 }
    ilma::expect {[ilma::spec::notmet] eq ""} "clean set"
    ilma::spec::record gain ff pex 59
    ilma::expect {[whys [ilma::spec::notmet] gain] eq {{missed at ff/pex: 59 dB}}} "[ilma::spec::notmet]"
}

ilma::test spec_full_pass_removes_rows_stretch_never_gates {
    ilma::spec::load [file join $cases spec_small_v1.tcl]
    fresh
    foreach c {tt ss} { ilma::spec::record gain $c sch 60; ilma::spec::record cur $c sch 250 }
    ilma::spec::record str tt sch 10
    ilma::expect {[ilma::spec::notmet] eq ""} "[ilma::spec::notmet]"
    set st {}
    foreach x [ilma::spec::evaluate] { if {[dict get $x row] eq "str"} { set st [dict get $x status] } }
    ilma::expect {$st eq "fail"} "stretch miss measured as $st"
    ilma::expect {[ilma::spec::gate] == 0} "stretch miss gated after release"
}

ilma::test spec_gate_after_release {
    ilma::spec::load [file join $cases spec_small_v1.tcl]
    fresh
    foreach c {tt ss} { ilma::spec::record gain $c sch 60; ilma::spec::record cur $c sch 250 }
    ilma::expect {[ilma::spec::gate] == 0} "all met"
    ilma::spec::record cur ss sch 250.01
    ilma::expect {[ilma::spec::gate] == 1} "binding miss after release"
    ilma::spec::record cur ss sch 250
    file delete [file join [ilma::spec::measdir] gain@tt@sch.txt]
    ilma::expect {[ilma::spec::gate] == 1} "not measured after release"
    # the same figures before the release: listed, not gating
    ilma::spec::load [file join $cases spec_small.tcl]
    ilma::expect {[llength [ilma::spec::notmet]] == 1 && [ilma::spec::gate] == 0} "before release"
}

ilma::test spec_real_table_nothing_measured {
    ilma::spec::load
    fresh
    set nm [ilma::spec::notmet]
    set b 0
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        if {[dict get $r kind] ne "binding"} { ilma::expect {[whys $nm $id] eq ""} "stretch $id listed"; continue }
        incr b
        set w [whys $nm $id]
        ilma::expect {[llength $w] == [llength [dict get $r corners]] * [llength [dict get $r views]]} "$id: $w"
        foreach x $w { ilma::expect {[string match "not measured at *" $x]} "$id: $x" }
    }
    ilma::expect {[llength $nm] == $b} "[llength $nm] of $b binding rows"
    ilma::expect {[ilma::spec::gate] == ([ilma::spec::release] ne "none")} "gate"
}

ilma::test spec_report_markdown {
    ilma::spec::load [file join $cases spec_rev_ok.tcl]
    set d [fresh]
    ilma::spec::record sndr tt pex 63.5 "bench_fft"
    ilma::spec::record thd tt pex -75
    ilma::spec::record pm tt sch NaN
    set f [ilma::spec::report [file join $work report.md]]
    set t [ilma::slurp $f]
    foreach want {
        "limit in force: **64 dB** (brief's figure 70 dB; revised once: kT/C with 4 pF: 64 dB)"
        "| tt | pex | 63.5 dB | fail | bench_fft |"
        "| tt | pex | -75 dBc | pass |"
        "## thd: THD (stretch, never gates)"
        "| tt | sch | - | not measured |"
        "| tt | sch | NaN deg | fail |"
    } { ilma::expect {[string first $want $t] >= 0} "report lacks: $want" }
}

# ------------------------------------------------------------------ command line
proc check_cli {args} {
    set rc [catch {exec tclsh [ilma::root spec check.tcl] {*}$args -report [file join $::work cli.md]} out]
    return [list $rc $out]
}

ilma::test spec_check_cli_exit_codes {
    set d [fresh]
    ilma::spec::load [file join $cases spec_small.tcl]
    ilma::spec::record gain tt sch 50
    lassign [check_cli -spec [file join $cases spec_small.tcl] -meas $d] rc out
    ilma::expect {$rc == 0} "exit $rc before release: $out"
    ilma::expect {[string match "*not-met list (2 binding rows, 0 parameters without a bench):*" $out]} "$out"
    ilma::expect {[string match "*missed at tt/sch: 50 dB*" $out]} "$out"
    ilma::expect {[string match "*stretch (never gate):*str*tt/sch: not measured*" $out]} "$out"
    lassign [check_cli -spec [file join $cases spec_small.tcl] -meas $d -release] rc out
    ilma::expect {$rc == 1} "release cut with rows in the list"
    lassign [check_cli -spec [file join $cases spec_small_v1.tcl] -meas $d] rc out
    ilma::expect {$rc == 1} "exit $rc after release with a miss: $out"
    foreach c {tt ss} { ilma::spec::record gain $c sch 60; ilma::spec::record cur $c sch 250 }
    lassign [check_cli -spec [file join $cases spec_small_v1.tcl] -meas $d] rc out
    ilma::expect {$rc == 0} "exit $rc after release, all met: $out"
    ilma::expect {[string match "*not-met list (0 binding rows, 0 parameters without a bench):*" $out]} "$out"
}

file delete -force $work

# ------------------------------------------------------------------ the milestone
ilma::test spec_milestone_table_loads_with_decisions {
    set t [ilma::spec::load [file join $cases spec_milestone_ok.tcl]]
    ilma::expect {[dict get $t milestone] eq "M1"} "milestone"
    ilma::expect {[dict get $t rows sndr decision] eq "revised"} "decision"
}
# Each refused variant is the good table with one decision spoiled, written for the test.
foreach {name from to pat} {
    noanalysis         {analysis "enough for the loop"}   {analysis ""}   *no\ analysis*
    confirmed_revised  {decision revised}                 {decision confirmed}   *confirmed\ but*
    bad_decision       {decision stretch}                 {decision kept}   *decision\ \"kept\"*
} {
    set t [ilma::slurp [file join $cases spec_milestone_ok.tcl]]
    if {[string first $from $t] < 0} { error "spec_milestone_ok.tcl has no \"$from\" to spoil" }
    set f [file join $work spec_milestone_$name.tcl]
    ilma::write $f [string map [list $from $to] $t]
    ilma::test spec_refuses_milestone_$name [list refused $f $pat]
}

# Parameters without a bench record stand in the not-met list; one with a record does not.
ilma::test spec_pending_parameters_in_notmet_list {
    ilma::spec::load [file join $cases spec_milestone_ok.tcl]
    fresh
    set p [ilma::spec::pending]
    ilma::expect {[lmap x $p {lindex $x 0}] eq {vos vn}} "pending: $p"
    set out [lindex [ilma::spec::notmet_text] 0]
    ilma::expect {[string match "*parameter vos*" $out] && [string match "*parameter vn*" $out] && ![string match "*parameter a0*" $out]} $out
}

# The real table holds the milestone's decision on every row of the brief, confirmed
# rows at the brief's figure, and the gain row as the minimum over the loop's swing.
ilma::test spec_real_table_milestone_decisions {
    set t [ilma::spec::load]
    ilma::expect {[dict exists $t milestone]} "no milestone line"
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        ilma::expect {[string length [dict get $r analysis]] > 80} "$id: analysis too short to be one"
        if {[dict get $r decision] eq "confirmed"} {
            ilma::expect {[dict get $r limit] == [dict get $r brief]} "$id confirmed at [dict get $r limit]"
        }
    }
    set q [dict get [ilma::spec::row ota_gain] quantity]
    ilma::expect {[string match "*minimum incremental gain*swing*" $q]} "ota_gain: $q"
    source [ilma::root loop loop_files.tcl]
    ilma::expect {[dict exists [loop::sizes] gain_swing]} "loop_sizes.csv has no gain_swing"
    ilma::expect {"loop/beh_params.csv" in [dict get $t parameters]} "the behavioural parameters are not named"
}
