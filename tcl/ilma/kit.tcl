# Kit set-up shared by every ILMA script.
# The machine exports PDK=sky130A; we never fall back to it silently. A script run
# against any kit other than the one ILMA is drawn in raises an error that starts with
# "nokit", which the test runner reports as neither pass nor crash.
namespace eval ilma {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kitname ihp-sg13g2
}

proc ilma::root {args} {
    variable root
    return [file join $root {*}$args]
}

# "" when PDK names our kit and the kit's files are where PDK_ROOT says; otherwise the
# reason, in the user's terms: an unset or empty PDK_ROOT, a folder that is empty or
# missing, a kit name that is not ours, a kit without its ngspice files.
proc ilma::kit_problem {} {
    variable kitname
    set need {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOShv.lib
              libs.tech/ngspice/osdi/psp103.osdi}
    if {![info exists ::env(PDK_ROOT)]} { return "PDK_ROOT is not set (make sets /opt/pdk)" }
    set root $::env(PDK_ROOT)
    if {[string trim $root] eq ""} { return "PDK_ROOT is empty: set it to the folder that holds $kitname (make sets /opt/pdk)" }
    if {![file isdirectory $root]} { return "PDK_ROOT=$root is not a folder" }
    set inside [lsort [glob -nocomplain -tails -directory $root *]]
    if {![llength $inside]} { return "PDK_ROOT=$root is an empty folder: no kit is installed there" }
    if {![info exists ::env(PDK)] || $::env(PDK) eq ""} { return "PDK is not set (make exports PDK=$kitname)" }
    if {$::env(PDK) ne $kitname} {
        return "PDK=$::env(PDK) is not a kit ILMA is drawn in; ILMA knows $kitname (make exports PDK=$kitname)"
    }
    set k [file join $root $kitname]
    if {![file isdirectory $k]} { return "PDK_ROOT=$root holds no $kitname (it holds: [join $inside {, }])" }
    foreach f $need {
        if {![file exists [file join $k $f]]} { return "$k has no $f: the kit is incomplete" }
    }
    return ""
}

proc ilma::kit_known {} { expr {[kit_problem] eq ""} }

# Returns the kit folder or raises "nokit: ..." with the reason.
proc ilma::kit {args} {
    set why [kit_problem]
    if {$why ne ""} { error "nokit: $why" }
    return [file join $::env(PDK_ROOT) $::env(PDK) {*}$args]
}

# A script's top level: a mistake or a failure becomes one message on stderr, never a
# Tcl stack trace. Exit 2 for nokit (the test runner's NOKIT), 1 for anything else.
# The kit is held first, whatever the script goes on to read: every script of ILMA is
# about this kit's circuit (a sizing from its tables, a not-met list of its figures), so
# none runs under another kit's name, even one that would reach the kit only later or
# never (tests/test_kit.tcl runs each script under PDK=nokit).
#   ilma::main char.tcl { ... }
proc ilma::main {name body} {
    if {[catch {ilma::kit; uplevel #0 $body} msg]} {
        # nokit is about the machine, not the script: it leads the line for the runner
        if {[string match nokit* $msg]} { puts stderr $msg; exit 2 }
        puts stderr "$name: $msg"
        exit 1
    }
}

# The MOS sections of the kit's cornerMOShv.lib that a corner may name (the _mismatch
# and _stat variants are for Monte Carlo, not corners).
proc ilma::mos_corners {} {
    set r {}
    foreach {- s} [regexp -all -inline -line {^\.(?:LIB|lib)\s+(\S+)} [slurp [file join [models] cornerMOShv.lib]]] {
        if {![regexp {_(mismatch|stat)$} $s]} { lappend r $s }
    }
    return $r
}

proc ilma::models {} { return [kit libs.tech ngspice models] }

# Model library lines for one corner dict (keys mos cap; mismatch 1 adds the
# mismatch twins so that every instance draws its own deviation).
proc ilma::lib_lines {corner {mismatch 0}} {
    set m [models]
    set mos [dict get $corner mos]
    set cap [dict get $corner cap]
    if {$mismatch} { append mos _mismatch; append cap _mismatch }
    return ".lib $m/cornerMOShv.lib $mos\n.lib $m/cornerCAP.lib $cap\n"
}

# Drawn minimum gate length of the 3.3 V devices, um (layout rules Gat.a3 / Gat.a4).
proc ilma::lmin {model} {
    return [dict get {sg13_hv_nmos 0.45 sg13_hv_pmos 0.40} $model]
}

# Pelgrom coefficients of the kit's mismatch sections (sg13g2_moshv_mismatch.lib):
# sigma(Vth) = delvto / sqrt(W L) in V with W, L in um, and sigma(beta)/beta = factuo /
# sqrt(W L). Read from the kit so that a hand estimate follows the models it checks.
proc ilma::mismatch {model} {
    set f [file join [models] sg13g2_moshv_mismatch.lib]
    set t [slurp $f]
    set dev [string map {sg13_hv_ sg13g2_hv_} $model]
    set r [dict create]
    foreach k {delvto factuo} {
        if {![regexp -line "^\\.param\\s+${dev}_${k}_mm\\s*=\\s*(\\S+)" $t -> v]} {
            error "no ${dev}_${k}_mm in $f"
        }
        dict set r $k $v
    }
    return $r
}
