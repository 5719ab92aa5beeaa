# The kit guard: ILMA runs only against the kit it is drawn in. Against any other kit (a
# made-up kit name, nokit, so that no test depends on which other kits a machine holds;
# an unset PDK) a test reports NOKIT: neither a pass nor a crash, and a script stops with
# exit code 2 and one line. With PDK=ihp-sg13g2 the kit must be there: a PDK_ROOT that is
# empty or without the kit still stops a script with its one nokit line, but a test then
# FAILS (NOKIT is no skip under our own kit's name). The harness has no other way out:
# a case that returns, breaks or continues before its end fails.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

proc probe {env} {
    set saved {}
    foreach {k v} $env {
        lappend saved $k [expr {[info exists ::env($k)] ? $::env($k) : "-"}]
        if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    catch {exec tclsh [file join $::here run.tcl] [file join $::here cases kit_probe.tcl] 2>@1} out
    # key by key: unsetting the whole env array would cut it from the process environment
    foreach {k v} $saved {
        if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    return $out
}
# under PDK=ihp-sg13g2: the case fails, saying why in the user's terms
proc fail_seen {out why} {
    ilma::expect {[regexp {(?n)^FAIL kit probe} $out]} "no FAIL line: $out"
    ilma::expect {![regexp {(?n)^NOKIT } $out]} "a NOKIT under PDK=ihp-sg13g2: $out"
    ilma::expect {[regexp {(?n)^0 passed, 1 failed$} $out]} "not counted as a failure: $out"
    ilma::expect {[regexp "(?n)^FAIL kit probe.*$why" $out]} "FAIL line does not say '$why': $out"
}
proc nokit_seen {out {why {}}} {
    ilma::expect {[regexp {(?n)^NOKIT kit probe} $out]} "no NOKIT line: $out"
    ilma::expect {[regexp {(?n)^0 passed, 0 failed$} $out]} "counted as pass or fail: $out"
    # the reason in the user's terms, not just "wrong kit"
    if {$why ne ""} { ilma::expect {[regexp "(?n)^NOKIT kit probe.*$why" $out]} "NOKIT line does not say '$why': $out" }
}
ilma::test "kit: the probe passes against ihp-sg13g2" {
    ilma::kit
    set out [probe {PDK ihp-sg13g2}]
    ilma::expect {[regexp {(?n)^1 passed, 0 failed$} $out]} $out
}
ilma::test "kit: PDK=nokit (a kit ILMA does not know) reports nokit" { nokit_seen [probe {PDK nokit}] "PDK=nokit is not a kit" }
ilma::test "kit: PDK unset reports nokit" { nokit_seen [probe {PDK -}] "PDK is not set" }
ilma::test "kit: PDK=ihp-sg13g2 with PDK_ROOT without the kit fails, saying so" { fail_seen [probe {PDK ihp-sg13g2 PDK_ROOT /nonexistent}] "is not a folder" }
ilma::test "kit: PDK=ihp-sg13g2 with an empty PDK_ROOT fails, saying it is empty" {
    fail_seen [probe {PDK ihp-sg13g2 PDK_ROOT {}}] "PDK_ROOT is empty"
}
ilma::test "kit: PDK=ihp-sg13g2 with PDK_ROOT an empty folder fails, saying the folder is empty" {
    set d [ilma::root build run first_hour_empty_pdk_root]
    file delete -force $d
    file mkdir $d
    fail_seen [probe [list PDK ihp-sg13g2 PDK_ROOT $d]] "PDK_ROOT=$d is an empty folder"
}
# the harness: a case leaves only by its end or an error; a NOKIT line a test file prints
# under PDK=ihp-sg13g2 is counted a failure by the runner as well
ilma::test "harness: a case that returns, breaks or continues early fails; one that ends passes" {
    set f [ilma::root build run harness_case_[pid].tcl]
    file mkdir [file dirname $f]
    ilma::write $f "lappend auto_path [list [ilma::root tcl]]
package require ilma
ilma::test early_return { return }
ilma::test early_break { break }
ilma::test early_continue { continue }
ilma::test ends { set x 1 }
puts {NOKIT printed: nokit: forged}
"
    catch {exec tclsh [file join $::here run.tcl] $f 2>@1} out
    file delete $f
    foreach c {early_return early_break early_continue} {
        ilma::expect {[regexp "(?n)^FAIL $c: the case ended early" $out]} "$c: $out"
    }
    ilma::expect {[regexp {(?n)^PASS ends$} $out]} $out
    ilma::expect {[regexp {(?n)^FAIL printed: nokit: forged \(a NOKIT with PDK=ihp-sg13g2} $out]} "a forged NOKIT: $out"
    ilma::expect {[regexp {(?n)^1 passed, 4 failed$} $out]} $out
}
ilma::test "kit: an OTA bench under an unknown kit stops with nokit, exit 2, one line" {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set err [ilma::root build run first_hour_kit bench_nokit.err]
    file mkdir [file dirname $err]
    set rc [catch {exec tclsh [ilma::root ota ota_bench.tcl] ac tt sch 2> $err} out opts]
    set ::env(PDK) $saved
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set said [string trimright [ilma::slurp $err] \n]
    ilma::expect {$code == 2} "exit code $code: $said"
    ilma::expect {[regexp {^nokit: PDK=nokit is not a kit[^\n]*$} $said]} "bench said: [string range $said 0 300]"
}

# Every script of ILMA, not a chosen few: each file of the product's folders (and the
# tests' own scripts) whose top level enters through ilma::main, or Magic's lay::run,
# run under PDK=nokit without arguments (tclsh, or Magic with the kit's rc file for the
# layout and extraction scripts): exit 2, one line on stderr that starts nokit, and no
# committed file written (dsm_size.tcl and spec/check.tcl once ran on under any kit).
proc entry_scripts {} {
    set out {}
    set files [glob -nocomplain -directory [ilma::root tests] faults.tcl signoff_cases.tcl lvsdb_cut.tcl]
    foreach d {ota loop dsm devices spec tcl} {
        lappend files {*}[glob -nocomplain -directory [ilma::root $d] -type f *.tcl]
    }
    foreach f [lsort $files] {
        set t [ilma::slurp $f]
        if {[regexp -line {^lay::run\s} $t] || [regexp -line {^quit -noprompt} $t]} {
            lappend out [list magic $f]
        } elseif {[regexp -line {^\s*ilma::main\s+[a-z_]+\.tcl\s} $t]} {
            lappend out [list tclsh $f]
        }
    }
    return $out
}
proc tracked_sums {} {
    set here [pwd]
    cd [ilma::root]
    set rc [catch {exec git ls-files -z} out]
    cd $here
    if {$rc} { error "git ls-files: $out" }
    set sums {}
    foreach f [lsort [split [string trimright $out \0] \0]] {
        if {[file isfile [ilma::root $f]]} { lappend sums $f [ilma::Sha [ilma::slurp [ilma::root $f]]] }
    }
    return $sums
}
ilma::test "kit: every script under an unknown kit stops with nokit, exit 2, one line, writing nothing committed" {
    ilma::kit
    set scripts [entry_scripts]
    set names [lmap s $scripts {file tail [lindex $s 1]}]
    foreach must {dsm_size.tcl check.tcl ota_bench.tcl beh_run.tcl signoff.tcl ota_pex.tcl ota_layout.tcl char.tcl faults.tcl} {
        ilma::expect {$must in $names} "$must is not among the scripts found: $names"
    }
    set before [tracked_sums]
    set run [ilma::rundir kit_scripts]
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set bad {}
    foreach s $scripts {
        lassign $s how f
        set err [file join $run [file tail $f].err]
        if {$how eq "magic"} {
            set cmd [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) $saved libs.tech magic $saved.magicrc] $f < /dev/null > [file join $run [file tail $f].out] 2> $err]
        } else {
            set cmd [list tclsh $f > [file join $run [file tail $f].out] 2> $err]
        }
        set here [pwd]
        cd $run
        set rc [catch {exec {*}$cmd} out opts]
        cd $here
        set code [expr {$rc ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "?") : 0}]
        set said [string trim [ilma::slurp $err]]
        if {$code != 2 || ![regexp {^nokit: PDK=nokit is not a kit[^\n]*$} $said]} {
            lappend bad "[string range $f [string length [ilma::root]]+1 end] ($how): exit $code, said '[string range $said 0 200]'"
        }
    }
    set ::env(PDK) $saved
    ilma::expect {![llength $bad]} "[llength $bad] of [llength $scripts] scripts: [join $bad {; }]"
    set after [tracked_sums]
    set changed {}
    foreach {f h} $before { if {[dict get $after $f] ne $h} { lappend changed $f } }
    ilma::expect {![llength $changed]} "committed files written under PDK=nokit: $changed"
}
