# The brief's checklist: every requirement, cell, bench, view, acceptance test, planted
# fault and hand-over view the brief names (the file a spec table names with
# `checklist FILE`, spec/brief_items.tcl for ILMA), each with the evidence that marks it
# built. The not-met list prints every item whose evidence does not hold, and every
# stand-in a schematic still uses in place of a brief cell.
#
# Evidence is never a flag: each item needs a committed file and a proof that something
# ran and passed, of these kinds:
#   file PATH              a file of the repository (tracked by git where there is git)
#   result PATH REGEX ...  a result a flow step wrote under build/, matching each REGEX
#                          (line mode)
#   record ROW CORNER VIEW a figure the spec checker holds (build/meas), any finite value:
#                          whether it meets its row is the binding rows' part of the list
#   test GLOB              test cases of the run whose names match GLOB: at least one,
#                          every one passed
#   records DIR MIN        every transistor record found under DIR (build/...), read
#                          from the record itself: its spectrum at least MIN points and
#                          its bits at least the spectrum's; at least one record. A
#                          record is a run of the transistor view (loop/beh_run.tcl -view
#                          sch: run.txt, bits.txt) long enough for its spectrum; a run
#                          shorter than its FFT (the states' 64 cycles, a benchmark's)
#                          takes no spectrum and is no record. Every run folder under
#                          DIR (run.txt or bits.txt) must read: one that cannot fails
#                          the evidence, named
# A stand-in: an instance, in any committed schematic but the behavioural view's own, of
# a symbol the checklist names as standing in for a brief cell (an ideal comparator or
# clock generator in a transistor-level bench, say).
namespace eval ilma::brief {
    variable list {}        ;# dict: file items order behavioural
    variable kinds {requirement cell bench view acceptance fault handover ci}
    variable evkinds {file result record test records}
    variable proofs {result record test records}
}

# Reads and validates a checklist (data, evaluated in a safe child like the spec table).
proc ilma::brief::load {file} {
    variable list
    set file [file normalize $file]
    if {![file readable $file]} { error "checklist: cannot read $file" }
    set i [interp create -safe]
    set cmds [$i eval {info commands}]
    $i eval {foreach ns [namespace children ::] {namespace delete $ns}}
    foreach c $cmds { catch {interp hide $i $c} }
    foreach c {item behavioural} { interp alias $i $c {} ::ilma::brief::Decl_$c }
    variable Loading [dict create file $file items {} order {} behavioural {}]
    set rc [catch {$i eval [ilma::slurp $file]} msg]
    interp delete $i
    set t $Loading
    unset Loading
    if {$rc} { error "checklist: $file: $msg" }
    if {![llength [dict get $t order]]} { error "checklist: $file: no item" }
    set list $t
    return $t
}

# Schematics that are the behavioural view itself: the models there are the view, not
# stand-ins.
proc ilma::brief::Decl_behavioural {args} {
    variable Loading
    dict lappend Loading behavioural {*}$args
}

proc ilma::brief::Decl_item {id body} {
    variable Loading
    variable kinds
    variable evkinds
    variable proofs
    if {![regexp {^[A-Za-z0-9_]+$} $id]} { error "item name \"$id\" must be letters, digits and _" }
    if {[dict exists $Loading items $id]} { error "item $id given twice" }
    if {[catch {dict size $body}]} { error "item $id: body is not a key/value list" }
    foreach k [dict keys $body] {
        if {$k ni {kind brief what evidence standins}} { error "item $id: unknown key $k (known: kind, brief, what, evidence, standins)" }
    }
    foreach k {kind brief what evidence} {
        if {![dict exists $body $k] || [string trim [dict get $body $k]] eq ""} { error "item $id: no $k" }
    }
    if {[dict get $body kind] ni $kinds} { error "item $id: kind \"[dict get $body kind]\" is none of [join $kinds {, }]" }
    set ev [dict get $body evidence]
    set hasfile 0; set hasproof 0
    foreach e [split [string trim $ev] \n] {
        set e [string trim $e]
        if {$e eq "" || [string match #* $e]} continue
        if {[catch {llength $e}]} { error "item $id: evidence line \"$e\" is not a list" }
        set k [lindex $e 0]
        if {$k ni $evkinds} { error "item $id: evidence kind \"$k\" is none of [join $evkinds {, }]" }
        switch $k {
            file   { if {[llength $e] != 2} { error "item $id: usage: file PATH" }; set hasfile 1 }
            result {
                if {[llength $e] < 3} { error "item $id: usage: result PATH REGEX ..." }
                if {![string match build/* [lindex $e 1]]} { error "item $id: a result is what a flow step wrote under build/, not [lindex $e 1]" }
            }
            record { if {[llength $e] != 4} { error "item $id: usage: record ROW CORNER VIEW" } }
            test   { if {[llength $e] != 2} { error "item $id: usage: test GLOB" } }
            records {
                if {[llength $e] != 3 || ![string is integer -strict [lindex $e 2]] || [lindex $e 2] < 1} { error "item $id: usage: records DIR MIN (MIN a count of 1 or more)" }
                if {[lindex $e 1] ne "build" && ![string match build/* [lindex $e 1]]} { error "item $id: records are what the flow ran under build/, not [lindex $e 1]" }
            }
        }
        if {$k in $proofs} { set hasproof 1 }
    }
    if {!$hasfile || !$hasproof} {
        error "item $id: evidence needs a committed file and a result, record or test that proves it"
    }
    dict set Loading items $id $body
    dict lappend Loading order $id
}

# The checklist in force: the one the spec table names, or one a test puts in its place
# (use FILE; use "" goes back to the table's).
proc ilma::brief::use {file} {
    variable override
    set override [expr {$file eq "" ? "" : [file normalize $file]}]
}
proc ilma::brief::List {} {
    variable list
    variable override
    if {[info exists override] && $override ne ""} {
        set f $override
    } else {
        set t [ilma::spec::Table]
        if {![dict exists $t checklist]} { error "the spec table names no checklist" }
        set f [ilma::root [dict get $t checklist]]
    }
    if {$list eq "" || [dict get $list file] ne [file normalize $f]} { load $f }
    return $list
}
proc ilma::brief::declared {} {
    variable override
    expr {([info exists override] && $override ne "") || [dict exists [ilma::spec::Table] checklist]}
}
proc ilma::brief::items {} { dict get [List] order }
proc ilma::brief::item {id} {
    if {![dict exists [List] items $id]} { error "checklist: unknown item \"$id\"" }
    dict get [List] items $id
}
proc ilma::brief::what {id} { dict get [item $id] what }

# Tracked files of the repository ("" where there is no git: then a file counts when it
# exists).
proc ilma::brief::Tracked {} {
    variable tracked
    if {![info exists tracked]} {
        set tracked ""
        set here [pwd]
        cd [ilma::root]
        if {![catch {exec git ls-files 2>/dev/null} out]} { set tracked [dict create]; foreach f [split $out \n] { dict set tracked $f 1 } }
        cd $here
    }
    return $tracked
}

# Why one line of evidence does not hold, "" when it holds. tests: name -> PASS|FAIL.
proc ilma::brief::Missing {e tests} {
    set k [lindex $e 0]
    switch $k {
        file {
            set f [lindex $e 1]
            set tr [Tracked]
            if {![file exists [ilma::root $f]]} { return "no file $f" }
            if {$tr ne "" && ![dict exists $tr $f]} { return "$f is not committed" }
        }
        result {
            set f [lindex $e 1]
            if {![file exists [ilma::root $f]]} { return "no result $f" }
            set t [ilma::slurp [ilma::root $f]]
            foreach re [lrange $e 2 end] {
                if {![regexp -line -- $re $t]} { return "$f does not say /$re/" }
            }
        }
        record {
            lassign $e - row corner view
            set f [file join [ilma::spec::measdir] $row@$corner@$view.txt]
            if {![file exists $f]} { return "no figure $row at $corner/$view" }
            set v [lindex [string trim [ilma::slurp $f]] 3]
            if {![ilma::spec::Finite $v]} { return "$row at $corner/$view is not a number ($v)" }
        }
        test {
            set g [lindex $e 1]
            set seen 0
            dict for {name res} $tests {
                if {![string match $g $name]} continue
                incr seen
                if {$res ne "PASS"} { return "test \"$name\" $res" }
            }
            if {!$seen} { return "no test \"$g\" ran" }
        }
        records {
            lassign $e - dir min
            lassign [Records [ilma::root $dir]] recs bad
            if {[llength $bad]} {
                return "[llength $bad] run folder[expr {[llength $bad] == 1 ? "" : "s"}] under $dir that cannot be read as a record: [join $bad {; }]"
            }
            if {![llength $recs]} { return "no transistor record under $dir" }
            set short {}
            foreach r $recs {
                lassign $r f n cycles bits
                set rel [string range $f [string length [ilma::root]]+1 end]
                if {$bits < $cycles} {
                    lappend short "$rel ran $bits of its $cycles cycles"
                } elseif {$n < $min} {
                    lappend short "$rel $n points ($cycles cycles)"
                }
            }
            if {[llength $short]} {
                return "[llength $short] of [llength $recs] transistor records under $dir shorter than $min points: [join $short {; }]"
            }
        }
    }
    return ""
}

# The runs under a folder, each a folder holding run.txt or bits.txt (the loop's and
# modulator's runners write both): {records unreadable}. records: the transistor
# records, {folder points cycles bits} each in folder order, points and cycles what the
# run asked for (run.txt), bits what it wrote. A run of another view (beh, the Tcl
# loop's tcl) or one shorter than its FFT (cycles under points: the states' 64 cycles)
# is no record. unreadable: each run that cannot be told apart, "folder: why" (bits.txt
# without run.txt, a run.txt that does not parse or names no view, a transistor run
# whose points or cycles are not a count): never a record taken as long enough.
proc ilma::brief::Records {root} {
    if {![file isdirectory $root]} { return {{} {}} }
    set dirs {}
    foreach f [split [string trim [exec find $root ( -name run.txt -o -name bits.txt ) -type f]] \n] {
        if {$f ne ""} { lappend dirs [file dirname $f] }
    }
    set out {}
    set bad {}
    foreach d [lsort -unique $dirs] {
        set rel [string range $d [string length [ilma::root]]+1 end]
        if {$rel eq ""} { set rel $d }
        if {![file exists $d/run.txt]} { lappend bad "$rel: bits.txt without run.txt"; continue }
        if {[catch {ilma::results $d/run.txt} r]} { lappend bad "$rel: run.txt does not parse"; continue }
        if {![dict exists $r view]} { lappend bad "$rel: run.txt names no view"; continue }
        if {[dict get $r view] ne "sch"} continue
        set why {}
        foreach k {n cycles} {
            if {![dict exists $r $k]} {
                lappend why "no $k"
            } elseif {![string is integer -strict [dict get $r $k]] || [dict get $r $k] < 1} {
                lappend why "$k '[dict get $r $k]' is not a count"
            }
        }
        if {[llength $why]} { lappend bad "$rel: run.txt [join $why {, }]"; continue }
        set n [dict get $r n]; set cycles [dict get $r cycles]
        if {$cycles < $n} continue
        set bits 0
        if {[file exists $d/bits.txt]} { set bits [llength [split [string trim [ilma::slurp $d/bits.txt]] \n]] }
        lappend out [list $d $n $cycles $bits]
    }
    list $out $bad
}

# Items whose evidence does not hold, in checklist order: {id why} (the first reason).
proc ilma::brief::unbuilt {tests} {
    set out {}
    foreach id [items] {
        foreach e [split [string trim [dict get [item $id] evidence]] \n] {
            set e [string trim $e]
            if {$e eq "" || [string match #* $e]} continue
            set why [Missing $e $tests]
            if {$why ne ""} { lappend out [list $id $why]; break }
        }
    }
    return $out
}

# 1 when an item's committed files are not all there yet: its block is still to be drawn.
proc ilma::brief::waiting {id} {
    foreach e [split [string trim [dict get [item $id] evidence]] \n] {
        set e [string trim $e]
        if {[lindex $e 0] eq "file" && [Missing $e {}] ne ""} { return 1 }
    }
    return 0
}

# Every test GLOB the checklist names: for the runner's check that each names a case.
proc ilma::brief::test_globs {} {
    set out {}
    foreach id [items] {
        foreach e [split [string trim [dict get [item $id] evidence]] \n] {
            set e [string trim $e]
            if {[lindex $e 0] eq "test"} { lappend out [list $id [lindex $e 1]] }
        }
    }
    return $out
}

# Stand-ins: {schematic symbol item} for every instance of a stand-in symbol in a
# committed schematic outside the behavioural view's own. dir: where to look (the
# repository by default; the tests plant schematics elsewhere).
proc ilma::brief::standins {{files ""}} {
    variable scan
    set l [List]
    if {$files eq "" && [info exists scan] && $scan ne ""} { set files $scan }
    if {$files eq ""} {
        set tr [Tracked]
        if {$tr ne ""} {
            set files [lsearch -all -inline [dict keys $tr] *.sch]
        } else {
            set here [pwd]; cd [ilma::root]
            set files [glob -nocomplain */*.sch]
            cd $here
        }
    }
    set sym [dict create]
    foreach id [items] {
        if {[dict exists [item $id] standins]} {
            foreach s [dict get [item $id] standins] { dict set sym $s $id }
        }
    }
    set beh [lmap b [dict get $l behavioural] {file normalize [ilma::root $b]}]
    set out {}
    foreach f [lsort $files] {
        set path [expr {[file pathtype $f] eq "absolute" ? $f : [ilma::root $f]}]
        if {[file normalize $path] in $beh} continue
        if {![file exists $path]} continue
        set seen {}
        foreach {- s} [regexp -all -line -inline {^C \{([^\}]*)\}} [ilma::slurp $path]] {
            set s [file tail $s]
            if {[dict exists $sym $s] && $s ni $seen} {
                lappend out [list $f $s [dict get $sym $s]]
                lappend seen $s
            }
        }
    }
    return $out
}

# The schematics the stand-in scan reads in place of the repository's (a test's planted
# bench); "" goes back to the repository's.
proc ilma::brief::schematics {files} {
    variable scan
    set scan $files
}

# The last test run's results (tests/run.tcl writes them), or none.
proc ilma::brief::last_tests {} {
    set f [ilma::root build test results.txt]
    set out [dict create]
    if {![file exists $f]} { return $out }
    foreach line [split [ilma::slurp $f] \n] {
        if {[catch {llength $line} n] || $n != 2} continue
        dict set out [lindex $line 1] [lindex $line 0]
    }
    return $out
}

# The brief itself: ../shared/references/brief.txt beside the repository, else its
# verbatim copy tests/fixtures/brief.txt (a CI clone has no shared/ beside it); where both
# are there they must be the same file. Neither is an error, never a typed copy.
proc ilma::brief_file {} {
    set shared [file normalize [ilma::root .. shared references brief.txt]]
    set fixture [ilma::root tests fixtures brief.txt]
    if {[file readable $shared] && [file readable $fixture] && [ilma::slurp $shared] ne [ilma::slurp $fixture]} {
        error "tests/fixtures/brief.txt differs from $shared: copy the brief again (cp $shared tests/fixtures/)"
    }
    foreach f [list $shared $fixture] { if {[file readable $f]} { return $f } }
    error "no brief: neither $shared nor $fixture"
}

# The brief's lines that must each have an item: the numbered requirements (heading and
# every line under it), each acceptance line and each planted fault. Returns a list of
# {section line}.
proc ilma::brief::brief_lines {file} {
    set out {}
    set sec ""
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp {^Requirements} $line]} { set sec requirement; continue }
        if {[regexp {^Specification} $line]} { set sec ""; continue }
        if {[regexp {^Acceptance:} $line]} { set sec acceptance; continue }
        if {[regexp {^These planted faults must fail:} $line]} { set sec fault; continue }
        if {[string trim $line] eq ""} {
            if {$sec in {acceptance fault}} { set sec "" }
            continue
        }
        if {$sec eq ""} continue
        if {$sec eq "requirement" && ![regexp {^(\d+\.|\s+)} $line]} { set sec ""; continue }
        set l [string trim [regsub {^\s*(\d+\.|-)\s*} $line ""]]
        if {$l ne ""} { lappend out [list $sec $l] }
    }
    return $out
}
