#!/usr/bin/env tclsh
# The switches' on-resistance over each one's signal range, simulated (dsm/dsm_tb_ron.sch,
# a .dc sweep of the node voltage) and from the tables (dsm/dsm_size.tcl's estimate), at
# each corner given, and the settling each capacitor gets from it:
#   tclsh dsm/dsm_ron.tcl OUT CORNER...   (corners of spec/spec.tcl)
# OUT (a CSV) holds one row a switch role and corner: the worst resistance over the
# role's range simulated and from the tables, their ratio, the role's limit
# (dsm_switches.csv r_limit: its share of the capacitor's settling time) and the verdict
# of the simulated worst against it.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] dsm_size.tcl]
source [file join [file dirname [file normalize [info script]]] dsm_sch.tcl]

namespace eval dsmron {
    variable vdelta 1e-3
    variable vstep 0.025
}

# {v R} of one cell from a corner's sweep (columns: vx then one current a cell)
proc dsmron::sweep {corner {tag dsm_ron}} {
    variable vdelta; variable vstep
    set c [ilma::spec::corner $corner]
    set dir [ilma::rundir ${tag}_$corner]
    ilma::spiceinit $dir
    set net [ilma::xschem [ilma::root dsm dsm_tb_ron.sch] $dir bench]
    set body [ilma::slurp $net]
    regsub -all {\n\.end\s*$} $body "\n" body
    set cells [lsort -unique [lmap {- x} [regexp -all -inline -line {^Vd_(\S+) } $body] {set x}]]
    set vdd [dict get $c vdd]
    set deck "* ILMA switches' on-resistance at $corner
[ilma::lib_lines $c].temp [dict get $c temp]
.param vdd=$vdd vdelta=$vdelta
$body
.dc Vx 0 [expr {$vdd - $vdelta}] $vstep
.control
set wr_singlescale
run
wrdata ron.txt [join [lmap x $cells {string cat "i(vd_$x)"}] { }]
.endc
.end
"
    ilma::write [file join $dir ron.cir] $deck
    ilma::spice $dir ron.cir
    set out [dict create]
    foreach row [split [string trim [ilma::slurp [file join $dir ron.txt]]] \n] {
        set f [regexp -all -inline {\S+} $row]
        set v [lindex $f 0]
        foreach x $cells i [lrange $f 1 end] {
            dict lappend out $x [list $v [expr {abs($i) > 0 ? $vdelta / abs($i) : inf}]]
        }
    }
    return $out
}

# the worst resistance of a {v R} curve over lo..hi (the points inside, and the two
# interpolated at the ends)
proc dsmron::worst {curve lo hi} {
    # the sweep stops vdelta short of vdd: a node at vdd reads its last point
    set top [lindex $curve end 0]
    set lo [expr {min($lo, $top)}]; set hi [expr {min($hi, $top)}]
    set w 0.0
    foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
        lassign $a v0 r0; lassign $b v1 r1
        foreach v [list $lo $hi] {
            if {$v >= $v0 && $v <= $v1} { set w [expr {max($w, $r0 + ($r1 - $r0) * ($v - $v0) / ($v1 - $v0))}] }
        }
        if {$v0 >= $lo && $v0 <= $hi} { set w [expr {max($w, $r0)}] }
    }
    return $w
}

# tag: the run folders' prefix (the flow's dsm_ron_CORNER; a test's its own)
# The gate over every role and corner: {pass|fail {role@corner ...}}, the second the
# rows whose simulated worst resistance exceeds their limit.
proc dsmron::verdict {rows} {
    set bad {}
    foreach r $rows {
        if {!([dict get $r r_sim] <= [dict get $r r_limit])} { lappend bad [dict get $r role]@[dict get $r corner] }
    }
    list [expr {[llength $bad] ? "fail" : "pass"}] $bad
}

# One row of the table (ron.csv, the datasheet's switches): role r (dsmx::switches) at
# corner, its cell's simulated {v R} curve sim and the tables' curve tab over its range:
# the simulated worst over the range, the tables' greatest, their ratio and the verdict.
# Held on unequal curves in both orders by tests/test_extremes.tcl.
proc dsmron::row {role r corner cell sim tab} {
    set lo [dict get $r vlo]; set hi [dict get $r vhi]
    set rs [worst $sim $lo $hi]
    set tab [dsmsize::rmax $tab]
    set lim [dict get $r r_limit]
    dict create role $role corner $corner cell $cell vlo $lo vhi $hi \
        r_sim [format %.5g $rs] r_table [format %.5g $tab] ratio [format %.3f [expr {$tab / $rs}]] \
        r_limit $lim verdict [lindex [verdict [list [dict create role $role corner $corner r_sim $rs r_limit $lim]]] 0]
}

proc dsmron::run {out corners {tag dsm_ron}} {
    set sw [dsmx::switches]
    set rows {}
    set S [loop::sizes]
    foreach corner $corners {
        set c [ilma::spec::corner $corner]
        set sim [sweep $corner $tag]
        dict for {role r} $sw {
            set cell [dsmx::cellname $r]
            if {![dict exists $sim $cell]} { error "the bench has no cell $cell for switch $role" }
            set lo [dict get $r vlo]; set hi [dict get $r vhi]
            lappend rows [row $role $r $corner $cell [dict get $sim $cell] \
                [dsmsize::ron_curve $r $lo $hi [dict get $c vdd] [dict get $c mos] [dict get $c temp] [expr {$lo == $hi ? 1 : 23}]]]
        }
    }
    ilma::csv_write $out {role corner cell vlo vhi r_sim r_table ratio r_limit verdict} $rows
    return $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_ron.tcl {
        if {[llength $argv] < 2} { error "usage: tclsh dsm/dsm_ron.tcl OUT.csv CORNER... (got: $argv)" }
        ilma::kit
        ilma::spec::load
        set corners [lrange $argv 1 end]
        foreach c $corners { ilma::spec::corner $c }
        file mkdir [file dirname [file normalize [lindex $argv 0]]]
        set rows [dsmron::run [file normalize [lindex $argv 0]] $corners]
        foreach r $rows {
            puts [format "%-4s %-8s R sim %8.0f  table %8.0f (x%.2f)  limit %8.0f  %s" [dict get $r role] [dict get $r corner] \
                [dict get $r r_sim] [dict get $r r_table] [dict get $r ratio] [dict get $r r_limit] [dict get $r verdict]]
        }
    }
}
