# gm/ID lookup in the device tables that devices/char.tcl writes: one table per device,
# MOS corner of cornerMOShv.lib and temperature (devices/README.md is their page).
#
#   ilma::table::devices                  sg13_hv_nmos sg13_hv_pmos
#   ilma::table::corners                  the tables' MOS corners: mos_tt mos_ss ...
#   ilma::table::temps                    the tables' temperatures (C): -40 27 85
#   ilma::table::path  dev corner temp ?dir?   the table's file
#   ilma::table::rows  file               a table file's rows, validated (dicts)
#   ilma::table::lengths dev ?opts?       the table's lengths, ascending (m)
#   ilma::table::range   dev L ?opts?     {min max} gm/ID (1/V) a lookup at L accepts
#   ilma::table::lookup  dev L gmid ?opts?       the device at that gm/ID and length
#   ilma::table::at_density dev L density ?opts? the device at that Id/W (A/m) and length
# opts: -corner mos_tt|mos_ss|mos_ff|mos_sf|mos_fs (default mos_tt), -temp T in C
# (default 27; between two table temperatures the lookup interpolates linearly in T).
#
# lookup keys (SI; per-width values per metre of W, so 1 A/m = 1 uA/um, 1e-9 F/m = 1 fF/um):
#   L gmid density(Id/W) gm_W Vgs Vth Vds gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W
#   Cjd_W Cjs_W gmb_gm region Lsrc corner temp
# fT is gm/(2 pi Cgg) with the full gate capacitance (intrinsic plus overlaps).
#
# Only saturated table points (region sat-*) serve a gm/ID lookup: a linear-region point
# at the table's Vds is not a bias an amplifier uses, and an unreachable point has no
# values. gm/ID falls monotonically with density, so it is the interpolation axis;
# between two neighbouring points the density moves geometrically (the table is
# log-spaced), so positive quantities are interpolated in log and voltages and ratios
# near one linearly. A length between two table lengths is interpolated in log(L) at the
# same gm/ID; one outside the table is refused. at_density interpolates in log density
# and also serves `lin` points (a device whose bias falls out of saturation at a corner
# must be seen, not refused); its region says so.

namespace eval ilma::table {
    # key dev|corner|temp -> dict: lengths (list), pts (dict L -> point dicts by density)
    variable tabs [dict create]
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
    variable temps {-40 27 85}
    # quantities interpolated in log; the rest of `keys` linearly
    variable logq {density gmid gm_W gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W Cjd_W Cjs_W}
    variable keys {density gm_W Vgs Vth Vds gm_gds fT Cgg_W Cgs_W Csg_W Cgd_W Cdg_W
        Cjd_W Cjs_W gmb_gm}
    variable columns {W L Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb region}
    variable regions {sat-wi sat-mi sat-si lin unreach}
}

proc ilma::table::devices {} { variable devices; return $devices }
proc ilma::table::corners {} { variable corners; return $corners }
proc ilma::table::temps {} { variable temps; return $temps }

proc ilma::table::check_corner {corner} {
    variable corners
    if {$corner ni $corners} { error "unknown corner \"$corner\"; the tables have [join $corners {, }]" }
}
proc ilma::table::check_temp {temp} {
    variable temps
    if {![string is double -strict $temp]} { error "temperature \"$temp\" is not a number (C)" }
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error "temperature $temp C is outside the tables' [lindex $temps 0]..[lindex $temps end] C"
    }
}
proc ilma::table::check_dev {dev} {
    variable devices
    if {$dev ni $devices} { error "unknown device \"$dev\"; the tables have [join $devices {, }]" }
}

# The file of one table: mos_tt at 27 C is devices/<dev>.csv (the first release's name);
# every other corner and temperature is devices/corners/<dev>_<corner>_<temp>C.csv.
proc ilma::table::path {dev corner temp {dir {}}} {
    check_dev $dev
    check_corner $corner
    variable temps
    if {$temp ni $temps} { error "no table at $temp C; the tables are at [join $temps {, }] C" }
    if {$dir eq ""} { set dir [ilma::root devices] }
    if {$corner eq "mos_tt" && $temp == 27} { return [file join $dir $dev.csv] }
    return [file join $dir corners ${dev}_${corner}_${temp}C.csv]
}

# Options of the public procs; returns {corner temp}.
proc ilma::table::Opts {args} {
    set corner mos_tt; set temp 27
    foreach {k v} $args {
        switch -- $k {
            -corner { set corner $v }
            -temp   { set temp $v }
            default { error "unknown option \"$k\"; valid: -corner, -temp" }
        }
    }
    if {[llength $args] % 2} { error "option [lindex $args end] has no value; valid: -corner CORNER, -temp C" }
    check_corner $corner
    check_temp $temp
    return [list $corner $temp]
}

# A row of a device table, as csv_read's check: the columns' numbers, the region word,
# and an unreachable point with nothing but the request.
proc ilma::table::Rowcheck {r} {
    variable regions
    set reg [dict get $r region]
    if {$reg ni $regions} { error "column region: \"$reg\" is not one of [join $regions {, }]" }
    ilma::csv_numeric {W L Id Vds} $r
    set rest {Vgs Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb}
    if {$reg eq "unreach"} {
        foreach c $rest {
            if {[dict get $r $c] ne ""} { error "column $c: an unreach point holds \"[dict get $r $c]\"; only the request (W, L, Id, Vds) is kept" }
        }
    } else {
        ilma::csv_numeric $rest $r
    }
}

# A table file's rows, validated: exactly the brief's columns, numbers where numbers
# belong, known region words. Errors name the file, the line and the column.
proc ilma::table::rows {file} {
    variable columns
    set hdr [ilma::csv_header $file]
    if {$hdr ne $columns} {
        error "$file:1: the columns are [join $hdr ,]; a device table has [join $columns ,]"
    }
    return [ilma::csv_read $file ilma::table::Rowcheck]
}

# Reads one table into the cache; returns its key.
proc ilma::table::load {dev corner temp} {
    variable tabs
    set key $dev|$corner|$temp
    if {[dict exists $tabs $key]} { return $key }
    set file [path $dev $corner $temp]
    set pts [dict create]
    foreach r [rows $file] {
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
                error "$file: gm/ID does not fall with density at L=$l"
            }
            set prev [dict get $p gmid]
        }
        dict set pts $l $ps
    }
    dict set tabs $key [dict create lengths [lsort -real [dict keys $pts]] pts $pts file $file]
    return $key
}

# One table row as the per-width, per-gm quantities a designer sizes with.
proc ilma::table::point {r} {
    dict with r {}
    set p [dict create L $L region $region density [expr {$Id / $W}]]
    if {$region eq "unreach"} { return $p }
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

proc ilma::table::tab {key} {
    variable tabs
    return [dict get $tabs $key]
}

# The table temperatures that bracket T: {T} at a table temperature, {Ta Tb} between.
proc ilma::table::tbracket {temp} {
    variable temps
    foreach t $temps { if {$temp == $t} { return [list $t] } }
    foreach a [lrange $temps 0 end-1] b [lrange $temps 1 end] {
        if {$temp > $a && $temp < $b} { return [list $a $b] }
    }
}

proc ilma::table::lengths {dev args} {
    check_dev $dev
    lassign [Opts {*}$args] corner temp
    return [dict get [tab [load $dev $corner [lindex [tbracket $temp] 0]]] lengths]
}

# The table lengths that bracket L: {L} when L is a table length, {La Lb} between two.
proc ilma::table::bracket {key L} {
    set ls [dict get [tab $key] lengths]
    foreach l $ls {
        if {abs($l - $L) <= 1e-6 * $l} { return [list $l] }
    }
    if {$L < [lindex $ls 0] || $L > [lindex $ls end]} {
        lassign [split $key |] dev
        error "$dev L=$L is outside the table's lengths [lindex $ls 0]..[lindex $ls end]"
    }
    foreach a [lrange $ls 0 end-1] b [lrange $ls 1 end] {
        if {$L > $a && $L < $b} { return [list $a $b] }
    }
}

proc ilma::table::usable {p} { string match sat-* [dict get $p region] }

# gm/ID range of the saturated points at one table length.
proc ilma::table::range1 {key l} {
    set g {}
    foreach p [dict get [tab $key] pts $l] {
        if {[usable $p]} { lappend g [dict get $p gmid] }
    }
    if {![llength $g]} { error "[lindex [split $key |] 0] L=$l has no saturated point" }
    return [list [tcl::mathfunc::min {*}$g] [tcl::mathfunc::max {*}$g]]
}

# The keys of the tables a lookup at (corner, temp) reads, with their weights in T.
proc ilma::table::Keys {dev corner temp} {
    set ts [tbracket $temp]
    if {[llength $ts] == 1} { return [list [load $dev $corner $ts] 0.0] }
    lassign $ts a b
    return [list [load $dev $corner $a] [load $dev $corner $b] [expr {double($temp - $a) / ($b - $a)}]]
}

proc ilma::table::range {dev L args} {
    check_dev $dev
    lassign [Opts {*}$args] corner temp
    set lo -Inf; set hi Inf
    foreach key [lrange [Keys $dev $corner $temp] 0 end-1] {
        foreach l [bracket $key $L] {
            lassign [range1 $key $l] a b
            set lo [expr {max($lo, $a)}]; set hi [expr {min($hi, $b)}]
        }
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

# Two lookups mixed at weight t (in L or in T): every key, the region of the nearer.
proc ilma::table::mixed {a b t} {
    variable keys
    set r [dict create]
    foreach k [list gmid {*}$keys] { dict set r $k [mix $k [dict get $a $k] [dict get $b $k] $t] }
    dict set r region [dict get [expr {$t < 0.5 ? $a : $b}] region]
    return $r
}

# Interpolation at one table length, between the two neighbouring points whose gm/ID
# brackets the target; both must be usable.
proc ilma::table::lookup1 {key l gmid} {
    variable keys
    lassign [split $key |] dev
    lassign [range1 $key $l] lo hi
    if {$gmid < $lo || $gmid > $hi} {
        error [format "%s L=%g gm/ID %g /V is outside the saturated, reachable range %.4g..%.4g /V" \
                   $dev $l $gmid $lo $hi]
    }
    set ps [dict get [tab $key] pts $l]
    foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
        if {![usable $a] || ![usable $b]} continue
        set ga [dict get $a gmid]; set gb [dict get $b gmid]
        if {$gmid <= $ga && $gmid >= $gb} {
            set t [expr {($ga - $gmid) / ($ga - $gb)}]
            set r [mixed $a $b $t]
            dict set r gmid $gmid
            return $r
        }
    }
    # a single usable point: the range is that point
    foreach p $ps {
        if {[usable $p] && [dict get $p gmid] == $gmid} {
            return [dict filter $p key gmid region {*}$keys]
        }
    }
    error "$dev L=$l gm/ID $gmid /V falls between unusable points"
}

# At one table length, the point at a density (A/m), interpolated in log density.
proc ilma::table::density1 {key l d} {
    lassign [split $key |] dev
    set ps [lmap p [dict get [tab $key] pts $l] {
        if {[dict get $p region] eq "unreach"} continue; set p }]
    set lo [dict get [lindex $ps 0] density]; set hi [dict get [lindex $ps end] density]
    if {$d < $lo * (1 - 1e-9) || $d > $hi * (1 + 1e-9)} {
        error [format "%s L=%g density %g A/m is outside the reachable %.4g..%.4g A/m (uA/um)" $dev $l $d $lo $hi]
    }
    foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
        set da [dict get $a density]; set db [dict get $b density]
        if {$d >= $da * (1 - 1e-9) && $d <= $db * (1 + 1e-9)} {
            set t [expr {min(1.0, max(0.0, log($d / $da) / log($db / $da)))}]
            set r [mixed $a $b $t]
            dict set r density $d
            # between a saturated and a linear point the value is not a saturated one
            foreach x [list $a $b] { if {![usable $x]} { dict set r region [dict get $x region] } }
            return $r
        }
    }
    return [dict filter [lindex $ps 0] key gmid region {*}[set [namespace current]::keys]]
}

# One lookup at (dev, L, corner, temp) by `how` (lookup1 or density1) at value x: the
# bracketing lengths mixed in log L, the bracketing temperatures linearly in T.
proc ilma::table::Interp {how dev L x corner temp} {
    set ks [Keys $dev $corner $temp]
    set wT [lindex $ks end]
    set atT {}
    set src {}
    foreach key [lrange $ks 0 end-1] {
        set ls [bracket $key $L]
        set src $ls
        if {[llength $ls] == 1} {
            lappend atT [$how $key [lindex $ls 0] $x]
        } else {
            lassign $ls la lb
            set a [$how $key $la $x]; set b [$how $key $lb $x]
            lappend atT [mixed $a $b [expr {log($L / $la) / log($lb / $la)}]]
        }
    }
    set r [expr {[llength $atT] == 1 ? [lindex $atT 0] : [mixed {*}$atT $wT]}]
    dict set r L $L
    dict set r Lsrc $src
    dict set r corner $corner
    dict set r temp $temp
    return $r
}

proc ilma::table::lookup {dev L gmid args} {
    check_dev $dev
    lassign [Opts {*}$args] corner temp
    if {![string is double -strict $gmid]} { error "gm/ID \"$gmid\" is not a number (1/V)" }
    set ks [Keys $dev $corner $temp]
    foreach key [lrange $ks 0 end-1] {
        set ls [bracket $key $L]
        if {[llength $ls] == 2 || [llength $ks] == 3} {
            lassign [range $dev $L {*}$args] lo hi
            if {$gmid < $lo || $gmid > $hi} {
                error [format "%s L=%g gm/ID %g /V is outside %.4g..%.4g /V, the range the neighbouring tables (lengths %s, %s) reach saturated" \
                           $dev $L $gmid $lo $hi [join $ls { and }] [join [lmap k [lrange $ks 0 end-1] {lindex [split $k |] 2}] { and }]C]
            }
        }
    }
    set r [Interp lookup1 $dev $L $gmid $corner $temp]
    dict set r gmid $gmid
    return $r
}

proc ilma::table::at_density {dev L density args} {
    check_dev $dev
    lassign [Opts {*}$args] corner temp
    if {![string is double -strict $density] || $density <= 0} { error "density \"$density\" is not a positive number (A/m = uA/um)" }
    set r [Interp density1 $dev $L $density $corner $temp]
    dict set r density $density
    return $r
}
