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
proc brief_file {} { ilma::brief_file }

# Parses the brief's Specification bullets and Stretch line: id {sense figure unit kind}.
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

ilma::test spec_brief_found_and_read {
    set p [brief_parse [brief_file]]
    ilma::expect {[dict size $p] == 9} "rows read from the brief: [dict keys $p]"
}
# (the cases below fail, not skip, when the brief cannot be read)
if {[catch {brief_parse [brief_file]} brief_rows]} { set brief_error $brief_rows; set brief_rows {} }
proc the_brief {} {
    if {[info exists ::brief_error]} { error $::brief_error }
    return $::brief_rows
}

# ------------------------------------------------------------------ the real table
ilma::spec::load

ilma::test spec_table_loads_in_safe_child {
    set t [ilma::spec::load]
    ilma::expect {[dict get $t release] ne ""} "release line"
}

ilma::test spec_every_brief_row_present_with_its_figure_sense_kind {
    dict for {id want} [the_brief] {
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
    dict for {id want} [the_brief] { if {[lindex $want 3] eq "binding"} { lappend b $id } }
    set t {}
    foreach id [ilma::spec::rows] {
        if {[dict get [ilma::spec::row $id] kind] eq "binding"} { lappend t $id }
    }
    ilma::expect {[lsort $t] eq [lsort $b]} "binding rows [lsort $t], brief [lsort $b]"
}

# No limit is eased: an independent reading of the rule, not the loader's code, against
# the brief's own figures (not the table's copy of them): a min row's limit at or above
# the brief's figure, a max row's at or below; a stricter limit says why (rev 1).
proc eased {id limit} {
    lassign [dict get [the_brief] $id] sense fig
    if {$fig eq ""} { return 0 }
    expr {$sense eq "min" ? $limit < $fig : $limit > $fig}
}
ilma::test spec_no_limit_eased {
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        dict with r {}
        ilma::expect {![eased $id $limit]} "$id: limit $limit eases the brief's [lindex [dict get [the_brief] $id] 1]"
        if {$limit ne "" && $limit != $brief} {
            ilma::expect {$rev == 1 && [string trim $reason] ne ""} "$id: stricter limit $limit without rev 1 and a reason"
        }
    }
}
ilma::test spec_no_limit_eased_gate_edges {
    # the reading above on figures just past and just inside the brief's, each sense
    ilma::expect {[eased ota_gain 59.99] && ![eased ota_gain 60] && ![eased ota_gain 60.01]} "ota_gain (min, 60 dB)"
    ilma::expect {[eased area 0.2001] && ![eased area 0.2] && ![eased area 0.1999]} "area (max, 0.2 mm2)"
}

# The MOS/CAP pairing from the kit itself: cornerCAP.lib's sections ranked by their MIM
# capacitance per area (wcs the largest, bcs the smallest), the MOS sections by the
# speed the device tables show (the Vgs both devices need at one density against tt's:
# slow needs more, fast less). Slow MOS goes with the largest capacitance, fast with the
# smallest, typical and the skewed corners with the typical section: each extreme corner
# is then the worst case for settling or for stability.
proc kit_cap_sections {} {
    set out [dict create]
    set sec ""
    foreach line [split [ilma::slurp [file join [ilma::models] cornerCAP.lib]] \n] {
        if {[regexp {^\.LIB\s+(\S+)} $line -> sec]} continue
        if {[regexp {^\.ENDL} $line]} { set sec ""; continue }
        if {$sec eq "" || [regexp {_(mismatch|stat)$} $sec]} continue
        if {[regexp {^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)\s*$} $line -> e]} { dict set out $sec [expr $e] }
    }
    return $out
}
proc kit_pairs {} {
    set caps [kit_cap_sections]
    set byc [lsort -real -stride 2 -index 1 $caps]
    set small [lindex $byc 0]; set large [lindex $byc end-1]
    set typ [lindex $byc 2]
    set pairs [dict create]
    foreach mos [ilma::mos_corners] {
        set speed {}
        foreach dev {sg13_hv_nmos sg13_hv_pmos} {
            set r [lindex [ilma::table::rows [ilma::table::path $dev $mos 27]] 15]
            set r0 [lindex [ilma::table::rows [ilma::table::path $dev mos_tt 27]] 15]
            lappend speed [expr {[dict get $r Vgs] > [dict get $r0 Vgs] + 1e-3 ? "slow" : ([dict get $r Vgs] < [dict get $r0 Vgs] - 1e-3 ? "fast" : "typ")}]
        }
        switch -- $speed {
            {slow slow} { dict set pairs $mos $large }
            {fast fast} { dict set pairs $mos $small }
            default     { dict set pairs $mos $typ }
        }
    }
    return $pairs
}
ilma::test spec_corner_pairs_follow_the_kit {
    set caps [kit_cap_sections]
    ilma::expect {[dict size $caps] == 3} "cornerCAP.lib sections: $caps"
    set pairs [kit_pairs]
    ilma::expect {[dict get $pairs mos_ss] eq "cap_wcs" && [dict get $pairs mos_ff] eq "cap_bcs" && [dict get $pairs mos_tt] eq "cap_typ"} "the kit's pairing: $pairs"
    set ext 0
    foreach c [ilma::spec::corners] {
        set k [ilma::spec::corner $c]
        ilma::expect {[dict get $k cap] eq [dict get $pairs [dict get $k mos]]} "$c pairs [dict get $k mos] with [dict get $k cap], the kit says [dict get $pairs [dict get $k mos]]"
        ilma::expect {[dict get $k vdd] == 3.3} "$c at [dict get $k vdd] V"
        if {[dict get $k mos] in {mos_ss mos_ff}} { incr ext }
    }
    ilma::expect {$ext >= 2} "only $ext extreme corners"
    foreach c {tt ss_hot ff_cold} { ilma::expect {[dict get [ilma::spec::corner $c] form] eq "short"} "$c not in the short form" }
}

# Every deck the flow wrote (build/run/ota_BENCH_CORNER_VIEW*/deck.cir, schematic and
# extracted, and the extraction's own check) loads the MOS and CAP sections of its corner
# (their _mismatch twins for Monte Carlo). Problems of one deck, "" when it is right.
proc deck_pair {text corner} {
    set k [ilma::spec::corner $corner]
    set got {}
    foreach lib {cornerMOShv cornerCAP} {
        set secs [regexp -all -inline -line "^\\.lib\\s+\\S*/$lib\\.lib\\s+(\\S+)\\s*\$" $text]
        set secs [lsort -unique [lmap {- x} $secs {regsub {_mismatch$} $x ""}]]
        if {[llength $secs] != 1} { return "$lib sections [expr {[llength $secs] ? $secs : "none"}]" }
        lappend got [lindex $secs 0]
    }
    set want [list [dict get $k mos] [dict get $k cap]]
    if {$got ne $want} { return "loads $got, corner $corner is $want" }
    return ""
}
ilma::test spec_decks_load_their_corner_pairs {
    set n 0; set bad {}
    set form [expr {[info exists ::env(FORM)] ? $::env(FORM) : "short"}]
    foreach c [ilma::spec::corners] {
        foreach v {sch pex} {
            set decks [glob -nocomplain [ilma::root build run ota_*_${c}_$v deck.cir] [ilma::root build run ota_*_${c}_${v}_* deck.cir]]
            if {$c in [ilma::spec::corners $form]} {
                ilma::expect {[llength $decks] >= 5} "[llength $decks] decks of corner $c on view $v (make flow)"
            }
            foreach d $decks {
                set p [deck_pair [ilma::slurp $d] $c]
                if {$p ne ""} { lappend bad "$d: $p" }
                incr n
            }
        }
    }
    # the modulator's records and its switches' bench, one deck a corner of the form
    foreach c [ilma::spec::corners $form] {
        foreach d [list [ilma::root build run sch_rec_$c beh.cir] [ilma::root build run dsm_ron_$c ron.cir]] {
            ilma::expect {[file exists $d]} "no $d (make dsm-records dsm-ron)"
            set p [deck_pair [ilma::slurp $d] $c]
            if {$p ne ""} { lappend bad "$d: $p" }
            incr n
        }
    }
    set op [ilma::root build run layout_pex_op op.cir]
    ilma::expect {[file exists $op]} "no $op (make ota-pex)"
    set p [deck_pair [ilma::slurp $op] tt]
    if {$p ne ""} { lappend bad "$op: $p" }
    ilma::expect {![llength $bad]} [join $bad "; "]
    ilma::expect {$n >= 30} "only $n decks"
}
ilma::test spec_deck_pair_check_catches_a_wrong_section {
    set m [ilma::models]
    set good ".lib $m/cornerMOShv.lib mos_ss\n.lib $m/cornerCAP.lib cap_wcs\n"
    ilma::expect {[deck_pair $good ss_hot] eq ""} "the right pair: [deck_pair $good ss_hot]"
    ilma::expect {[deck_pair ".lib $m/cornerMOShv.lib mos_ss_mismatch\n.lib $m/cornerCAP.lib cap_wcs_mismatch\n" ss_hot] eq ""} "mismatch twins"
    ilma::expect {[deck_pair ".lib $m/cornerMOShv.lib mos_ss\n.lib $m/cornerCAP.lib cap_typ\n" ss_hot] ne ""} "cap_typ at ss_hot passed"
    ilma::expect {[deck_pair ".lib $m/cornerMOShv.lib mos_ff\n.lib $m/cornerCAP.lib cap_wcs\n" ss_hot] ne ""} "mos_ff at ss_hot passed"
    ilma::expect {[deck_pair ".lib $m/cornerMOShv.lib mos_ss\n" ss_hot] ne ""} "no CAP section passed"
    ilma::expect {[deck_pair "$good.lib $m/cornerCAP.lib cap_bcs\n" ss_hot] ne ""} "two CAP sections passed"
}

# Area is geometry: one figure at tt. Every other binding row is held at typical and at
# both extremes, as the brief's CI paragraph asks. And every binding row is judged on
# the extraction (pex): the brief lays out the whole modulator, the OTA in it, and each
# layout "meets its figures after parasitic extraction", so no binding row of either
# block may leave that view (a row that kept its schematic figure alone would pass CI
# with the layout's never judged). The problems of the table loaded, one "ROW: what" each.
proc binding_problems {} {
    set out {}
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        if {[dict get $r kind] ne "binding"} continue
        if {"tt" ni [dict get $r corners]} { lappend out "$id: not at tt (corners [dict get $r corners])" }
        if {"pex" ni [dict get $r views]} { lappend out "$id: not judged on the extraction, view pex (views [dict get $r views])" }
        if {$id eq "area"} continue
        set mos {}
        foreach c [dict get $r corners] { lappend mos [dict get [ilma::spec::corner $c] mos] }
        foreach m {mos_ss mos_ff} {
            if {$m ni $mos} { lappend out "$id: no $m corner (corners [dict get $r corners])" }
        }
    }
    return $out
}
ilma::test spec_binding_rows_at_typical_and_two_extremes {
    ilma::spec::load
    set p [binding_problems]
    ilma::expect {![llength $p]} [join $p "; "]
}
# A copy of spec/spec.tcl with one field of one row replaced, loaded; the problems found.
proc row_planted {name id field value} {
    set t [ilma::slurp [ilma::root spec spec.tcl]]
    if {![regexp -indices [string map [list @ID@ $id] {\nrow @ID@ \{}] $t at]} { error "spec/spec.tcl: no row $id" }
    set from [lindex $at 1]
    if {![regexp -indices -start $from [string map [list @F@ $field] {\m@F@ \{[^\}]*\}}] $t whole]} { error "row $id: no $field" }
    set t [string replace $t {*}$whole "$field {$value}"]
    set f [ilma::write [file join $::work spec_$name.tcl] $t]
    ilma::spec::load $f
    set p [binding_problems]
    ilma::spec::load
    return $p
}
# The case c-spec-views (../shared/cases/c-spec-views): ota_pm with views {sch}; and each
# binding row in turn alone without pex, or without an extreme corner, the others as
# committed: that row alone is named, with the view or corner it lost.
ilma::test "c-spec-views: ota_pm judged on the schematic only fails, naming the row and the view" {
    set p [row_planted c_spec_views ota_pm views sch]
    ilma::expect {[llength $p] == 1 && [string match "ota_pm: not judged on the extraction, view pex *" [lindex $p 0]]} "problems: $p"
}
ilma::spec::load
foreach id [ilma::spec::rows] {
    set r [ilma::spec::row $id]
    if {[dict get $r kind] ne "binding"} continue
    # without pex, the row's other views, or the schematic where pex was its only one
    set others [lsearch -all -inline -not [dict get $r views] pex]
    if {![llength $others]} { set others sch }
    ilma::test "spec binding rows: $id alone without the extraction view is named" {
        set p [row_planted nopex_$id $id views $others]
        ilma::expect {[llength $p] == 1 && [string match "$id: not judged on the extraction, view pex *" [lindex $p 0]]} "problems: $p"
    }
    if {$id eq "area"} continue
    foreach {drop m} {ss_hot mos_ss ff_cold mos_ff tt tt} {
        set rest [lsearch -all -inline -not [dict get $r corners] $drop]
        ilma::test "spec binding rows: $id alone without $drop is named" {
            set p [row_planted no_${m}_$id $id corners $rest]
            set want [expr {$m eq "tt" ? "$id: not at tt *" : "$id: no $m corner *"}]
            ilma::expect {[llength $p] == 1 && [string match $want [lindex $p 0]]} "problems: $p"
        }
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
ilma::test spec_check_uses_the_stricter_limit {
    ilma::spec::load [file join $cases spec_tight_ok.tcl]
    ilma::expect {[ilma::spec::check sndr 72] eq "pass"} "72 at the stricter 72"
    ilma::expect {[ilma::spec::check sndr 71.99] eq "fail"} "71.99 below 72 (the brief's 70 would pass it)"
    ilma::expect {[ilma::spec::check cur 99.99] eq "pass"} "99.99 under 100"
    ilma::expect {[ilma::spec::check cur 100.01] eq "fail"} "100.01 over 100 (the brief's 250 would pass it)"
    ilma::expect {[ilma::spec::check area 0.011] eq "fail"} "tightened area"
    foreach id {sndr thd pm cur area gbw} { edges $id }
}

# ------------------------------------------------------------------ no limit is eased
ilma::test spec_stricter_limits_with_reason_load {
    set t [ilma::spec::load [file join $cases spec_tight_ok.tcl]]
    ilma::expect {[dict get $t rows sndr limit] == 72} "sndr limit"
    ilma::expect {[ilma::spec::views] eq {pex sch}} "views from rows: [ilma::spec::views]"
}
foreach {f pat} {
    spec_rev_noreason.tcl  *reason*
    spec_rev_norev.tcl     *rev\ 1*
    spec_rev2.tcl          *changes\ once*
    spec_bad_sense.tcl     *sense*
    spec_no_limit.tcl      *numeric\ limit*
    spec_bad_corner.tcl    *corner\ ss*
} {
    ilma::test spec_refuses_[file rootname $f] [list refused [file join $cases $f] $pat]
}

# The real table with one row's limit moved, written for the test: the reviewer's copy
# (ota_gain at 54 dB and area at 0.4 mm2, marked revised) and each sense just past the
# brief's figure are refused whatever the revision fields say; just inside (stricter) loads.
proc real_variant {name edits} {
    ilma::spec::load
    set t [ilma::slurp [ilma::root spec spec.tcl]]
    foreach {row limit} $edits {
        set i [string first "\nrow $row " $t]
        if {$i < 0} { error "spec/spec.tcl has no row $row" }
        set j [string first "\nrow " $t [expr {$i + 1}]]
        if {$j < 0} { set j [string length $t] }
        set body [string range $t $i $j-1]
        foreach {from to} [list "limit [dict get [ilma::spec::row $row] limit]" "limit $limit" \
                "rev 0 reason \"\"" "rev 1 reason \"hand analysis\"" "decision confirmed" "decision tightened"] {
            if {[string first $from $body] < 0} { error "row $row has no \"$from\" to vary" }
            set body [string map [list $from $to] $body]
        }
        set t [string replace $t $i $j-1 $body]
    }
    set f [file join $::work spec_real_$name.tcl]
    ilma::write $f $t
    return $f
}
foreach {name edits pass} {
    reviewer       {ota_gain 54 area 0.4}   0
    gain_5999      {ota_gain 59.99}         0
    area_02001     {area 0.2001}            0
    pm_5999        {ota_pm 59.99}           0
    cur_25001      {i_analog 250.01}        0
    gain_6001      {ota_gain 60.01}         1
    area_01999     {area 0.1999}            1
} {
    ilma::test spec_eased_limit_[expr {$pass ? "stricter_accepted" : "refused"}]_$name {
        set f [real_variant $name $edits]
        set rc [catch {ilma::spec::load $f} msg]
        if {$pass} {
            ilma::expect {$rc == 0} "refused: $msg"
            lassign $edits row limit
            ilma::expect {[dict get [ilma::spec::row $row] limit] == $limit} "limit in force [dict get [ilma::spec::row $row] limit]"
        } else {
            ilma::expect {$rc == 1 && [string match "*looser than the brief's*no limit is eased*" $msg]} "accepted or refused for another reason: $msg"
        }
    }
}

# ------------------------------------------------------------------ out of reach
# A row that analysis and three recorded attempts show out of reach: each attempt a
# committed report with its figure; the row stays in the not-met list with its best
# figure, and only such a row may stand at a release.
proc attempt_table {name n {fig3 66.5} {release none} {extra ""}} {
    set reps {}
    for {set i 1} {$i <= $n} {incr i} {
        set f [file join $::work attempts $name-$i.md]
        set fig [expr {$i == 3 ? $fig3 : 60 + $i}]
        ilma::write $f "# attempt $i\n\nwhat was tried: ...\n\nfigure: $fig dB\n"
        lappend reps [string range $f [string length [ilma::root]]+1 end]
    }
    set f [file join $::work spec_reach_$name.tcl]
    ilma::write $f "release $release
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity \"SNDR\" unit dB sense min brief 70 limit 70
    kind binding block m corners {tt} views {pex} rev 0 reason \"\" attempts {$reps}}
row cur {quantity \"current\" unit uA sense max brief 250 limit 250
    kind binding block m corners {tt} views {sch} rev 0 reason \"\"}
$extra"
    return $f
}
ilma::test spec_out_of_reach_three_attempts_listed_with_best_figure {
    ilma::spec::load [attempt_table three 3]
    fresh
    ilma::spec::record sndr tt pex 65.2
    ilma::spec::record cur tt sch 100
    lassign [ilma::spec::notmet_text] t n
    ilma::expect {$n == 1} "list of $n: $t"
    ilma::expect {[string match "*sndr*missed at tt/pex: 65.2 dB; out of reach after 3 recorded attempts*best figure 66.5 dB*" $t]} $t
    ilma::expect {[ilma::spec::best_attempt sndr] == 66.5} "best [ilma::spec::best_attempt sndr]"
    ilma::expect {[ilma::spec::blocking] == 0} "an out-of-reach row blocks a release"
}
ilma::test spec_out_of_reach_refused_with_two_attempts {
    refused [attempt_table two 2] "*needs 3 recorded attempts*"
}
ilma::test spec_out_of_reach_refused_when_an_attempt_met_the_row {
    refused [attempt_table met 3 70.0] "*met the row*"
}
ilma::test spec_out_of_reach_refused_without_the_report {
    set f [attempt_table gone 3]
    file delete [file join $::work attempts gone-2.md]
    refused $f "*attempt report*missing*"
}
ilma::test spec_out_of_reach_is_the_only_row_a_release_carries {
    # released: the out-of-reach row alone does not gate; a second miss does, alone
    ilma::spec::load [attempt_table rel 3 66.5 v1]
    fresh
    ilma::spec::record sndr tt pex 65.2
    ilma::spec::record cur tt sch 250
    ilma::expect {[ilma::spec::gate] == 0} "the out-of-reach row gated"
    ilma::spec::record cur tt sch 250.01
    ilma::expect {[ilma::spec::gate] == 1} "a binding miss beside it passed"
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

# One item fails alone: on the real table, every binding row's required places recorded
# just inside the limit, then one place alone just past it (ota_gain at 59.99 dB at
# ss_hot on the extraction only, ota_pm just under at ff_cold only, the current just over
# at one corner, ...): the list names that row at that place and nothing else; every
# place just inside lists nothing. A place just past on the other side of an extra
# record (a corner the row does not require) counts the same.
proc fill_inside {} {
    foreach id [ilma::spec::rows] {
        set r [ilma::spec::row $id]
        if {[dict get $r kind] ne "binding"} continue
        foreach c [dict get $r corners] {
            foreach v [dict get $r views] { ilma::spec::record $id $c $v [just $id in] }
        }
    }
}
proc just {id side} {
    set r [ilma::spec::row $id]
    set lim [dict get $r limit]
    set step [expr {$side eq "in" ? 0.01 : -0.01}]
    if {[string match *mm2 [dict get $r unit]]} { set step [expr {$step / 100.0}] }
    expr {[dict get $r sense] eq "min" ? $lim + $step : $lim - $step}
}
ilma::test spec_real_table_every_place_just_inside_lists_no_row {
    ilma::spec::load
    fresh
    fill_inside
    ilma::expect {![llength [ilma::spec::notmet]]} "listed: [ilma::spec::notmet]"
}
ilma::spec::load
foreach id [ilma::spec::rows] {
    set r [ilma::spec::row $id]
    if {[dict get $r kind] ne "binding"} continue
    foreach c [dict get $r corners] {
        foreach v [dict get $r views] {
            ilma::test "spec one place alone: $id just past at $c/$v, every other place inside" [list apply {{id c v} {
                ilma::spec::load
                fresh
                fill_inside
                set past [just $id past]
                ilma::spec::record $id $c $v $past
                set nm [ilma::spec::notmet]
                ilma::expect {[llength $nm] == 1 && [lindex $nm 0 0] eq $id} "listed: $nm"
                ilma::expect {[lindex $nm 0 1] eq [list "missed at $c/$v: $past [dict get [ilma::spec::row $id] unit]"]} "why: [lindex $nm 0 1]"
                # and not measured there, alone
                file delete [file join [ilma::spec::measdir] $id@$c@$v.txt]
                set nm [ilma::spec::notmet]
                ilma::expect {[llength $nm] == 1 && [lindex $nm 0 1] eq [list "not measured at $c/$v"]} "unmeasured alone: $nm"
            }} $id $c $v]
        }
    }
}

ilma::test spec_report_markdown {
    ilma::spec::load [file join $cases spec_tight_ok.tcl]
    set d [fresh]
    ilma::spec::record sndr tt pex 63.5 "bench_fft"
    ilma::spec::record thd tt pex -85
    ilma::spec::record pm tt sch NaN
    set f [ilma::spec::report [file join $work report.md]]
    set t [ilma::slurp $f]
    foreach want {
        "limit in force: **72 dB**, stricter than the brief's figure 70 dB (margin for the extraction: 72 dB)"
        "| tt | pex | 63.5 dB | fail | bench_fft |"
        "| tt | pex | -85 dBc | pass |"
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
    ilma::expect {[string match "*not-met list (2: 2 binding rows, 0 parameters without a bench, 0 brief items not built, 0 stand-ins):*" $out]} "$out"
    ilma::expect {[string match "*missed at tt/sch: 50 dB*" $out]} "$out"
    ilma::expect {[string match "*stretch (never gate):*str*tt/sch: not measured*" $out]} "$out"
    lassign [check_cli -spec [file join $cases spec_small.tcl] -meas $d -release] rc out
    ilma::expect {$rc == 1} "release cut with rows in the list"
    lassign [check_cli -spec [file join $cases spec_small_v1.tcl] -meas $d] rc out
    ilma::expect {$rc == 1} "exit $rc after release with a miss: $out"
    foreach c {tt ss} { ilma::spec::record gain $c sch 60; ilma::spec::record cur $c sch 250 }
    lassign [check_cli -spec [file join $cases spec_small_v1.tcl] -meas $d] rc out
    ilma::expect {$rc == 0} "exit $rc after release, all met: $out"
    ilma::expect {[string match "*not-met list (0: 0 binding rows, 0 parameters without a bench, 0 brief items not built, 0 stand-ins):*" $out]} "$out"
}

file delete -force $work

# ------------------------------------------------------------------ the milestone
ilma::test spec_milestone_table_loads_with_decisions {
    set t [ilma::spec::load [file join $cases spec_milestone_ok.tcl]]
    ilma::expect {[dict get $t milestone] eq "M1"} "milestone"
    ilma::expect {[dict get $t rows sndr decision] eq "tightened"} "decision"
}
# Each refused variant is the good table with one decision spoiled, written for the test.
foreach {name from to pat} {
    noanalysis         {analysis "enough for the loop"}   {analysis ""}   *no\ analysis*
    confirmed_tightened {decision tightened}              {decision confirmed}   *confirmed\ but*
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
