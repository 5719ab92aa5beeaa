#!/usr/bin/env tclsh
# Writes the LVS reader's test cases (tests/cases/layout_lvs_*.lvsdb.txt) from the kit
# LVS's own databases: cuts a .lvsdb (KLayout's text form, as run_lvs.py writes it)
# down to the parts ota/signoff.tcl's sign::lvs_read reads, and plants one fault:
#   tclsh tests/lvsdb_cut.tcl ?-devices N? ?-errors-from LVSDB | -narrow UM? IN OUT
# Kept: the top circuit's first N device pairs of the cross reference (default 2) whose
# layout device has a W, their devices on both sides (name, W, L, terminals), the net
# pairs on their layout terminals, the pin pairs of those nets, the circuit pair and its
# status, and the comparer's log; device abstracts, geometry and every other pair are
# left out (KLayout itself would want them; the reader does not).
#   -errors-from LVSDB  adds the first error the comparer logged in another database
#                       (the open fault's) to the circuit pair's log, the statuses left
#                       as IN has them: a logged error under matched pairs
#   -narrow UM          narrows the first kept layout device's W by UM (um), its pair
#                       status W and the circuit pair's X, as KLayout marks a property
#                       mismatch
# `make lvs-cases` writes the three cases from the sign-off's top LVS
# (build/run/layout_lvs/ota.lvsdb) and the open fault's, the top LVS of its planted copy
# (build/plant/open/build/run/layout_lvs/ota.lvsdb, tests/faults.tcl open).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval cut {}

# The lines of a top-level section (J, H or Z) of a .lvsdb: from "S(" to its ")".
proc cut::section {lines s} {
    set i [lsearch -exact $lines "$s\("]
    if {$i < 0} { error "no section $s\( in the database" }
    set j [lsearch -exact -start $i $lines ")"]
    lrange $lines [expr {$i + 1}] [expr {$j - 1}]
}

# The blocks at two spaces of indent inside the first circuit " X(NAME" of a section's
# lines: a dict kind -> list of {head lines} where kind is N, P or D.
proc cut::circuit {sec} {
    set i [lsearch -regexp $sec {^ X\(\S+$}]
    if {$i < 0} { error "no circuit in the section" }
    regexp {^ X\((\S+)$} [lindex $sec $i] -> name
    set out [dict create name $name N {} P {} D {}]
    set cur {}
    foreach l [lrange $sec [expr {$i + 1}] end] {
        if {$l eq " )"} break
        if {[regexp {^  ([NPD])\((.*)$} $l -> k rest]} {
            if {[llength $cur]} { dict lappend out [lindex $cur 0] [lrange $cur 1 end] }
            set cur [list $k $l]
            # a one-line block: "  P(1 I(vss))"
            if {[string index $l end] eq ")" && [Balanced $rest]} {
                dict lappend out $k [list $l]; set cur {}
            }
            continue
        }
        if {[llength $cur]} {
            lappend cur $l
            if {$l eq "  )"} { dict lappend out [lindex $cur 0] [lrange $cur 1 end]; set cur {} }
        }
    }
    return $out
}
proc cut::Balanced {s} {
    expr {[regexp -all {\(} "($s"] == [regexp -all {\)} "($s"]}
}

# A block's id (its first word) and, for N and P, its name I(...).
proc cut::id {block} { regexp {^  [NPD]\((\S+)} [lindex $block 0] -> id; return $id }
proc cut::name {block} { expr {[regexp {I\(([^)]*)\)} [lindex $block 0] -> n] ? $n : ""} }

# The device lines the reader reads: head, I, E(W), E(L), T, close.
proc cut::device {block} {
    set out [list [lindex $block 0]]
    foreach l [lrange $block 1 end] {
        if {[regexp {^   (I\(|E\((W|L) |T\()} $l] || $l eq "  )"} { lappend out $l }
    }
    return $out
}

proc cut::main {argv} {
    set usage "usage: tclsh tests/lvsdb_cut.tcl ?-devices N? ?-errors-from LVSDB | -narrow UM? IN OUT"
    set n 2; set errfrom ""; set narrow ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv o v]
        switch -- $o {
            -devices { set n $v }
            -errors-from { set errfrom $v }
            -narrow { set narrow $v }
            default { error "unknown option \"$o\"; the options are -devices, -errors-from, -narrow. $usage" }
        }
    }
    if {[llength $argv] != 2} { error $usage }
    lassign $argv in out
    if {![string is integer -strict $n] || $n < 1} { error "-devices \"$n\" is not a count of 1 or more" }
    if {$narrow ne "" && !([string is double -strict $narrow] && $narrow > 0)} { error "-narrow \"$narrow\" is not a width in um above 0" }
    if {$narrow ne "" && $errfrom ne ""} { error "plant one fault: -errors-from or -narrow. $usage" }
    foreach f [concat [list $in] [expr {$errfrom eq "" ? {} : [list $errfrom]}]] {
        if {![file readable $f]} { error "$f: no such database (make build/ota/lvs.txt build/faults/open.txt)" }
    }
    set lines [split [ilma::slurp $in] \n]
    if {[lindex $lines 0] ne "#%lvsdb-klayout"} { error "$in: not a KLayout LVS database (no #%lvsdb-klayout line)" }
    set J [section $lines J]; set H [section $lines H]; set Z [section $lines Z]
    set lay [circuit $J]; set sch [circuit $H]
    set zi [lsearch -regexp $Z {^ X\(\S+ \S+ \S+$}]
    if {$zi < 0} { error "$in: no circuit pair in the cross reference" }
    regexp {^ X\((\S+) (\S+) (\S+)$} [lindex $Z $zi] -> za zb zst
    set pairs [lmap l $Z { if {![regexp {^   ([NPD])\((\S+) (\S+) (\S+)\)$} $l -> k a b st]} continue; list $k $a $b $st }]
    set log [lmap l $Z { if {![regexp {^   M\(} $l]} continue; set l }]

    set ldev [dict create]; foreach b [dict get $lay D] { dict set ldev [id $b] $b }
    set sdev [dict create]; foreach b [dict get $sch D] { dict set sdev [id $b] $b }
    # the first n device pairs whose layout device has a W
    set keep {}
    foreach p $pairs {
        lassign $p k a b st
        if {$k ne "D" || ![dict exists $ldev $a] || ![dict exists $sdev $b]} continue
        if {![llength [lsearch -all -regexp [dict get $ldev $a] {^   E\(W }]]} continue
        lappend keep $p
        if {[llength $keep] == $n} break
    }
    if {[llength $keep] < $n} { error "$in: [llength $keep] device pairs with a W, $n wanted" }
    # the nets on their layout terminals, and the pins of those nets (by name)
    set nets {}
    foreach p $keep {
        foreach l [dict get $ldev [lindex $p 1]] {
            if {[regexp {^   T\(\S+ (\S+)\)$} $l -> t]} { lappend nets $t }
        }
    }
    set nets [lsort -unique $nets]
    set netname [dict create]; foreach b [dict get $lay N] { dict set netname [id $b] [name $b] }
    set names [lmap t $nets { expr {[dict exists $netname $t] ? [dict get $netname $t] : [continue]} }]
    set pins [lmap b [dict get $lay P] { expr {[name $b] in $names ? [id $b] : [continue]} }]
    set knets [lmap p $pairs { expr {[lindex $p 0] eq "N" && [lindex $p 1] in $nets ? $p : [continue]} }]
    set kpins [lmap p $pairs { expr {[lindex $p 0] eq "P" && [lindex $p 1] in $pins ? $p : [continue]} }]

    # the planted fault
    set what "every pair kept matched and the circuit pair's status $zst: with a PASS log the reader must say match"
    set kdev [lmap p $keep {dict get $ldev [lindex $p 1]}]
    if {$narrow ne ""} {
        set d0 [lindex $kdev 0]
        set wi [lsearch -regexp $d0 {^   E\(W }]
        regexp {^   E\(W (\S+)\)$} [lindex $d0 $wi] -> w
        set w2 [format %.6g [expr {$w - $narrow}]]
        lset kdev 0 [lreplace $d0 $wi $wi "   E(W $w2)"]
        lset keep 0 3 W
        set zst X
        set sname ?
        foreach l [dict get $sdev [lindex $keep 0 2]] { regexp {^   I\((.*)\)$} $l -> sname }
        set what "layout device [lindex $keep 0 1] (schematic $sname) $narrow um narrow, W $w2 against $w, its pair's status W and the circuit pair's X, as KLayout marks a property mismatch: the reader must say mismatch"
    }
    if {$errfrom ne ""} {
        set el [lsearch -inline -regexp [split [ilma::slurp $errfrom] \n] {^   M\(E }]
        if {$el eq ""} { error "$errfrom: the comparer logged no error" }
        lappend log $el
        set what "the circuit pair and every pair kept matched, and the first error the comparer logged for the open fault (its planted copy's top LVS) in its log: the reader must say mismatch"
    }

    set rel [lmap f [list $in $errfrom] { expr {$f eq "" ? "" : [Rel $f]} }]
    set cmd "tclsh tests/lvsdb_cut.tcl"
    if {$n != 2} { append cmd " -devices $n" }
    if {$errfrom ne ""} { append cmd " -errors-from [lindex $rel 1]" }
    if {$narrow ne ""} { append cmd " -narrow $narrow" }
    append cmd " [lindex $rel 0] [Rel $out]"
    set t "#%lvsdb-klayout\n"
    append t [Comment "ILMA test case for ota/signoff.tcl's LVS reader: $what."]
    append t [Comment "Cut from the kit LVS's database [lindex $rel 0] (make build/ota/lvs.txt) to the parts the reader reads, [llength $keep] device pairs, by `make lvs-cases`:"]
    append t "#   $cmd\n"
    append t "J(\n W([dict get $lay name])\n X([dict get $lay name]\n"
    foreach d $kdev { append t [join [device $d] \n] \n }
    append t " )\n)\nH(\n X([dict get $sch name]\n"
    foreach p $keep { append t [join [device [dict get $sdev [lindex $p 2]]] \n] \n }
    append t " )\n)\nZ(\n X($za $zb $zst\n"
    if {[llength $log]} { append t "  L(\n[join $log \n]\n  )\n" }
    append t "  Z(\n"
    foreach p [concat $knets $kpins $keep] { lassign $p k a b st; append t "   $k\($a $b $st)\n" }
    append t "  )\n )\n)\n"
    ilma::write $out $t
    puts "wrote $out"
}

# comment lines of a text, wrapped at 88 columns
proc cut::Comment {text} {
    set out ""; set line "#"
    foreach w [split $text " "] {
        if {[string length "$line $w"] > 88 && $line ne "#"} { append out "$line\n"; set line "#" }
        append line " $w"
    }
    return "$out$line\n"
}

# a path from the repository root when it lies inside it
proc cut::Rel {f} {
    set f [file normalize $f]
    set r [file normalize [ilma::root]]
    if {[string first $r/ $f] == 0} { return [string range $f [string length $r/] end] }
    return $f
}

ilma::main lvsdb_cut.tcl { cut::main $argv }
