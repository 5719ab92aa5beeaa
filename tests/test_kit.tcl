# The kit guard: ILMA runs only against the kit it is drawn in. Against any other (the
# machine's own PDK=sky130A, an unset PDK, a PDK_ROOT without the kit) a test must report
# NOKIT: neither a pass nor a crash.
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
proc nokit_seen {out} {
    ilma::expect {[regexp {(?n)^NOKIT kit probe} $out]} "no NOKIT line: $out"
    ilma::expect {[regexp {(?n)^0 passed, 0 failed$} $out]} "counted as pass or fail: $out"
}
ilma::test "kit: the probe passes against ihp-sg13g2" {
    ilma::kit
    set out [probe {PDK ihp-sg13g2}]
    ilma::expect {[regexp {(?n)^1 passed, 0 failed$} $out]} $out
}
ilma::test "kit: PDK=sky130A (the machine's default) reports nokit" { nokit_seen [probe {PDK sky130A}] }
ilma::test "kit: PDK unset reports nokit" { nokit_seen [probe {PDK -}] }
ilma::test "kit: PDK_ROOT without the kit reports nokit" { nokit_seen [probe {PDK ihp-sg13g2 PDK_ROOT /nonexistent}] }
ilma::test "kit: an OTA bench under an unknown kit stops with nokit" {
    set saved $::env(PDK)
    set ::env(PDK) sky130A
    set rc [catch {exec tclsh [ilma::root ota ota_bench.tcl] ac tt sch 2>@1} out]
    set ::env(PDK) $saved
    ilma::expect {$rc != 0 && [string match "*nokit*" $out]} "bench said: [string range $out 0 300]"
}
