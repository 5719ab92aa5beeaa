#!/usr/bin/env tclsh
# Runs the reference loop (loop::run) and writes what the behavioural view's runner
# writes, so the two can be read alike:
#   tclsh loop/loop_run.tcl -cycles N -amp A_dBFS -bin K -n NFFT (-seed S | -noiseless)
#                           -out DIR ?-ideal?
# DIR/bits.txt (one +1/-1 a cycle), DIR/states.txt ("x1 x2" a cycle, V, in phi1) and
# DIR/run.txt (cycles, seconds, view tcl: a run that says what made it, so the
# not-met list's record count tells it from a transistor record). The parameters are the behavioural view's
# (loop::beh_tcl_params: the capacitors of loop_sizes.csv, the OTA and comparator
# figures of beh_params.csv); -ideal keeps the capacitors and makes OTAs and comparator
# ideal. The input is the same coherent sine at the same sampling instants, the noise
# the same seeded samples.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] beh_model.tcl]

ilma::main loop_run.tcl {
    set usage "usage: tclsh loop/loop_run.tcl -cycles N -amp A_dBFS -bin K -n NFFT (-seed S | -noiseless) -out DIR ?-ideal?"
    set o [dict create ideal 0]
    set args $argv
    while {[llength $args]} {
        set args [lassign $args k]
        switch -- $k {
            -ideal { dict set o ideal 1 }
            -noiseless { dict set o noiseless 1 }
            -cycles - -amp - -bin - -n - -seed - -out {
                if {![llength $args]} { error "$k needs a value. $usage" }
                set args [lassign $args v]
                dict set o [string range $k 1 end] $v
            }
            default { error "unknown option \"$k\". $usage" }
        }
    }
    foreach k {cycles amp bin n out} {
        if {![dict exists $o $k]} { error "-$k is missing. $usage" }
    }
    if {[dict exists $o seed] == [dict exists $o noiseless]} { error "give one of -seed S and -noiseless. $usage" }
    foreach k {cycles n bin} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} { error "-$k \"$v\" is not a count of 1 or more" }
    }
    if {![string is double -strict [dict get $o amp]]} { error "-amp \"[dict get $o amp]\" is not a number (dBFS)" }
    set S [loop::sizes]; set B [loop::beh_params]
    set p [loop::beh_tcl_params $S $B]
    if {[dict get $o ideal]} {
        set p [loop::ideal [dict filter $p key vref cs1 ci1 cg cgl cs2 cd2 ci2]]
    }
    set n [dict get $o cycles]
    set nz ""
    if {[dict exists $o seed]} { set nz [loop::noise_samples [dict get $o seed] $n [loop::noise_params $S $B]] }
    set t0 [clock microseconds]
    set r [loop::run $p $n [loop::beh_stimulus $S [dict get $o amp] [dict get $o bin] [dict get $o n]] $nz]
    set sec [expr {([clock microseconds] - $t0) * 1e-6}]
    set d [file normalize [dict get $o out]]
    loop::write_bits [file join $d bits.txt] $r
    set t ""
    foreach a [dict get $r x1] b [dict get $r x2] { append t "[format %.9g $a] [format %.9g $b]\n" }
    ilma::write [file join $d states.txt] $t
    ilma::write [file join $d run.txt] "cycles $n\nseconds [format %.3f $sec]\nview tcl\n"
    puts "loop_run: $n cycles in [format %.2f $sec] s -> $d"
}
