#!/usr/bin/env tclsh
# Writes devices/README.md, the device tables' release page, from devices/readme.in, the
# tables themselves and what the tables' checks (devices/check.tcl) measure on every
# table, so that no figure on it can drift from the CSVs or the checks. It runs the
# checks (about 12 s of one core) and refuses to write a page over a table that fails.
#   tclsh devices/readme.tcl ?OUT?   (default devices/README.md, the committed copy)
# Sourced (tests/test_devices.tcl), it defines readme::page and writes nothing.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval readme {
    # the corners a circuit must survive, beside the typical one
    variable corners {{mos_tt 27} {mos_ss 85} {mos_ff -40}}
}

# One figure of the key-figure table: the lookup at a density, or "-" out of reach.
proc readme::at {dev L d c t} {
    if {[catch {ilma::table::at_density $dev $L $d -corner $c -temp $t} p]} {
        if {[string match "*outside the reachable*" $p]} { return "" }
        error $p
    }
    return $p
}

proc readme::keyfig {} {
    variable corners
    set t ""
    foreach dev [ilma::table::devices] {
        append t "**$dev**\n\n"
        append t "| L (um) | corner | Vth (V) | 1 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) | 10 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) |\n"
        append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach L [ilma::table::lengths $dev] {
            foreach ct $corners {
                lassign $ct c tc
                set p1 [at $dev $L 1 $c $tc]
                set vth -
                if {$p1 ne ""} { set vth [format %.3f [dict get $p1 Vth]] }
                set row [format "| %.2f | %s %s C | %s |" [expr {$L * 1e6}] $c $tc $vth]
                foreach d {1 10} {
                    set p [at $dev $L $d $c $tc]
                    if {$p eq ""} { append row " - | - | - | - |"; continue }
                    set lin [expr {[string match sat-* [dict get $p region]] ? "" : " lin"}]
                    append row [format " %.3f | %.1f | %.0f%s | %.3g |" [dict get $p Vgs] \
                        [dict get $p gmid] [dict get $p gm_gds] $lin [expr {[dict get $p fT] / 1e9}]]
                }
                append t "$row\n"
            }
        }
        append t "\n"
    }
    return [string trimright $t]
}

# Per length and corner, the first density marked unreach and how many are.
proc readme::reach {} {
    set t "| device | L (um) |"
    set all {}
    foreach c [ilma::table::corners] { foreach tc [ilma::table::temps] { lappend all [list $c $tc] } }
    set show {{mos_tt 27} {mos_ss 85} {mos_ss -40} {mos_ff -40} {mos_ff 85}}
    foreach ct $show { append t " [lindex $ct 0] [lindex $ct 1] C |" }
    append t "\n|---|---|[string repeat ---| [llength $show]]\n"
    foreach dev [ilma::table::devices] {
        foreach L [ilma::table::lengths $dev] {
            append t [format "| %s | %.2f |" $dev [expr {$L * 1e6}]]
            foreach ct $show {
                set rows [ilma::table::rows [ilma::table::path $dev {*}$ct]]
                set un [lmap r $rows {
                    if {abs([dict get $r L] - $L) > 1e-3 * $L || [dict get $r region] ne "unreach"} continue
                    expr {[dict get $r Id] / [dict get $r W]}
                }]
                append t [expr {[llength $un] ? [format " from %.3g uA/um (%d) |" [lindex $un 0] [llength $un]] : " none |"}]
            }
            append t "\n"
        }
    }
    append t "\nThe skewed corners and the other temperatures are marked in their own files."
    return $t
}

# gm/ID at the lowest density of the nmos at 2 x Lmin, tt, over temperature
proc readme::wigmid {} {
    set L [lindex [ilma::table::lengths sg13_hv_nmos] 1]
    set out {}
    foreach t [ilma::table::temps] {
        set r [lindex [ilma::table::rows [ilma::table::path sg13_hv_nmos mos_tt $t]] 41]
        lappend out [format "%.1f /V at %s C" [expr {[dict get $r gm] / [dict get $r Id]}] $t]
    }
    return [join $out {, }]
}

# gm/ID at 15 nA/um, tt 27 C, of each device at one length index
proc readme::gmid15 {dev li} {
    set r [lindex [ilma::table::rows [ilma::table::path $dev mos_tt 27]] [expr {$li * 41}]]
    expr {[dict get $r gm] / [dict get $r Id]}
}
proc readme::longgmid {} {
    set out {}
    foreach dev [ilma::table::devices] {
        set L [lindex [ilma::table::lengths $dev] end]
        lappend out [format "%s %s um: gm/ID %.1f /V" [string range $dev end-3 end] [um $L] [gmid15 $dev 3]]
    }
    return "at tt 27 C, [join $out {; }]"
}
proc readme::plateau {} {
    join [lmap dev [ilma::table::devices] {
        format "%.0f /V (%s)" [gmid15 $dev 0] [string range $dev end-3 end]
    }] " and "
}

# The checks over every table: a list LABEL RESULT ... for ilma::devcheck::span.
proc readme::checked {} {
    set out {}
    foreach dev [ilma::table::devices] {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] {
                lappend out "$dev $c $t C" [ilma::devcheck::table [ilma::table::path $dev $c $t] $dev $c $t]
            }
        }
    }
    return $out
}

proc readme::um {x} { string trimright [string trimright [format %.2f [expr {$x * 1e6}]] 0] . }
proc readme::dens {k} { format %.3g [ilma::devcheck::dens $k] }
# a relative difference in percent, two figures
proc readme::pct {e} {
    if {$e < 1e-6} { return "less than 0.0001 %" }
    return "[format %.2g [expr {$e * 100}]] %"
}
# where a figure was measured: "nmos 0.45 um at 150 uA/um, mos_ss -40 C"
proc readme::where {w} {
    lassign $w label at r
    lassign $label dev c t
    format "%s %s um at %s uA/um, %s %s C" [string range $dev end-3 end] [um [dict get $r L]] \
        [dens [lindex $at 1]] $c $t
}
proc readme::ands {l} {
    if {[llength $l] < 2} { return [join $l] }
    return "[join [lrange $l 0 end-1] {, }] and [lindex $l end]"
}

# The fillers of the "Checks" section, from the checks' own points, tolerances and what
# they measured over every table.
proc readme::checks {} { checks_of [checked] }
# The same from the checks' results (a list LABEL RESULT ..., as readme::checked gives
# them): held on planted results in both orders by tests/test_extremes.tcl.
proc readme::checks_of {results} {
    set sp [ilma::devcheck::span $results]
    set tol $ilma::devcheck::tol
    set f [dict create]
    # the finite-difference points by length
    set by [dict create]
    foreach p $ilma::devcheck::fdpts { dict lappend by [lindex $p 0] [lindex $p 1] }
    set parts {}
    dict for {li ks} $by {
        set m [lindex $ilma::devcheck::lmult $li]
        lappend parts "[expr {$m == 1 ? "L min" : "$m x L min"}] at [ands [lmap k $ks {dens $k}]] uA/um"
    }
    dict set f FDPTS [string toupper [join $parts {; }] 0 0]
    dict set f FDN [dict get $sp fd_n]
    dict set f FDAGREE [join [lmap q {Id gm gds gmb} {
        set e [dict get $sp $q]
        format "%s %s" $q [pct [lindex $e 0]]
    }] {, }]
    dict set f FDTOL [join [lmap q {Id gm gds gmb} { format "%g %%" [expr {[dict get $tol $q] * 100}] }] {, }]
    dict set f ACGRID "[ands [lmap k $ilma::devcheck::acgrid {dens $k}]] uA/um"
    dict set f ACN [dict get $sp ac_n]
    dict set f CGGAGREE [pct [lindex [dict get $sp Cgg] 0]]
    dict set f CGGTOL [format "%g %%" [expr {[dict get $tol Cgg] * 100}]]
    lassign [dict get $sp qmax] qhi whi
    lassign [dict get $sp qmin] qlo wlo
    dict set f FTRANGE [format "%.1f..%.1f %% under the crossover over these %d points (least under at %s; most at %s)" \
        [expr {(1 - $qhi) * 100}] [expr {(1 - $qlo) * 100}] [dict get $sp ac_n] [where $whi] [where $wlo]]
    dict set f FTWIN [join $ilma::devcheck::ftwin ..]
    lassign [dict get $sp fTd] e w
    dict set f FTDAGREE "[pct $e] at worst, at [where $w]"
    dict set f FTDTOL [format "%g %%" [expr {[dict get $tol fTd] * 100}]]
    return $f
}

# gm/gds against Vds at a few points: the tables' own bench (devices/char.tcl) run again
# at mos_tt, 27 C with the other Vds (two ngspice runs a device, about 1 s of one core),
# beside the committed table's 1.1 V. Points: {device L_um}, all at 0.95 uA/um (k = 18).
namespace eval readme {
    variable vdspoints {{sg13_hv_nmos 0.45} {sg13_hv_nmos 1.8} {sg13_hv_nmos 4.5} {sg13_hv_pmos 0.8} {sg13_hv_pmos 1.6}}
    variable vdsk 18
    variable vdsvals {0.8 1.65}
}
# The bench's row of each point at each of vdsvals: a list of dicts dev lum Vds and the
# row's W L Vgs Id gm gds, in vdspoints order, each point's Vds in vdsvals order. Kept
# once run, so that the page and its test (tests/test_devices.tcl) share the runs.
proc readme::vdsrows {} {
    variable vdspoints; variable vdsk; variable vdsvals; variable vdsmemo
    if {[info exists vdsmemo]} { return $vdsmemo }
    source [ilma::root devices char.tcl]
    set keep $ilma::char::vds
    set g [dict create]
    foreach dev [lsort -unique [lmap p $vdspoints {lindex $p 0}]] {
        foreach v $vdsvals {
            set ilma::char::vds $v
            set rc [catch {ilma::char::device $dev mos_tt 27 _vds$v} r]
            set ilma::char::vds $keep
            if {$rc} { error $r }
            dict set g $dev $v [lindex $r 0]
        }
    }
    set out {}
    foreach p $vdspoints {
        lassign $p dev lum
        set i [length_index $dev $lum]
        foreach v $vdsvals {
            # the rows of each length in density order: row k of length i is i*41 + k
            set row [lindex [dict get $g $dev $v] [expr {$i * $ilma::char::npts + $vdsk}]]
            if {abs([dict get $row L] - $lum * 1e-6) > 1e-12} { error "char.tcl's rows are not in length order" }
            lappend out [dict merge [dict filter $row key W L Vgs Id gm gds] [dict create dev $dev lum $lum Vds $v]]
        }
    }
    set vdsmemo $out
}
# where a length given in um stands among the table's lengths (to the nanometre)
proc readme::length_index {dev lum} {
    set i [lsearch -exact [lmap L [ilma::table::lengths $dev] {expr {round($L * 1e9)}}] [expr {round($lum * 1e3)}]]
    if {$i < 0} { error "readme: $dev has no length $lum um" }
    return $i
}
proc readme::gain_fmt {x} {
    if {![string is double -strict $x]} { return $x }
    expr {$x >= 100 ? [format %.0f $x] : [format %.1f $x]}
}
proc readme::vdsgain {} {
    variable vdspoints; variable vdsk; variable vdsvals
    set rows [vdsrows]
    set d [ilma::char::density $vdsk]
    set t "| point | gm/gds at [lindex $vdsvals 0] V | at $ilma::char::vds V (table) | at [lindex $vdsvals 1] V |\n|---|---|---|---|\n"
    foreach p $vdspoints {
        lassign $p dev lum
        set at {}
        foreach r $rows {
            if {[dict get $r dev] eq $dev && [dict get $r lum] == $lum} {
                dict set at [dict get $r Vds] [expr {[dict get $r gds] > 0 ? [dict get $r gm] / [dict get $r gds] : "-"}]
            }
        }
        set L [lindex [ilma::table::lengths $dev] [length_index $dev $lum]]
        set q [ilma::table::at_density $dev $L $d]
        set cols [list [gain_fmt [dict get $at [lindex $vdsvals 0]]] [gain_fmt [dict get $q gm_gds]] [gain_fmt [dict get $at [lindex $vdsvals 1]]]]
        append t [format "| %s %s um, %.2f uA/um (gm/ID %.1f) | %s |\n" [regsub {^sg13_hv_} $dev {}] $lum $d [dict get $q gmid] [join $cols { | }]]
    }
    return [string trimright $t]
}

proc readme::page {} {
    set t [ilma::slurp [ilma::root devices readme.in]]
    set map [list @@KEYFIG@@ [keyfig] @@REACH@@ [reach] @@WIGMID@@ [wigmid] \
        @@LONGGMID@@ [longgmid] @@PLATEAU@@ [plateau] @@VDSGAIN@@ [vdsgain]]
    dict for {k v} [checks] { lappend map @@$k@@ $v }
    set t [string map $map $t]
    if {[regexp {@@[A-Z]+@@} $t m]} { error "readme.in: $m has no filler" }
    return $t
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main readme.tcl {
        set out [expr {[llength $argv] ? [lindex $argv 0] : [ilma::root devices README.md]}]
        ilma::write $out [readme::page]
        puts "wrote $out"
    }
}
