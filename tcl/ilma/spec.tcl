# The specification checker: the table in spec/spec.tcl, measured figures under
# build/meas, the not-met list and the CI gate.
#
# Measured figures are one small file each (ROW@CORNER@VIEW.txt holding the Tcl list
# "row corner view value source"), so parallel benches never write the same file and a
# figure re-measured simply replaces its own file.
namespace eval ilma::spec {
    variable table {}      ;# dict: release, corners, views, rows, order, file
    variable measdir {}    ;# empty: build/meas under the repo root
    variable rowkeys {quantity unit sense brief limit kind block corners views rev reason}
    # the milestone's decision on a row, with its hand analysis: required of every row
    # once the table declares its milestone
    variable optkeys {decision analysis attempts}
    variable decisions {confirmed tightened stretch}
    # recorded attempts, each a committed report, before a row may stand as out of reach
    variable min_attempts 3
}

# ---------------------------------------------------------------- the table

# Reads and validates the table; returns it as a dict (release corners views rows order
# file) and makes it the table in force. A refused table leaves the previous one intact.
proc ilma::spec::load {{file {}}} {
    variable table
    if {$file eq ""} { set file [ilma::root spec spec.tcl] }
    set file [file normalize $file]
    if {![file readable $file]} { error "spec: cannot read $file" }
    set t [dict create file $file corners {} views {} rows {} order {}]

    # The table is data: evaluate it where nothing but the table's own commands exists,
    # so a stray [..] or $ in it is an error rather than code run on the CI machine.
    set i [interp create -safe]
    set cmds [$i eval {info commands}]
    $i eval {foreach ns [namespace children ::] {namespace delete $ns}}
    foreach c $cmds { catch {interp hide $i $c} }
    foreach c {release corner view row milestone parameters checklist} {
        interp alias $i $c {} ::ilma::spec::Decl_$c ::ilma::spec::Loading
    }
    variable Loading $t
    set rc [catch {$i eval [ilma::slurp $file]} msg]
    interp delete $i
    set t $Loading
    unset Loading
    if {$rc} { error "spec: $file: $msg" }

    if {![dict exists $t release]} { error "spec: $file: no release line (write `release none` before the first release)" }
    if {![dict size [dict get $t corners]]} { error "spec: $file: no corner" }
    if {![llength [dict get $t order]]} { error "spec: $file: no row" }
    # Without view lines the views are those the rows name.
    if {![dict size [dict get $t views]]} {
        foreach id [dict get $t order] {
            foreach v [dict get $t rows $id views] { dict set t views $v "" }
        }
    }
    foreach id [dict get $t order] { Validate $t $id }
    if {[dict exists $t milestone]} {
        foreach id [dict get $t order] {
            foreach k {decision analysis} {
                if {![dict exists $t rows $id $k] || [string trim [dict get $t rows $id $k]] eq ""} {
                    error "spec: $file: row $id: no $k (the table declares milestone [dict get $t milestone]: every row carries its decision and hand analysis)"
                }
            }
        }
    }
    set table $t
    return $t
}

proc ilma::spec::Name {what name} {
    # names become parts of record file names: keep them to one safe token
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "$what name \"$name\" must be letters, digits and _" }
}

proc ilma::spec::Decl_release {var args} {
    upvar #0 $var t
    if {[llength $args] != 1} { error "usage: release NAME (or none)" }
    if {[dict exists $t release]} { error "release given twice" }
    set r [lindex $args 0]
    if {$r eq ""} { error "release name empty (write none)" }
    dict set t release $r
}

proc ilma::spec::Decl_milestone {var args} {
    upvar #0 $var t
    if {[llength $args] != 1 || [lindex $args 0] eq ""} { error "usage: milestone NAME" }
    if {[dict exists $t milestone]} { error "milestone given twice" }
    dict set t milestone [lindex $args 0]
}

# A CSV file (relative to the repository) of model parameters with columns name, value,
# source, why: a row whose source is not a bench record stands in the not-met list.
proc ilma::spec::Decl_parameters {var args} {
    upvar #0 $var t
    if {[llength $args] != 1 || [lindex $args 0] eq ""} { error "usage: parameters FILE" }
    dict lappend t parameters [lindex $args 0]
}

# The brief's checklist (relative to the repository): every item of the brief with the
# evidence that marks it built (tcl/ilma/brief.tcl); its items not built stand in the
# not-met list.
proc ilma::spec::Decl_checklist {var args} {
    upvar #0 $var t
    if {[llength $args] != 1 || [lindex $args 0] eq ""} { error "usage: checklist FILE" }
    if {[dict exists $t checklist]} { error "checklist given twice" }
    dict set t checklist [lindex $args 0]
}

proc ilma::spec::Decl_corner {var name args} {
    upvar #0 $var t
    Name corner $name
    if {[dict exists $t corners $name]} { error "corner $name given twice" }
    if {[llength $args] % 2} { error "corner $name: odd key/value list" }
    # form: short (CI and make) or full (make only); short when not given
    set c [dict create form short {*}$args]
    foreach k {mos cap temp vdd} {
        if {![dict exists $c $k]} { error "corner $name: no $k" }
    }
    foreach k [dict keys $c] {
        if {$k ni {mos cap temp vdd form}} { error "corner $name: unknown key $k" }
    }
    if {[dict get $c form] ni {short full}} { error "corner $name: form is short or full" }
    foreach k {temp vdd} {
        if {![Finite [dict get $c $k]]} { error "corner $name: $k is not a number" }
    }
    dict set t corners $name $c
}

proc ilma::spec::Decl_view {var name {what ""}} {
    upvar #0 $var t
    Name view $name
    if {[dict exists $t views $name]} { error "view $name given twice" }
    dict set t views $name $what
}

proc ilma::spec::Decl_row {var id body} {
    upvar #0 $var t
    variable rowkeys
    variable optkeys
    Name row $id
    if {[dict exists $t rows $id]} { error "row $id given twice" }
    if {[catch {dict size $body}]} { error "row $id: body is not a key/value list" }
    foreach k [dict keys $body] {
        if {$k ni $rowkeys && $k ni $optkeys} { error "row $id: unknown key $k (known: [join [concat $rowkeys $optkeys] {, }])" }
    }
    foreach k $rowkeys {
        if {![dict exists $body $k]} { error "row $id: no $k" }
    }
    dict set t rows $id $body
    dict lappend t order $id
}

proc ilma::spec::Finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < inf}
}

proc ilma::spec::Validate {t id} {
    set r [dict get $t rows $id]
    dict with r {}
    set where "spec: row $id"
    if {$sense ni {min max}} { error "$where: sense \"$sense\" is neither min nor max" }
    if {$kind ni {binding stretch}} { error "$where: kind \"$kind\" is neither binding nor stretch" }
    if {[string trim $quantity] eq ""} { error "$where: no quantity" }
    if {![llength $corners]} { error "$where: no corner" }
    if {![llength $views]} { error "$where: no view" }
    foreach c $corners {
        if {![dict exists $t corners $c]} { error "$where: corner $c is not declared" }
    }
    foreach v $views {
        if {![dict exists $t views $v]} { error "$where: view $v is not declared" }
    }
    if {![string is integer -strict $rev] || $rev < 0} { error "$where: rev \"$rev\" is not a count" }
    if {[info exists decision]} {
        variable decisions
        if {$decision ni $decisions} { error "$where: decision \"$decision\" is none of [join $decisions {, }]" }
        if {$decision eq "stretch" && $kind ne "stretch"} { error "$where: decision stretch on a $kind row" }
        if {$decision ne "stretch" && $kind eq "stretch"} { error "$where: a stretch row's decision is stretch (it never gates)" }
        if {$decision eq "tightened" && $rev != 1} { error "$where: decision tightened needs rev 1 and the stricter limit" }
        if {$decision eq "confirmed" && ($rev != 0 || $limit ne $brief)} { error "$where: decision confirmed but the limit $limit is not the brief's $brief" }
    }
    if {$rev > 1} { error "$where: rev $rev: a limit changes once" }
    if {$kind eq "binding"} {
        if {![Finite $brief]} { error "$where: binding row without the brief's figure" }
        if {![Finite $limit]} { error "$where: binding row without a numeric limit" }
    }
    if {[info exists attempts]} { Attempts $t $id }
    if {$brief eq "" && $limit eq ""} {
        # a row the brief names without a figure: printed only, nothing to revise
        if {$rev != 0} { error "$where: no figure, nothing to revise" }
        return
    }
    if {![Finite $brief] || ![Finite $limit]} { error "$where: brief \"$brief\" and limit \"$limit\" must both be numbers (or both empty)" }
    if {$limit == $brief} {
        if {$rev != 0} { error "$where: rev $rev but the limit is the brief's figure" }
        return
    }
    # No limit is eased, whatever the revision fields say: a min row's limit may only
    # rise above the brief's figure, a max row's only fall below it.
    if {$sense eq "min" ? $limit < $brief : $limit > $brief} {
        error "$where: limit $limit is looser than the brief's $brief ([expr {$sense eq "min" ? "a min row's limit never falls below it" : "a max row's limit never rises above it"}]): no limit is eased"
    }
    if {$rev != 1} { error "$where: limit $limit differs from the brief's $brief without rev 1" }
    if {[string trim $reason] eq ""} { error "$where: limit tightened without a written reason" }
}

# A row that analysis and three recorded attempts show out of reach: `attempts` names the
# committed short reports (paths from the repository root), each with a line
# "figure: VALUE UNIT" in the row's unit and on the failing side of its limit. Nothing
# else marks a row so; it stays in the not-met list, printed with its best figure.
proc ilma::spec::Attempts {t id} {
    variable min_attempts
    set r [dict get $t rows $id]
    set where "spec: row $id"
    set files [dict get $r attempts]
    if {[dict get $r kind] ne "binding"} { error "$where: only a binding row can be out of reach (a stretch row never gates)" }
    if {[llength [lsort -unique $files]] < $min_attempts} {
        error "$where: out of reach needs $min_attempts recorded attempts, each its own report; it names [llength [lsort -unique $files]]"
    }
    foreach f $files {
        set fig [Attempt_figure $f [dict get $r unit]]
        set lim [dict get $r limit]
        if {[dict get $r sense] eq "min" ? $fig >= $lim : $fig <= $lim} {
            error "$where: attempt $f met the row ($fig [dict get $r unit]): a row met is not out of reach"
        }
    }
}

# The figure of one attempt report: the number of its "figure:" line, in unit.
proc ilma::spec::Attempt_figure {file unit} {
    set path [ilma::root $file]
    if {![file readable $path]} { error "attempt report $file is missing (a committed short report per attempt)" }
    set n 0
    foreach line [split [ilma::slurp $path] \n] {
        incr n
        if {[regexp {^figure:\s*(\S+)\s+(\S+)\s*$} $line -> v u]} {
            if {![Finite $v]} { error "$file:$n: figure \"$v\" is not a number" }
            if {$u ne $unit} { error "$file:$n: figure in $u, the row's unit is $unit" }
            return $v
        }
    }
    error "$file: no line \"figure: VALUE $unit\""
}

# Best figure of an out-of-reach row's attempts (the highest of a min row), "" for a row
# that is not out of reach.
proc ilma::spec::best_attempt {id} {
    set r [row $id]
    if {![dict exists $r attempts]} { return "" }
    set figs [lmap f [dict get $r attempts] {Attempt_figure $f [dict get $r unit]}]
    if {[dict get $r sense] eq "min"} { return [tcl::mathfunc::max {*}$figs] }
    return [tcl::mathfunc::min {*}$figs]
}

proc ilma::spec::Table {} {
    variable table
    if {$table eq ""} { load }
    return $table
}

# Read access for benches and tests.
proc ilma::spec::rows {} { dict get [Table] order }
proc ilma::spec::row {id} {
    if {![dict exists [Table] rows $id]} { error "spec: unknown row \"$id\"; the table's rows are [join [rows] {, }]" }
    dict get [Table] rows $id
}
# All corners, or those of one form: short (what CI runs) or full (everything).
proc ilma::spec::corners {{form full}} {
    set r {}
    dict for {c k} [dict get [Table] corners] {
        if {$form eq "full" || [dict get $k form] eq $form} { lappend r $c }
    }
    return $r
}
proc ilma::spec::corner {name} {
    if {![dict exists [Table] corners $name]} { error "spec: unknown corner \"$name\"; the table's corners are [join [corners] {, }]" }
    dict get [Table] corners $name
}
proc ilma::spec::views {} { dict keys [dict get [Table] views] }
proc ilma::spec::release {} { dict get [Table] release }

# ---------------------------------------------------------------- judging

# pass | fail by the row's sense and limit in force; "info" for a number on a row the
# brief gives no figure. Anything not a finite number fails: a bench that returned NaN
# has not shown the figure.
proc ilma::spec::check {id value} {
    set r [row $id]
    if {![Finite $value]} { return fail }
    set lim [dict get $r limit]
    if {$lim eq ""} { return info }
    if {[dict get $r sense] eq "min"} {
        return [expr {$value >= $lim ? "pass" : "fail"}]
    }
    return [expr {$value <= $lim ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- records

# Folder of the records; tests point it at a temporary folder.
proc ilma::spec::measdir {args} {
    variable measdir
    if {[llength $args] > 1} { error "usage: measdir ?dir?" }
    if {[llength $args]} { set measdir [lindex $args 0] }
    if {$measdir eq ""} { return [ilma::root build meas] }
    return $measdir
}

proc ilma::spec::Known {id corner view} {
    row $id
    corner $corner
    if {$view ni [views]} { error "spec: unknown view \"$view\"; the table's views are [join [views] {, }]" }
}

# Stores one measured figure; returns the record file. Written beside and renamed into
# place so that a reader never sees half a record.
proc ilma::spec::record {id corner view value {source ""} {dir ""}} {
    Known $id $corner $view
    if {$dir eq ""} { set dir [measdir] }
    file mkdir $dir
    set f [file join $dir $id@$corner@$view.txt]
    set tmp $f.[pid].tmp
    ilma::write $tmp "[list $id $corner $view $value $source]\n"
    file rename -force $tmp $f
    return $f
}

# Every record held against its row, plus an "unmeasured" entry for each required
# (corner, view) without a record, in table order. Each result is a dict: row corner
# view value source status (pass fail info unmeasured) required (0/1).
# A record that cannot be read, or names what the table does not know, is an error:
# CI must not drop a figure silently.
proc ilma::spec::evaluate {{dir ""}} {
    if {$dir eq ""} { set dir [measdir] }
    set got [dict create]
    foreach f [lsort [glob -nocomplain -directory $dir *.txt]] {
        set rec [string trim [ilma::slurp $f]]
        if {[catch {llength $rec} n] || $n != 5} { error "spec: $f is not a record (row corner view value source)" }
        lassign $rec id corner view value source
        if {[catch {Known $id $corner $view} msg]} { error "spec: $f: $msg" }
        if {[file tail $f] ne "$id@$corner@$view.txt"} { error "spec: $f holds $id@$corner@$view" }
        dict set got $id $corner $view [list $value $source]
    }
    set out {}
    foreach id [rows] {
        set r [row $id]
        foreach c [corners] {
            foreach v [views] {
                set req [expr {$c in [dict get $r corners] && $v in [dict get $r views]}]
                if {[dict exists $got $id $c $v]} {
                    lassign [dict get $got $id $c $v] value source
                    set st [check $id $value]
                } elseif {$req} {
                    lassign {} value source
                    set st unmeasured
                } else continue
                lappend out [dict create row $id corner $c view $v value $value \
                    source $source status $st required $req]
            }
        }
    }
    return $out
}

# Binding rows not met, in table order: a list of {row whys}, each why "missed at C/V:
# value unit" or "not measured at C/V".
proc ilma::spec::notmet {{dir ""}} {
    set res [evaluate $dir]
    set out {}
    foreach id [rows] {
        set r [row $id]
        if {[dict get $r kind] ne "binding"} continue
        set why {}
        foreach x $res {
            if {[dict get $x row] ne $id} continue
            set at [dict get $x corner]/[dict get $x view]
            switch [dict get $x status] {
                fail       { lappend why "missed at $at: [Show [dict get $x value]] [dict get $r unit]" }
                unmeasured { lappend why "not measured at $at" }
            }
        }
        if {[llength $why]} { lappend out [list $id $why] }
    }
    return $out
}

# Model parameters without a bench behind them (the files the table names with
# `parameters`): a list of {name why}. A parameter's source is a bench record
# ("bench:...") or anything else (a budget figure, "none"), which is pending.
proc ilma::spec::pending {} {
    set t [Table]
    if {![dict exists $t parameters]} { return {} }
    set out {}
    foreach f [dict get $t parameters] {
        set path [ilma::root $f]
        if {![file exists $path]} { lappend out [list $f "the parameter file is missing"]; continue }
        foreach r [ilma::csv_read $path] {
            foreach k {name source} {
                if {![dict exists $r $k]} { error "$path: no column $k" }
            }
            if {![string match bench:* [dict get $r source]]} {
                lappend out [list [dict get $r name] "[file tail $f]: no bench record behind it ([dict get $r source])"]
            }
        }
    }
    return $out
}

# not through expr: expr refuses to return a NaN
proc ilma::spec::Show {v} { if {$v eq ""} { return "(empty)" }; return $v }

# ">= 65 dB (brief 70 dB)"
proc ilma::spec::Limit {id} {
    set r [row $id]
    dict with r {}
    set op [expr {$sense eq "min" ? ">=" : "<="}]
    if {$limit eq ""} { return "no figure (measured and printed)" }
    return "$op $limit $unit (brief $brief $unit)"
}

# Prints the not-met list and the stretch figures; returns the not-met count.
# tests: a dict of this run's test results (name -> PASS|FAIL) for the checklist's
# evidence; without it, the last test run's (build/test/results.txt).
proc ilma::spec::notmet_print {{dir ""} {tests ""}} {
    lassign [notmet_text $dir $tests] text n
    puts -nonewline $text
    return $n
}

# The whole not-met list as one dict: rows (binding rows not met, {id whys}), reach (the
# rows of those that stand as out of reach), pending (parameters without a bench),
# items (brief items not built, {id why}), standins ({bench symbol item}).
proc ilma::spec::notmet_all {{dir ""} {tests ""}} {
    set nm [notmet $dir]
    set reach {}
    foreach x $nm { if {[dict exists [row [lindex $x 0]] attempts]} { lappend reach [lindex $x 0] } }
    set items {}; set standins {}
    if {[ilma::brief::declared]} {
        if {$tests eq ""} { set tests [ilma::brief::last_tests] }
        set items [ilma::brief::unbuilt $tests]
        set standins [ilma::brief::standins]
    }
    dict create rows $nm reach $reach pending [pending] items $items standins $standins
}

# The text notmet_print prints, and the count of entries in the list.
proc ilma::spec::notmet_text {{dir ""} {tests ""}} {
    set all [notmet_all $dir $tests]
    dict with all {}
    set n [expr {[llength $rows] + [llength $pending] + [llength $items] + [llength $standins]}]
    set t "not-met list ($n: [llength $rows] binding rows, [llength $pending] parameters without a bench,\
        [llength $items] brief items not built, [llength $standins] stand-ins):\n"
    foreach x $rows {
        lassign $x id why
        append t "  $id  [dict get [row $id] quantity]  [Limit $id]  why: [Why $why]"
        if {$id in $reach} {
            append t "; out of reach after [llength [dict get [row $id] attempts]] recorded attempts\
                ([join [dict get [row $id] attempts] {, }]), best figure [best_attempt $id] [dict get [row $id] unit]"
        }
        append t \n
    }
    foreach x $pending {
        lassign $x id why
        append t "  parameter $id  why: $why\n"
    }
    foreach x $items {
        lassign $x id why
        append t "  item $id  [ilma::brief::what $id]  why: $why\n"
    }
    foreach x $standins {
        lassign $x bench sym id
        append t "  stand-in $bench: $sym in place of $id ([ilma::brief::what $id])\n"
    }
    append t "stretch (never gate):\n"
    foreach x [evaluate $dir] {
        set id [dict get $x row]
        set r [row $id]
        if {[dict get $r kind] ne "stretch"} continue
        set at [dict get $x corner]/[dict get $x view]
        if {[dict get $x status] eq "unmeasured"} {
            set fig "not measured"
        } else {
            set fig "[Show [dict get $x value]] [dict get $r unit] [dict get $x status]"
        }
        append t "  $id  [dict get $r quantity]  [Limit $id]  $at: $fig\n"
    }
    if {[release] ne "none"} { append t "release [release]: a binding miss fails CI\n" }
    return [list $t $n]
}

# Misses one by one with their figures, the unmeasured places in one clause.
proc ilma::spec::Why {why} {
    set miss {}; set none {}
    foreach w $why {
        if {[regexp {^not measured at (.*)$} $w -> at]} { lappend none $at } else { lappend miss $w }
    }
    if {[llength $none]} { lappend miss "not measured at [join $none {, }]" }
    return [join $miss "; "]
}

# What keeps a release from being cut: every entry of the not-met list but the rows that
# stand as out of reach (analysis and three recorded attempts), the only rows a release
# may carry.
proc ilma::spec::blocking {{dir ""} {tests ""}} {
    set all [notmet_all $dir $tests]
    set n [expr {[llength [dict get $all pending]] + [llength [dict get $all items]] + [llength [dict get $all standins]]}]
    foreach x [dict get $all rows] {
        if {[lindex $x 0] ni [dict get $all reach]} { incr n }
    }
    return $n
}

# 1 when CI must fail: a release is out and the not-met list holds anything but a row out
# of reach (a figure not yet measured counts). Before the first release the list is
# printed, never gating.
proc ilma::spec::gate {{dir ""} {tests ""}} {
    if {[release] eq "none"} { return 0 }
    expr {[blocking $dir $tests] > 0}
}

# ---------------------------------------------------------------- report

proc ilma::spec::report {{file ""} {dir ""}} {
    if {$file eq ""} { set file [ilma::root build report spec.md] }
    set res [evaluate $dir]
    set all [notmet_all $dir]
    set t "# ILMA specification check\n\n"
    append t "Table: `[dict get [Table] file]`, release: **[release]**. "
    append t "Not-met list: **[llength [dict get $all rows]]** binding rows, **[llength [dict get $all pending]]** parameters without a bench,\
        **[llength [dict get $all items]]** brief items not built, **[llength [dict get $all standins]]** stand-ins"
    append t [expr {[release] eq "none" ? " (printed, not gating before the first release).\n\n" : " (a binding miss fails CI).\n\n"}]
    append t "| corner | MOS | CAP | temp (C) | VDD (V) |\n|---|---|---|---|---|\n"
    foreach c [corners] {
        set k [corner $c]
        append t "| $c | [dict get $k mos] | [dict get $k cap] | [dict get $k temp] | [dict get $k vdd] |\n"
    }
    append t \n
    foreach id [rows] {
        set r [row $id]
        dict with r {}
        append t "## $id: $quantity ($kind[expr {$kind eq "stretch" ? ", never gates" : ""}])\n\n"
        append t "- sense: $sense; brief's figure: [expr {$brief eq "" ? "none" : "$brief $unit"}]\n"
        if {$limit ne "" && $limit != $brief} {
            append t "- limit in force: **$limit $unit**, stricter than the brief's figure $brief $unit ($reason)\n"
        } else {
            append t "- limit in force: [expr {$limit eq "" ? "none (measured and printed)" : "$limit $unit"}]\n"
        }
        if {[info exists decision]} {
            append t "- milestone [dict get [Table] milestone]: **$decision**. $analysis\n"
            unset decision analysis
        }
        if {[info exists attempts]} {
            append t "- out of reach after [llength $attempts] recorded attempts ([join $attempts {, }]); best figure [best_attempt $id] $unit\n"
            unset attempts
        }
        append t "\n| corner | view | measured | result | source |\n|---|---|---|---|---|\n"
        foreach x $res {
            if {[dict get $x row] ne $id} continue
            set st [dict get $x status]
            set v [expr {$st eq "unmeasured" ? "-" : "[Show [dict get $x value]] $unit"}]
            if {$st eq "unmeasured"} { set st "not measured" }
            if {![dict get $x required]} { append st " (extra)" }
            set src [string map {| /} [dict get $x source]]
            append t "| [dict get $x corner] | [dict get $x view] | $v | $st | $src |\n"
        }
        append t \n
    }
    set pend [dict get $all pending]
    if {[llength $pend]} {
        append t "## Parameters without a bench (in the not-met list)\n\n| parameter | why |\n|---|---|\n"
        foreach x $pend { append t "| [lindex $x 0] | [lindex $x 1] |\n" }
        append t \n
    }
    if {[llength [dict get $all items]] || [llength [dict get $all standins]]} {
        append t "## Brief items not built, and stand-ins (in the not-met list)\n\n| item | what | why |\n|---|---|---|\n"
        foreach x [dict get $all items] { append t "| [lindex $x 0] | [ilma::brief::what [lindex $x 0]] | [string map {| /} [lindex $x 1]] |\n" }
        foreach x [dict get $all standins] { append t "| [lindex $x 2] | stand-in | [lindex $x 0] uses [lindex $x 1] |\n" }
        append t \n
    }
    ilma::write $file $t
}
