# A tiny test harness: each tests/test_*.tcl is run in its own tclsh by tests/run.tcl and
# prints one line per case: "PASS name", "FAIL name: why" or "NOKIT name: why".
# A case passes only by running its body to the end. There is no skip: a body that
# returns, breaks or continues early fails, and a "nokit" error is NOKIT only while PDK
# names no kit of ours (the wrong-kit tests set PDK=nokit); with PDK=ihp-sg13g2 the kit
# must be there, and a nokit is a failure like any other.
# Each case also prints "#case {RESULT NAME}", a Tcl list the runner reads for the case's
# name (a name may hold ": ", which the human line cannot tell from its reason's).
proc ilma::test {name body} {
    set rc [catch {uplevel 1 $body} msg opts]
    if {$rc == 0} {
        puts "#case [list PASS $name]"
        puts "PASS $name"
    } elseif {$rc == 1 && [string match nokit* $msg] && [no_kit_named]} {
        puts "#case [list NOKIT $name]"
        puts "NOKIT $name: $msg"
    } else {
        if {$rc != 1} {
            set msg "the case ended early ([dict get {2 return 3 break 4 continue} $rc]), before its last check: a test never skips"
        }
        regsub -all {\n} $msg { | } m
        puts "#case [list FAIL $name]"
        puts "FAIL $name: [string range $m 0 600]"
    }
    flush stdout
}

# 1 when PDK names no kit of ours, the one case in which a test may report NOKIT.
proc ilma::no_kit_named {} {
    variable kitname
    expr {![info exists ::env(PDK)] || $::env(PDK) ne $kitname}
}

# assertions raise errors with a readable message
proc ilma::expect {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "expected $cond: $msg" }
}
# relative agreement as an assertion: the same gate as ilma::agree ... rel
proc ilma::near {a b rel {what ""}} {
    if {![agree $a $b $rel rel]} {
        error "$what: $a vs $b differ by more than [expr {$rel*100}] %"
    }
}

# The agreement gate between a figure and its independent check: |a - b| <= tol
# (absolute, in the figure's unit) or, with -rel, relative to the larger magnitude.
proc ilma::agree {a b tol {mode abs}} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    if {$a != $a || $b != $b} { return 0 }
    set d [expr {abs($a - $b)}]
    if {$mode eq "rel"} { set tol [expr {$tol * max(abs($a), abs($b))}] }
    return [expr {$d <= $tol}]
}

# The files of a checksum list (sha256sum's format, paths relative to root) that changed
# or went missing since it was taken: "path" or "path (gone)". make test takes the list
# of every tracked file before the short flow; tests/run.tcl holds it at the very end,
# after every test file has run, so nothing the flow or a test rewrote goes unseen.
proc ilma::tracked_changes {list root} {
    if {![file exists $list]} { error "no $list: run make test (it lists the tracked files' checksums before the short flow)" }
    set back [pwd]
    cd $root
    set rc [catch {exec sha256sum -c --quiet $list 2>@1} out]
    cd $back
    set changed {}
    foreach l [split $out \n] {
        if {[regexp {^(.*): FAILED( open or read)?$} $l -> f gone]} {
            lappend changed [expr {$gone ne "" ? "$f (gone)" : $f}]
        }
    }
    if {$rc && ![llength $changed]} { error "sha256sum -c $list: $out" }
    return $changed
}
