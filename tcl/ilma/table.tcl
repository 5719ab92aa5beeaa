# gm/ID lookup in the device tables that devices/char.tcl writes (devices/<dev>.csv).
#
#   ilma::table::load    dev ?file?   read a table (cached); the default is devices/dev.csv
#   ilma::table::lengths dev          the table's lengths, ascending (m)
#   ilma::table::range   dev L        {min max} gm/ID (1/V) a lookup at L accepts
#   ilma::table::lookup  dev L gmid   dict of the device at that gm/ID and length
#
# lookup keys (SI; per-width values per metre of W, so 1 A/m = 1 uA/um, 1e-9 F/m = 1 fF/um):
#   L gmid density(Id/W) gm_W Vgs Vth Vds gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W
#   Cjd_W Cjs_W gmb_gm region Lsrc
# fT is gm/(2 pi Cgg) with the full gate capacitance (intrinsic plus overlaps).
#
# Only saturated table points (region sat-*) serve a lookup: a linear-region point at the
# table's Vds is not a bias an amplifier uses, and an unreachable point has no values.
# gm/ID falls monotonically with density, so it is the interpolation axis; between two
# neighbouring points the density moves geometrically (the table is log-spaced), so
# positive quantities are interpolated in log and voltages and ratios near one linearly.
# A length between two table lengths is interpolated in log(L) at the same gm/ID; one
# outside the table is refused.

namespace eval ilma::table {
    # dev -> dict: lengths (list), pts (dict L -> list of point dicts, density ascending)
    variable tabs [dict create]
    # quantities interpolated in log; the rest of `keys` linearly
    variable logq {density gm_W gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W Cjd_W Cjs_W}
    variable keys {density gm_W Vgs Vth Vds gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W
        Cjd_W Cjs_W gmb_gm}
    variable columns {W L Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb region}
}

proc ilma::table::load {dev {file {}}} {
    variable tabs; variable columns
    if {$file eq "" && [dict exists $tabs $dev]} { return $dev }
    if {$file eq ""} { set file [ilma::root devices $dev.csv] }
    set fh [open $file]; set hdr [string trim [gets $fh]]; close $fh
    if {$hdr ne [join $columns ,]} { error "ilma::table: $file: columns are not $columns" }
    set pts [dict create]
    foreach r [ilma::csv_read $file] {
        set l [expr {double([dict get $r L])}]
        dict lappend pts $l [point $r]
    }
    dict for {l ps} $pts {
        set ps [lsort -real -index 1 [lmap p $ps {list $p [dict get $p density]}]]
        set ps [lmap p $ps {lindex $p 0}]
        # a table whose gm/ID does not fall with density would make the lookup ambiguous
        set prev {}
        foreach p $ps {
            if {[dict get $p region] eq "unreach"} continue
            if {$prev ne "" && [dict get $p gmid] >= $prev} {
                error "ilma::table: $file: gm/ID does not fall with density at L=$l"
            }
            set prev [dict get $p gmid]
        }
        dict set pts $l $ps
    }
    dict set tabs $dev [dict create lengths [lsort -real [dict keys $pts]] pts $pts file $file]
    return $dev
}

# One table row as the per-width, per-gm quantities a designer sizes with.
proc ilma::table::point {r} {
    dict with r {}
    set p [dict create L $L region $region density [expr {$Id / $W}]]
    if {$region eq "unreach"} { return $p }
    foreach c {W Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb} {
        if {![string is double -strict [set $c]]} {
            error "ilma::table: L=$L Id=$Id ($region) has no number for $c; only unreach points may be empty"
        }
    }
    set pi2 [expr {2 * acos(-1)}]
    dict set p gmid   [expr {$gm / $Id}]
    dict set p gm_W   [expr {$gm / $W}]
    dict set p Vgs    $Vgs
    dict set p Vth    $Vth
    dict set p Vds    $Vds
    dict set p gm_gds [expr {$gm / $gds}]
    dict set p fT     [expr {$gm / ($pi2 * $Cgg)}]
    foreach c {Cgg Cgs Csg Cgd Cdg Cjd Cjs} { dict set p ${c}_W [expr {[set $c] / $W}] }
    dict set p gmb_gm [expr {$gmb / $gm}]
    return $p
}

proc ilma::table::tab {dev} {
    variable tabs
    load $dev
    return [dict get $tabs $dev]
}

proc ilma::table::lengths {dev} { return [dict get [tab $dev] lengths] }

# The table lengths that bracket L: {L} when L is a table length, {La Lb} between two.
proc ilma::table::bracket {dev L} {
    set ls [lengths $dev]
    foreach l $ls {
        if {abs($l - $L) <= 1e-6 * $l} { return [list $l] }
    }
    if {$L < [lindex $ls 0] || $L > [lindex $ls end]} {
        error "ilma::table: $dev L=$L is outside the table's lengths [lindex $ls 0]..[lindex $ls end]"
    }
    foreach a [lrange $ls 0 end-1] b [lrange $ls 1 end] {
        if {$L > $a && $L < $b} { return [list $a $b] }
    }
}

proc ilma::table::usable {p} { string match sat-* [dict get $p region] }

# gm/ID range of the saturated points at one table length.
proc ilma::table::range1 {dev l} {
    set g {}
    foreach p [dict get [tab $dev] pts $l] {
        if {[usable $p]} { lappend g [dict get $p gmid] }
    }
    if {![llength $g]} { error "ilma::table: $dev L=$l has no saturated point" }
    return [list [tcl::mathfunc::min {*}$g] [tcl::mathfunc::max {*}$g]]
}

proc ilma::table::range {dev L} {
    set lo -Inf; set hi Inf
    foreach l [bracket $dev $L] {
        lassign [range1 $dev $l] a b
        set lo [expr {max($lo, $a)}]; set hi [expr {min($hi, $b)}]
    }
    return [list $lo $hi]
}

proc ilma::table::mix {k a b t} {
    variable logq
    if {$k in $logq && $a > 0 && $b > 0} {
        return [expr {exp((1 - $t) * log($a) + $t * log($b))}]
    }
    return [expr {(1 - $t) * $a + $t * $b}]
}

# Interpolation at one table length, between the two neighbouring points whose gm/ID
# brackets the target; both must be usable.
proc ilma::table::lookup1 {dev l gmid} {
    variable keys
    lassign [range1 $dev $l] lo hi
    if {$gmid < $lo || $gmid > $hi} {
        error [format "ilma::table: %s L=%g gm/ID %g /V is outside the saturated, reachable range %.4g..%.4g /V" \
                   $dev $l $gmid $lo $hi]
    }
    set ps [dict get [tab $dev] pts $l]
    foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
        if {![usable $a] || ![usable $b]} continue
        set ga [dict get $a gmid]; set gb [dict get $b gmid]
        if {$gmid <= $ga && $gmid >= $gb} {
            set t [expr {($ga - $gmid) / ($ga - $gb)}]
            set r [dict create L $l gmid $gmid]
            foreach k $keys { dict set r $k [mix $k [dict get $a $k] [dict get $b $k] $t] }
            dict set r region [dict get [expr {$t < 0.5 ? $a : $b}] region]
            return $r
        }
    }
    # a single usable point: the range is that point
    foreach p $ps {
        if {[usable $p] && [dict get $p gmid] == $gmid} {
            return [dict merge [dict create L $l] [dict filter $p key gmid region {*}$keys]]
        }
    }
    error "ilma::table: $dev L=$l gm/ID $gmid /V falls between unusable points"
}

proc ilma::table::lookup {dev L gmid} {
    variable keys
    set ls [bracket $dev $L]
    if {[llength $ls] == 1} {
        return [dict merge [lookup1 $dev [lindex $ls 0] $gmid] [dict create Lsrc $ls]]
    }
    lassign $ls la lb
    lassign [range $dev $L] lo hi
    if {$gmid < $lo || $gmid > $hi} {
        error [format "ilma::table: %s L=%g gm/ID %g /V is outside %.4g..%.4g /V, the range both neighbouring lengths %g and %g reach saturated" \
                   $dev $L $gmid $lo $hi $la $lb]
    }
    set a [lookup1 $dev $la $gmid]
    set b [lookup1 $dev $lb $gmid]
    set t [expr {log($L / $la) / log($lb / $la)}]
    set r [dict create L $L gmid $gmid]
    foreach k $keys { dict set r $k [mix $k [dict get $a $k] [dict get $b $k] $t] }
    dict set r region [dict get [expr {$t < 0.5 ? $a : $b}] region]
    dict set r Lsrc $ls
    return $r
}
