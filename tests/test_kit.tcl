# The kit guard: ILMA runs only against the kit it is drawn in. Against any other (a
# made-up kit name, nokit, so that no test depends on which other kits a machine holds;
# an unset PDK; a PDK_ROOT that is empty or without the kit) a test must report NOKIT:
# neither a pass nor a crash, and a script stops with exit code 2 and one line.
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
ilma::test "kit: PDK_ROOT without the kit reports nokit" { nokit_seen [probe {PDK ihp-sg13g2 PDK_ROOT /nonexistent}] "is not a folder" }
ilma::test "kit: an empty PDK_ROOT reports nokit and says it is empty" {
    nokit_seen [probe {PDK ihp-sg13g2 PDK_ROOT {}}] "PDK_ROOT is empty"
}
ilma::test "kit: PDK_ROOT an empty folder reports nokit and says the folder is empty" {
    set d [ilma::root build run first_hour_empty_pdk_root]
    file delete -force $d
    file mkdir $d
    nokit_seen [probe [list PDK ihp-sg13g2 PDK_ROOT $d]] "PDK_ROOT=$d is an empty folder"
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
