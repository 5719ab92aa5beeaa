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

# 1 when PDK names our kit and the kit's files are where PDK_ROOT says.
proc ilma::kit_known {} {
    variable kitname
    if {![info exists ::env(PDK)] || $::env(PDK) ne $kitname} { return 0 }
    if {![info exists ::env(PDK_ROOT)]} { return 0 }
    set k [file join $::env(PDK_ROOT) $::env(PDK)]
    foreach f {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOShv.lib
               libs.tech/ngspice/osdi/psp103.osdi} {
        if {![file exists [file join $k $f]]} { return 0 }
    }
    return 1
}

# Returns the kit folder or raises "nokit: ...".
proc ilma::kit {args} {
    if {![kit_known]} {
        set p [expr {[info exists ::env(PDK)] ? $::env(PDK) : "(unset)"}]
        set r [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(unset)"}]
        error "nokit: PDK=$p under PDK_ROOT=$r is not a kit ILMA knows (make exports PDK=ihp-sg13g2)"
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) {*}$args]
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
