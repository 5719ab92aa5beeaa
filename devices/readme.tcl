#!/usr/bin/env tclsh
# Writes devices/README.md, the device tables' release page, from devices/readme.in and
# the tables themselves, so that its figures cannot drift from the CSVs.
#   tclsh devices/readme.tcl ?OUT?   (default devices/README.md, the committed copy)
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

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

ilma::main readme.tcl {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [ilma::root devices README.md]}]
    set t [ilma::slurp [ilma::root devices readme.in]]
    set t [string map [list @@KEYFIG@@ [readme::keyfig] @@REACH@@ [readme::reach] @@WIGMID@@ [readme::wigmid]] $t]
    if {[regexp {@@[A-Z]+@@} $t m]} { error "readme.in: $m has no filler" }
    ilma::write $out $t
    puts "wrote $out"
}
