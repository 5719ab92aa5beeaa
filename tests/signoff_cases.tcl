#!/usr/bin/env tclsh
# The sign-off's cases just past its limits, planted on COPIES of what the flow built
# (build/ota/ota.gds, build/ota/ota_lvs.spice) and run through the sign-off's own DRC and
# LVS steps (ota/signoff.tcl: sign::drc, sign::lvs). Nothing in the product knows of them.
# Each writes build/cases/CASE.txt: what was planted, then the step's result lines;
# tests/test_layout.tcl holds the verdicts. `make ota-cases` runs them all.
#
#   tclsh tests/signoff_cases.tcl CASE      one case (the names below)
#   tclsh tests/signoff_cases.tcl check     exit 1 unless every case has its verdict
#
# antenna_plate  ../shared/cases/c-antenna: a 3.85 x 100 um metal2 plate on the phi1 pin
#                of ota_cmfb, DRC of the top                          -> drc fail (Ant.b)
# antenna_under  the plate cut to the last 5 nm step under the deck's Ant.b ratio, DRC
#                of ota_cmfb                                         -> drc pass
# antenna_over   one 5 nm step longer, at or past the ratio           -> drc fail (Ant.b)
# lvs_w_past     ../shared/cases/c-lvs-damage: the first input-pair device of ota_core
#                one 5 nm step wider                                 -> lvs mismatch
# lvs_l_past     the first n-cascode device of ota_core one 5 nm step longer -> mismatch
# lvs_swap_sub   the two outputs exchanged on the `.subckt ota_core` line    -> mismatch
# lvs_swap_top   the two inputs exchanged on the `.subckt ota` line          -> mismatch
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
package require json
source [file join $here .. ota signoff.tcl]

namespace eval case {
    # case -> the verdict its result file must carry
    variable want {antenna_plate {drc fail} antenna_under {drc pass} antenna_over {drc fail}
                   lvs_w_past {lvs mismatch} lvs_l_past {lvs mismatch}
                   lvs_swap_sub {lvs mismatch} lvs_swap_top {lvs mismatch}}
    # c-antenna: the plate in ota_cmfb's own coordinates (um), on the pin phi1
    variable plate {-24.0 -145.5 -20.15 -45.5}
    variable plate_cell ota_cmfb
    variable plate_pin phi1
}

proc case::out {name} { ilma::root build cases $name.txt }

# Writes the case's file: its planted lines, then the step's result file.
proc case::finish {name planted stepfile} {
    set lines [concat [list "case $name" "want [dict get $case::want $name]"] $planted]
    ilma::write [out $name] "[join $lines \n]\n[ilma::slurp $stepfile]"
    set w [dict get $case::want $name]
    regexp -line "^[lindex $w 0] (\\S+)\$" [ilma::slurp $stepfile] -> got
    puts "case $name: [lindex $w 0] $got (want [join $w])"
}

# ---------------------------------------------------------------- antenna
# The Ant.b ratio as antenna.drc takes it: the kit's default rule values
# (sg13g2_tech_default.json beside the deck) merged over the pycell library's, the
# default's value winning (Ruby's Hash#merge as the deck calls it).
proc case::deck_limit {rule} {
    set k [ilma::kit libs.tech klayout]
    set dflt [file join $k tech drc rule_decks sg13g2_tech_default.json]
    set tech [file join $k python sg13g2_pycell_lib sg13g2_tech_mod.json]
    foreach f [list $dflt $tech] {
        if {![file exists $f]} continue
        set d [json::json2dict [ilma::slurp $f]]
        if {[dict exists $d drc_rules $rule]} { return [list [dict get $d drc_rules $rule] $f] }
    }
    error "no rule $rule in $dflt or $tech"
}

# The limit the deck wrote into its report: the description of the category
# Ant.b_Metal2 ("... = 200.0.").
proc case::report_limit {rundir} {
    foreach db [glob -nocomplain -directory $rundir *.lyrdb] {
        set x [ilma::slurp $db]
        if {[regexp {<name>'?Ant\.b_Metal2'?</name>\s*<description>[^<]*= ([0-9]+(?:\.[0-9]+)?)\.?'?</description>} $x -> v]} { return $v }
    }
    return none
}

proc case::antenna {name} {
    variable plate; variable plate_cell; variable plate_pin
    set src [ilma::root build ota ota.gds]
    if {![file exists $src]} { error "no $src (run make ota-layout)" }
    set run [rundir $name]
    set gds [file join $run ota.gds]
    lassign [deck_limit Ant_b] limit limfile
    set args [list --cell $plate_cell --pin $plate_pin --plate {*}$plate]
    if {$name eq "antenna_plate"} {
        set top ota
        lappend args --top ota
    } else {
        set top $plate_cell
        lappend args --edge [string range $name 8 end] --limit $limit
    }
    set log [file join $run plate.log]
    if {[sign::run $log [sign::python] [ilma::root tests antenna_plate.py] $src $gds {*}$args]} {
        error "antenna_plate.py failed: [ilma::slurp $log]"
    }
    set planted [list "planted metal2 plate on $plate_pin of $plate_cell, on a copy of build/ota/ota.gds" \
        "limit Ant.b $limit ([file tail $limfile], read by antenna.drc)" "dut $top"]
    foreach l [split [string trim [ilma::slurp $log]] \n] { lappend planted "net $l" }
    set res [file join $run drc.txt]
    sign::drc $gds $top [file join $run drc] $res
    lappend planted "report_limit Ant.b [report_limit [file join $run drc]]"
    finish $name $planted $res
}

# ---------------------------------------------------------------- LVS damage
# The devices and ports stand by their roles in the size table: the first input-pair
# device (its W), the first n-cascode device (its L), the n cascodes' drains (the core's
# outputs) and the nets the input pair's gates take in the top (the top's inputs).
proc case::role_rows {role} {
    set r {}
    foreach row [ota::sizes] { if {[dict get $row role] eq $role} { lappend r $row } }
    if {[llength $r] < 2} { error "ota_sizes.csv has [llength $r] rows of role \"$role\", not a pair" }
    return $r
}

# The netlist with one line of one subckt edited: cmd (a command prefix) takes each line
# of that subckt that matches and returns it; exactly one line must change.
proc case::edit {text cell match cmd} {
    set out {}; set in 0; set n 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} { set in 1 }
        if {$in && [regexp -nocase $match $line]} {
            set new [{*}$cmd $line]
            if {$new ne $line} { incr n; set old $line; set line $new; set changed $new }
        }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
        lappend out $line
    }
    if {$n != 1} { error "the damage changed $n lines of subckt $cell, not one (pattern $match)" }
    return [list [join $out \n] $old $changed]
}

proc case::grid_up {v} {
    set um [sign::spice_um $v]
    if {![string is double -strict $um]} { error "size \"$v\" is not a number" }
    # one 5 nm step, written as xschem writes sizes
    return "[string trimright [string trimright [format %.4f [expr {$um + 0.005}]] 0] .]u"
}

proc case::swap {pins a b} {
    set ia [lsearch -exact $pins $a]; set ib [lsearch -exact $pins $b]
    if {$ia < 0 || $ib < 0} { error "ports $a and $b are not both in ($pins)" }
    lset pins $ia $b; lset pins $ib $a
    return $pins
}

# a .subckt line with ports a and b exchanged
proc case::swap_line {a b line} {
    if {![regexp {^(\.subckt\s+\S+)\s+(.*)$} $line -> head pins]} { error "not a .subckt line: $line" }
    return "$head [join [swap [regexp -all -inline {\S+} $pins] $a $b]]"
}

proc case::rundir {name} {
    set d [ilma::root build run case_$name]
    file delete -force $d
    file mkdir $d
    return $d
}

proc case::lvs {name} {
    set ref [ilma::root build ota ota_lvs.spice]
    foreach f [list $ref [ilma::root build ota ota.gds]] {
        if {![file exists $f]} { error "no $f (run make ota-layout ota-sch)" }
    }
    set text [ilma::slurp $ref]
    switch $name {
        lvs_w_past - lvs_l_past {
            lassign [expr {$name eq "lvs_w_past" ? {{input pair} w} : {{n cascode} l}}] role key
            set row [lindex [role_rows $role] 0]
            set cell [dict get $row cell]
            set dev [dict get $row dev]
            lassign [edit $text $cell "^M?$dev\\s" [list apply {{key line} {
                if {![regexp -nocase "(^|\\s)$key=(\\S+)" $line -> - v]} { error "no $key= on: $line" }
                regsub -nocase "(^|\\s)$key=\\S+" $line "\\1$key=[case::grid_up $v]"
            }} $key]] copy old new
            set what "subckt $cell, device $dev ($role): $key one 5 nm step up"
        }
        lvs_swap_sub {
            set rows [role_rows {n cascode}]
            set cell [dict get [lindex $rows 0] cell]
            set a [dict get [lindex $rows 0] d]; set b [dict get [lindex $rows 1] d]
            lassign [edit $text $cell {^\.subckt\s} [list case::swap_line $a $b]] copy old new
            set what "the .subckt $cell line: its outputs $a and $b (the n cascodes' drains) exchanged"
        }
        lvs_swap_top {
            set rows [role_rows {input pair}]
            set cell [dict get [lindex $rows 0] cell]
            # the top's nets on the input pair's gate ports, through the instance of cell
            set cpins [sign::subckt_pins $text $cell]
            set inst {}
            foreach line [split [sign::subckt $text ota] \n] {
                if {[regexp -nocase "^X\\S+\\s+(.*)\\s+$cell\\s*\$" $line -> nets]} { set inst $nets }
            }
            if {[llength $inst] != [llength $cpins]} { error "no instance of $cell with [llength $cpins] nets in subckt ota" }
            set a [lindex $inst [lsearch -exact $cpins [dict get [lindex $rows 0] g]]]
            set b [lindex $inst [lsearch -exact $cpins [dict get [lindex $rows 1] g]]]
            lassign [edit $text ota {^\.subckt\s} [list case::swap_line $a $b]] copy old new
            set what "the .subckt ota line (the top): its inputs $a and $b (the input pair's gates) exchanged"
        }
        default { error "unknown case \"$name\"" }
    }
    set run [rundir $name]
    set net [file join $run ota_lvs.spice]
    ilma::write $net $copy
    set res [file join $run lvs.txt]
    sign::lvs [ilma::root build ota ota.gds] ota [file join $run lvs] $res $net
    finish $name [list "planted $what, on a copy of build/ota/ota_lvs.spice" "old $old" "new $new"] $res
}

# ---------------------------------------------------------------- verdicts
proc case::check {} {
    variable want
    set bad {}
    dict for {name w} $want {
        set f [out $name]
        if {![file exists $f]} { lappend bad "$name: no [file tail $f]"; continue }
        if {![regexp -line "^[lindex $w 0] (\\S+)\$" [ilma::slurp $f] -> got] || $got ne [lindex $w 1]} {
            lappend bad "$name: not [join $w]"
        }
    }
    if {[llength $bad]} { puts stderr "sign-off cases:\n  [join $bad "\n  "]"; exit 1 }
    puts "sign-off cases: [dict size $want] with their verdicts"
}

proc case::main {argv} {
    variable want
    set name [lindex $argv 0]
    if {$name eq "check"} { check; return }
    if {![dict exists $want $name]} { error "unknown case \"$name\"; the cases are [join [dict keys $want] {, }], check" }
    ilma::kit
    file mkdir [ilma::root build cases]
    if {[string match antenna_* $name]} { antenna $name } else { lvs $name }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main signoff_cases.tcl { case::main $::argv }
}
