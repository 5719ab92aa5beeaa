# The brief's checklist (spec/brief_items.tcl, tcl/ilma/brief.tcl): held against the
# brief itself (every numbered requirement, acceptance line and planted fault has its
# item), each kind of item and each kind of evidence shown listed when its evidence is
# missing, stand-ins found in schematics, and every term of the not-met list gating a
# release alone.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

set work [ilma::root build run brief_test_[pid]]
file delete -force $work
file mkdir $work

proc brief_file {} { ilma::brief_file }

proc norm {s} { string trim [regsub -all {\s+} $s " "] }

# ------------------------------------------------------------------ against the brief
ilma::test "brief checklist: every requirement, acceptance line and fault of the brief has its item" {
    ilma::spec::load
    set lines [ilma::brief::brief_lines [brief_file]]
    ilma::expect {[llength [lsearch -all -index 0 $lines requirement]] >= 20} "requirements read: [llength $lines]"
    ilma::expect {[llength [lsearch -all -index 0 $lines acceptance]] == 4} "acceptance lines: [lsearch -all -inline -index 0 $lines acceptance]"
    ilma::expect {[llength [lsearch -all -index 0 $lines fault]] == 5} "faults: [lsearch -all -inline -index 0 $lines fault]"
    set quotes [lmap id [ilma::brief::items] {norm [dict get [ilma::brief::item $id] brief]}]
    set bare {}
    foreach x $lines {
        lassign $x sec line
        set hit 0
        foreach q $quotes { if {[string first $q [norm $line]] >= 0} { set hit 1; break } }
        if {!$hit} { lappend bare "$sec: $line" }
    }
    ilma::expect {![llength $bare]} "no item for: [join $bare { | }]"
}
ilma::test "brief checklist: every item quotes the brief word for word, with a kind of its section" {
    ilma::spec::load
    set txt [norm [ilma::slurp [brief_file]]]
    set lines [ilma::brief::brief_lines [brief_file]]
    foreach id [ilma::brief::items] {
        set it [ilma::brief::item $id]
        set q [norm [dict get $it brief]]
        ilma::expect {[string first $q $txt] >= 0} "$id quotes what the brief does not say: $q"
        # an acceptance or fault item quotes its own section's line
        if {[dict get $it kind] in {acceptance fault}} {
            set sec {}
            foreach x $lines { if {[string first $q [norm [lindex $x 1]]] >= 0} { lappend sec [lindex $x 0] } }
            if {[dict get $it kind] eq "acceptance"} { ilma::expect {"acceptance" in $sec} "$id: not an acceptance line: $q" }
        }
    }
}
ilma::test "brief checklist: the modulator's missing parts each have their item" {
    ilma::spec::load
    # what the transistor modulator still needs: each named, none merged away
    foreach id {cmp_cell clkgen_cell switches loop_cell acc_records layout_dsm layout_caps pex_dsm
                acc_agree_pex fault_cint bench_dr_transistor handover_symbol handover_lef handover_datasheet} {
        ilma::expect {$id in [ilma::brief::items]} "no item $id"
    }
    ilma::expect {"dsm_cmp.sym" in [dict get [ilma::brief::item cmp_cell] standins]} "the ideal comparator stands in for cmp_cell"
    ilma::expect {"dsm_clkgen.sym" in [dict get [ilma::brief::item clkgen_cell] standins]} "the ideal clocks stand in for clkgen_cell"
}
ilma::test "brief: the loop's clock, oversampling ratio and band are the brief's" {
    set t [ilma::slurp [brief_file]]
    ilma::expect {[regexp {Target fs ([0-9.]+) MHz, OSR ([0-9]+), ([0-9.]+) kHz band} $t -> fs osr fb]} "no target line in the brief"
    source [ilma::root loop loop_files.tcl]
    set S [loop::sizes]
    ilma::expect {[dict get $S fs] == $fs * 1e6} "fs [dict get $S fs], brief $fs MHz"
    ilma::expect {[dict get $S osr] == $osr} "osr [dict get $S osr], brief $osr"
    ilma::expect {[dict get $S fb] == $fb * 1e3} "fb [dict get $S fb], brief $fb kHz"
    ilma::expect {abs([dict get $S fs] / (2.0 * [dict get $S osr]) - [dict get $S fb]) < 1e-6} "band is not fs / (2 OSR)"
}

# ------------------------------------------------------------------ evidence, kind by kind
# A checklist of one built item per kind, written for the test; tests is the run's
# results the test evidence reads. Evidence that holds: a committed file (README.md), a
# result under build/ that says "ok", a record of a small spec table, a test that passed.
set cases [ilma::root tests cases]
set res [file join $work res.txt]
ilma::write $res "verdict ok\n"
set resrel [string range $res [string length [ilma::root]]+1 end]
set kinds $ilma::brief::kinds
proc checklist {name {spoil {}}} {
    global work resrel kinds
    set t "behavioural [string range $work [string length [ilma::root]]+1 end]/beh.sch\n"
    foreach k $kinds {
        set ev "file README.md\nresult $resrel {^verdict ok$}\nrecord gain tt sch\ntest {case $k*}"
        if {[dict exists $spoil $k]} { set ev [dict get $spoil $k] }
        append t "item it_$k {kind $k brief {b} what {the $k} evidence {\n$ev\n}"
        if {$k eq "cell"} { append t " standins {ideal_cmp.sym}" }
        append t "}\n"
    }
    set f [file join $work $name.tcl]
    ilma::write $f $t
    return $f
}
proc passed {} {
    set r [dict create]
    foreach k $::kinds { dict set r "case $k one" PASS }
    return $r
}
proc setup {name {spoil {}}} {
    ilma::spec::load [file join $::cases spec_small.tcl]
    set d [file join $::work meas_$name]
    file mkdir $d
    ilma::spec::measdir $d
    ilma::spec::record gain tt sch 61
    ilma::brief::use [checklist $name $spoil]
}
ilma::test "brief evidence: a checklist whose every item holds lists nothing" {
    setup allbuilt
    ilma::expect {![llength [ilma::brief::unbuilt [passed]]]} "listed: [ilma::brief::unbuilt [passed]]"
}
foreach k $kinds {
    ilma::test "brief evidence: an item of kind $k whose evidence is missing is listed, alone" {
        setup miss_$k [list $k "file README.md\nresult build/no/such.txt {^verdict ok$}\ntest {case $k*}"]
        set u [ilma::brief::unbuilt [passed]]
        ilma::expect {[llength $u] == 1 && [lindex $u 0 0] eq "it_$k"} "listed: $u"
        ilma::expect {[string match "no result build/no/such.txt" [lindex $u 0 1]]} "why: [lindex $u 0 1]"
    }
}
# each kind of evidence, missing or failing, on one item alone
foreach {name ev why} {
    file_missing      "file no/such/file.tcl\ntest {case requirement*}"                  "no file no/such/file.tcl"
    file_uncommitted  "file RESULT\ntest {case requirement*}"                            "* is not committed"
    result_says_other "file README.md\nresult RESULT {^verdict pass$}"                   "* does not say /^verdict pass$/"
    record_missing    "file README.md\nrecord cur tt sch"                                "no figure cur at tt/sch"
    record_nan        "file README.md\nrecord gain ss sch"                               "gain at ss/sch is not a number (NaN)"
    test_not_run      "file README.md\ntest {no such case*}"                             "no test \"no such case*\" ran"
    test_failed       "file README.md\ntest {case fault*}"                               "test \"case fault one\" FAIL"
} {
    ilma::test "brief evidence: $name is listed" {
        setup ev_$name [list requirement [string map [list RESULT $resrel] $ev]]
        ilma::spec::record gain ss sch NaN
        set tests [passed]
        dict set tests "case fault one" FAIL
        set u [ilma::brief::unbuilt $tests]
        set mine [lsearch -inline -index 0 $u it_requirement]
        ilma::expect {$mine ne "" && [string match $why [lindex $mine 1]]} "it_requirement: $mine (all: $u)"
    }
}
ilma::test "brief evidence: a file, a test and a result each hold when they should" {
    setup holds
    ilma::spec::record gain ss sch 61
    set u [ilma::brief::unbuilt [passed]]
    ilma::expect {![llength $u]} $u
}

# records: transistor records planted under a folder of the test's, each read from its
# own run.txt and bits.txt as the flow's are
proc plant_record {dir view n cycles {bits ""}} {
    file mkdir $dir
    if {$bits eq ""} { set bits $cycles }
    ilma::write $dir/run.txt "cycles $cycles\nn $n\nbin 7\nview $view\ncorner tt\nfault none\n"
    ilma::write $dir/bits.txt [string repeat "1\n" $bits]
}
proc records_setup {name recs} {
    set d [file join $::work rec_$name]
    file delete -force $d
    foreach r $recs { plant_record [file join $d {*}[lindex $r 0]] {*}[lrange $r 1 end] }
    setup rec_$name [list requirement "file README.md\nrecords [string range $d [string length [ilma::root]]+1 end] 4096"]
    set u [ilma::brief::unbuilt [passed]]
    lindex [lsearch -inline -index 0 $u it_requirement] 1
}
set full {{{rec tt} sch 4096 4160} {{rec ss_hot} sch 4096 4160} {{agree sch} sch 4096 4160}}
ilma::test "brief evidence records: every record at 4096 points holds; runs shorter than their FFT and behavioural records are no records" {
    set why [records_setup ok [concat $full {{{head sch} sch 4096 64} {{agree beh} beh 2048 2112}}]]
    ilma::expect {$why eq ""} "listed: $why"
}
foreach i {0 1 2} {
    ilma::test "brief evidence records: record [expr {$i + 1}] of 3 alone at 4095 points is listed by name, the rest at 4096" {
        set recs [lreplace $::full $i $i [lreplace [lindex $::full $i] 2 3 4095 4159]]
        set why [records_setup short$i $recs]
        set who [join [lindex $::full $i 0] /]
        ilma::expect {[string match "1 of 3 transistor records * shorter than 4096 points: *rec_short$i/$who 4095 points (4159 cycles)" $why]} "why: $why"
    }
}
ilma::test "brief evidence records: a record whose bits stop short of its cycles is listed" {
    set why [records_setup cut [lreplace $::full 1 1 {{rec ss_hot} sch 4096 4160 4159}]]
    ilma::expect {[string match "1 of 3 *rec_cut/rec/ss_hot ran 4159 of its 4160 cycles" $why]} "why: $why"
}
ilma::test "brief evidence records: no record at all is listed" {
    set why [records_setup none {{{head sch} sch 4096 64}}]
    ilma::expect {[string match "no transistor record under *rec_none" $why]} "why: $why"
}

# The case c-records-skip (../shared/cases/c-records-skip): a 4096-point and a 2048-point
# record, then the short one's run.txt damaged one way at a time; each damaged form
# fails the evidence naming that record, never counts as long enough. And the same for
# the other ways a run.txt cannot be read.
set skip {{{long} sch 4096 4160} {{short} sch 2048 2112}}
ilma::test "c-records-skip: as written, the 2048-point record is listed" {
    set why [records_setup skip $::skip]
    ilma::expect {[string match "1 of 2 transistor records under *rec_skip shorter than 4096 points: *rec_skip/short 2048 points (2112 cycles)" $why]} "why: $why"
}
foreach {name damage want} {
    n_word      {regsub -line {^n 2048$} $t "n 2048x"}        "run.txt n '2048x' is not a count"
    n_gone      {regsub -line {^n 2048\n} $t ""}             "run.txt no n"
    deleted     {return -code break}                         "bits.txt without run.txt"
    cycles_word {regsub -line {^cycles 2112$} $t "cycles 2,112"} "run.txt cycles '2,112' is not a count"
    cycles_gone {regsub -line {^cycles 2112\n} $t ""}        "run.txt no cycles"
    n_zero      {regsub -line {^n 2048$} $t "n 0"}           "run.txt n '0' is not a count"
    view_gone   {regsub -line {^view sch\n} $t ""}           "run.txt names no view"
    unparsed    {append t "note \{unclosed\n"}               "run.txt does not parse"
    empty       {string cat}                                 "run.txt names no view"
} {
    ilma::test "c-records-skip: the short record's run.txt $name fails the evidence, naming it" {
        set why [records_setup skip_$name $::skip]
        set f [file join $::work rec_skip_$name short run.txt]
        set t [ilma::slurp $f]
        if {[catch {apply [list t $damage] $t} t2 opt] || [dict get $opt -code] == 3} {
            file delete $f
        } else {
            ilma::write $f $t2
        }
        set why [lindex [lsearch -inline -index 0 [ilma::brief::unbuilt [passed]] it_requirement] 1]
        ilma::expect {[string match "1 run folder under *rec_skip_$name that cannot be read as a record: *rec_skip_$name/short: $want" $why]} "why: $why"
    }
}
ilma::test "brief evidence records: the Tcl loop's and the behavioural view's runs are no records, and are read" {
    set why [records_setup other [concat $::full {{{beh} beh 4096 4160} {{tcl} tcl 4096 4160}}]]
    ilma::expect {$why eq ""} "listed: $why"
    # the reference loop's own runner says what its run is
    set d [file join $::work rec_other loop_run]
    exec tclsh [ilma::root loop loop_run.tcl] -cycles 16 -amp -6 -bin 13 -n 4096 -noiseless -out $d
    set why [lindex [lsearch -inline -index 0 [ilma::brief::unbuilt [passed]] it_requirement] 1]
    ilma::expect {$why eq ""} "with loop_run.tcl's run: $why"
}

# ------------------------------------------------------------------ refused checklists
foreach {name text pat} {
    no_proof      "item a {kind cell brief b what w evidence {file README.md}}"                       "*needs a committed file and a result, record or test*"
    no_file       "item a {kind cell brief b what w evidence {test x}}"                                "*needs a committed file*"
    result_commit "item a {kind cell brief b what w evidence {file README.md\nresult README.md x}}"    "*under build/*"
    bad_kind      "item a {kind widget brief b what w evidence {file README.md\ntest x}}"               "*kind \"widget\"*"
    bad_evidence  "item a {kind cell brief b what w evidence {file README.md\nflag built}}"            "*evidence kind \"flag\"*"
    twice         "item a {kind cell brief b what w evidence {file README.md\ntest x}}\nitem a {kind cell brief b what w evidence {file README.md\ntest x}}" "*given twice*"
    no_brief      "item a {kind cell what w evidence {file README.md\ntest x}}"                         "*no brief*"
    records_out   "item a {kind cell brief b what w evidence {file README.md\nrecords dsm 4096}}"      "*under build/*"
    records_min   "item a {kind cell brief b what w evidence {file README.md\nrecords build x}}"        "*usage: records DIR MIN*"
    code          "exec touch [file join $work ran]"                                                   "*"
} {
    ilma::test "brief checklist refused: $name" {
        set f [file join $work refused_$name.tcl]
        ilma::write $f $text
        set rc [catch {ilma::brief::load $f} msg]
        ilma::expect {$rc == 1 && [string match $pat $msg]} "accepted or another reason: $msg"
        ilma::expect {![file exists [file join $work ran]]} "the checklist ran code"
    }
}

# ------------------------------------------------------------------ stand-ins
ilma::test "brief stand-ins: an ideal comparator in a transistor bench is listed; the behavioural view's own is not" {
    setup standin
    set bench [file join $work dsm_tb_tran.sch]
    ilma::write $bench "v {xschem version=3.4.5 file_version=1.2}\nC {ota.sym} 0 0 0 0 {name=x1}\nC {loop/ideal_cmp.sym} 100 0 0 0 {name=x2}\n"
    set clean [file join $work dsm_tb_ac.sch]
    ilma::write $clean "v {xschem version=3.4.5 file_version=1.2}\nC {ota.sym} 0 0 0 0 {name=x1}\n"
    set beh [file join $work beh.sch]
    ilma::write $beh "C {ideal_cmp.sym} 100 0 0 0 {name=x2}\n"
    set s [ilma::brief::standins [list $bench $clean $beh]]
    ilma::expect {[llength $s] == 1 && [lindex $s 0] eq [list $bench ideal_cmp.sym it_cell]} "stand-ins: $s"
}
ilma::test "brief stand-ins: the repository's own schematics (the behavioural view's models exempt)" {
    ilma::brief::use ""
    ilma::spec::load
    set s [ilma::brief::standins]
    # the OTA's benches drive its own pins; the transistor view of the loop holds the
    # comparator's and the clock generator's stand-ins until their cells exist
    foreach x $s { ilma::expect {![string match loop/dsm_beh.sch [lindex $x 0]] && ![string match loop/loop_tb_beh.sch [lindex $x 0]]} "the behavioural view listed: $x" }
    ilma::expect {[lsort $s] eq [lsort {{dsm/dsm.sch dsm_cmp.sym cmp_cell} {dsm/dsm.sch clk_ideal.sym clkgen_cell}}]} "stand-ins: $s"
}

# ------------------------------------------------------------------ the gate, term by term
# A released table with a parameter file and a checklist: every term of the not-met list
# alone (a binding row missed, a parameter without a bench, an item not built, a
# stand-in) blocks the release and fails the gate; with none the gate passes.
proc released {name {params ok} {spoil {}} {standin 0}} {
    global work cases
    set pf [file join $work params_$name.csv]
    set src [expr {$params eq "ok" ? "bench:ota_ac@tt/sch:a0_db" : "budget: typed in"}]
    ilma::write $pf "name,value,unit,source,why\na0,1000,V/V,$src,gain\n"
    set cl [checklist cl_$name $spoil]
    if {$standin} {
        set b [file join $work gate_tb_tran.sch]
        ilma::write $b "C {ideal_cmp.sym} 0 0 0 0 {name=x}\n"
    }
    set rel [string length [ilma::root]]
    set t [ilma::slurp [file join $cases spec_small_v1.tcl]]
    append t "parameters [string range $pf $rel+1 end]\nchecklist [string range $cl $rel+1 end]\n"
    set f [file join $work spec_gate_$name.tcl]
    ilma::write $f $t
    ilma::brief::use ""
    ilma::spec::load $f
    set d [file join $work meas_gate_$name]
    file delete -force $d; file mkdir $d
    ilma::spec::measdir $d
    foreach c {tt ss} { ilma::spec::record gain $c sch 60; ilma::spec::record cur $c sch 250 }
}
proc gate_files {standin} {
    # the stand-in scan reads the schematics named here, not the repository's
    set b [file join $::work gate_tb_tran.sch]
    expr {$standin ? [list $b] : {}}
}
ilma::test "brief gate: nothing in the list passes a released table" {
    released none
    ilma::expect {[ilma::spec::blocking "" [passed]] == 0} "[ilma::spec::notmet_text "" [passed]]"
    ilma::expect {[ilma::spec::gate "" [passed]] == 0} "gated"
}
ilma::test "brief gate: a binding row just past alone fails a released table" {
    released row
    ilma::spec::record cur ss sch 250.01
    ilma::expect {[ilma::spec::blocking "" [passed]] == 1 && [ilma::spec::gate "" [passed]] == 1} [lindex [ilma::spec::notmet_text "" [passed]] 0]
}
ilma::test "brief gate: a parameter without a bench alone fails a released table" {
    released pending typed
    ilma::expect {[ilma::spec::blocking "" [passed]] == 1 && [ilma::spec::gate "" [passed]] == 1} [lindex [ilma::spec::notmet_text "" [passed]] 0]
}
ilma::test "brief gate: an item not built alone fails a released table" {
    released item ok [list bench "file no/such.tcl\ntest {case bench*}"]
    lassign [ilma::spec::notmet_text "" [passed]] t n
    ilma::expect {$n == 1 && [string match "*item it_bench  the bench  why: no file no/such.tcl*" $t]} $t
    ilma::expect {[ilma::spec::gate "" [passed]] == 1} "not gated"
}
ilma::test "brief gate: a test of an item's evidence failing alone fails a released table" {
    released itemtest
    set t [passed]; dict set t "case view one" FAIL
    ilma::expect {[ilma::spec::blocking "" $t] == 1 && [ilma::spec::gate "" $t] == 1} [lindex [ilma::spec::notmet_text "" $t] 0]
}
ilma::test "brief gate: a stand-in alone is listed and fails a released table" {
    released standin ok {} 1
    set s [ilma::brief::standins [gate_files 1]]
    ilma::expect {[llength $s] == 1 && [lindex $s 0 2] eq "it_cell"} "stand-ins: $s"
    # the not-met list scans the repository's schematics: the planted bench in their place
    ilma::brief::schematics [gate_files 1]
    set rc [catch {
        lassign [ilma::spec::notmet_text "" [passed]] t n
        ilma::expect {$n == 1 && [string match "*stand-in *gate_tb_tran.sch: ideal_cmp.sym in place of it_cell*" $t]} $t
        ilma::expect {[ilma::spec::gate "" [passed]] == 1} "not gated"
    } msg]
    ilma::brief::schematics ""
    if {$rc} { error $msg }
}

ilma::brief::use ""
file delete -force $work
