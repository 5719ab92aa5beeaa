#!/usr/bin/env tclsh
# gm/ID characterization of the 3.3 V SG13G2 devices (brief item 1, after the course
# notes' ADE/Ocean sweep): for each length, force a drain-current density at fixed Vds
# and Vsb = 0 and record the operating point the sizing script looks up. One ngspice
# process per device, MOS corner and temperature.
#
#   tclsh devices/char.tcl ?-out DIR? ?-dev LIST? ?-corner LIST? ?-temp LIST?
#       every combination, one after the other (defaults: both devices, every corner
#       and temperature of ilma::table, DIR devices/, the committed tables)
#   tclsh devices/char.tcl -job DEV@CORNER@TEMP ?-out DIR? ?-stamp FILE?
#       one table (make -j runs the 30 jobs side by side); FILE gets its run time
#   tclsh devices/char.tcl -jobs        the 30 job names
#   tclsh devices/char.tcl -summary DIR the stamps of DIR added up: the benchmark line
#
# Writes ilma::table::path DEV CORNER TEMP under DIR. Method, units and the meaning of
# `region` are in devices/README.md.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

namespace eval ilma::char {
    variable columns {W L Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb region}
    # The course used 0.4 V of a 1.2 V supply (VDD/3). At 3.3 V the same ratio, 1.1 V,
    # is also what each device of the folded-cascode stack gets (four devices and the
    # output swing share 3.3 V), and it stays above Vdsat for every overdrive an OTA
    # here would use, so gds is a saturation gds. A lower Vds than VDD/2 also errs on
    # the side of more gds, i.e. on the side of less gain, for the gain row.
    variable vds 1.1
    # One finger of 5 um: inside the models' W range (0.3..10 um) with margin on both
    # sides, and the finger width the OTA is drawn with, so Cjd/W and Cjs/W (which
    # depend on the diffusion geometry of a finger) carry over.
    variable w 5e-6
    variable lmult {1 2 4 10}
    # 15 nA/um .. 150 uA/um, ten points a decade: density = d0 * 10^(k/10), k = 0..40.
    variable d0 15e-9
    variable npts 41
    # The largest |Vgs| a 3.3 V circuit can apply. The gate clamp sits above it so that
    # a point the device cannot reach settles visibly past this value, not on it.
    variable vgsmax 3.3
    variable vclamp 3.5
    # gm/ID bands for the inversion suffix of `region` (see README): weak inversion
    # above about 75 % of the subthreshold plateau (1/(n*UT), 25..28 /V here; inversion
    # coefficient below about 0.5), strong inversion below about a quarter of it
    # (inversion coefficient above about 10).
    variable wi_above 20.0
    variable si_below 7.0
    # op quantities read per point; names of PSP103 outputs inside the kit subcircuit
    variable opq {ids gm gds gmb vth vsat cgg cgs csg cgd cdg cgsol cgdol lp_cgbov cjd cjs}
}

proc ilma::char::lengths {dev} {
    variable lmult
    set r {}
    foreach k $lmult { lappend r [expr {$k * [ilma::lmin $dev] * 1e-6}] }
    return $r
}

# density of sweep step k in A/m (numerically uA/um)
proc ilma::char::density {k} {
    variable d0
    return [expr {$d0 * 1e6 * pow(10.0, $k / 10.0)}]
}

# One deck per device, one bench per length, all swept together by one .dc of a dummy
# source whose value k sets the density 10^(k/10) steps above 15 nA/um. A current
# source drives the gate node and an F source takes a copy of the drain current out of
# it, so the only DC solution has Id equal to the forced current; the clamp keeps a
# density the device cannot reach from wandering to a huge false Vgs.
# The pmos bench is the nmos bench mirrored about ground (s = -1): source and bulk at
# 0, drain at -Vds, so Vsb = 0 for both and every op quantity keeps its meaning.
proc ilma::char::deck {dev corner temp file} {
    variable vds; variable w; variable d0; variable npts; variable vclamp; variable opq
    variable vgsmax
    set s [expr {$dev eq "sg13_hv_nmos" ? 1 : -1}]
    set inst [expr {$s > 0 ? "nsg13_hv_nmos" : "nsg13_hv_pmos"}]
    set t "* gm/ID characterization of $dev, $corner, $temp C, Vds = [expr {$s*$vds}] V, W = $w\n"
    append t ".lib [ilma::models]/cornerMOShv.lib $corner\n"
    append t ".temp $temp\n.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8\n"
    append t "Vk k 0 0\n"
    set i 0
    set saves {}
    foreach l [lengths $dev] {
        incr i
        append t "* L = $l\n"
        append t "XM$i d$i g$i 0 0 $dev w=$w l=$l ng=1\n"
        append t "Vd$i dd$i 0 [expr {$s*$vds}]\n"
        append t "Vm$i dd$i d$i 0\n"
        append t "Bg$i 0 g$i I=[expr {$s*$w*$d0*1e6}]*pow(10, v(k)/10)\n"
        append t "Fc$i g$i 0 Vm$i 1\n"
        if {$s > 0} {
            append t "Bcl$i g$i 0 I=v(g$i) > $vclamp ? 1e-2*(v(g$i)-$vclamp) : 0\n"
        } else {
            append t "Bcl$i g$i 0 I=v(g$i) < -$vclamp ? 1e-2*(v(g$i)+$vclamp) : 0\n"
        }
        # the same length with the largest gate drive: the highest density reachable
        append t "XX$i dx$i gx 0 0 $dev w=$w l=$l ng=1\n"
        append t "Vx$i dx$i 0 [expr {$s*$vds}]\n"
        # from a gate at 0 V the device is off and the F loop has no gain: the first
        # Newton step sees a singular gate node and ngspice falls back to gmin stepping
        append t ".nodeset v(g$i)=[expr {$s*0.5}]\n"
        set v [list v(g$i) i(Vm$i) i(Vx$i)]
        foreach q $opq { lappend v "@n.xm$i.$inst\[$q\]" }
        lappend saves $v
    }
    append t "Vgx gx 0 [expr {$s*$vgsmax}]\n"
    append t ".dc Vk 0 [expr {$npts-1}] 1\n"
    foreach v $saves { append t ".save [join $v]\n" }
    append t ".control\nrun\n"
    set i 0
    foreach v $saves {
        incr i
        append t "wrdata b$i.dat [join $v]\n"
    }
    append t "quit\n.endc\n.end\n"
    ilma::write $file $t
    return $saves
}

# region: sat-wi / sat-mi / sat-si (saturated, by gm/ID band), lin (vds below vdsat),
# unreach (|Vgs| would exceed 3.3 V).
proc ilma::char::region {vsat gmid} {
    variable wi_above; variable si_below
    if {$vsat <= 0} { return lin }
    if {$gmid > $wi_above} { return sat-wi }
    if {$gmid < $si_below} { return sat-si }
    return sat-mi
}

# The gate capacitances of one operating point (op: PSP output name -> value).
# PSP's capacitances are intrinsic; the overlaps (and the kit's gate-bulk overlap) are
# separate outputs. A designer's Cgg, the one that sets fT and loads a stage, includes
# them all. (The device tests plant a fault by redefining this proc.)
proc ilma::char::caps {opl} {
    array set op $opl
    dict create \
        Cgg [fmt [expr {$op(cgg) + $op(cgsol) + $op(cgdol) + $op(lp_cgbov)}]] \
        Cgs [fmt [expr {$op(cgs) + $op(cgsol)}]] \
        Csg [fmt [expr {$op(csg) + $op(cgsol)}]] \
        Cgd [fmt [expr {$op(cgd) + $op(cgdol)}]] \
        Cdg [fmt [expr {$op(cdg) + $op(cgdol)}]]
}

# Characterizes one device at one corner and temperature; returns {rows
# maxdensity-per-length}.
# tag: a run folder apart from the tables' (another Vds for the page, say).
proc ilma::char::device {dev corner temp {tag ""}} {
    variable vds; variable w; variable npts; variable vgsmax; variable opq
    set dir [ilma::rundir devtab${tag}_[regsub {^sg13_hv_} $dev {}]_${corner}_$temp]
    deck $dev $corner $temp [file join $dir char.cir]
    ilma::spice $dir char.cir
    set rows {}
    set reach {}
    set i 0
    foreach l [lengths $dev] {
        incr i
        set data [ilma::wrdata [file join $dir b$i.dat]]
        if {[llength $data] != $npts} {
            error "$dev $corner $temp C L=$l: [llength $data] sweep points, expected $npts"
        }
        lappend reach $l [expr {abs([lindex $data 0 3]) / $w}]
        foreach r $data {
            set k [expr {round([lindex $r 0])}]
            set target [expr {[density $k] * $w}]
            lassign [lrange $r 1 3] vg im ix
            foreach q $opq x [lrange $r 4 end] { set op($q) $x }
            set row [dict create W [fmt $w] L [fmt $l] Vds [fmt $vds]]
            if {abs($vg) > $vgsmax} {
                # not a solution for the requested current: no values but the request
                foreach c {Vgs Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb} { dict set row $c "" }
                dict set row Id [fmt $target]
                dict set row region unreach
                lappend rows $row
                continue
            }
            # the F loop forces the current; a miss means the bench is broken, not the
            # device
            if {abs(abs($im) - $target) > 1e-4 * $target || abs($op(ids) - $target) > 1e-3 * $target} {
                error "$dev $corner $temp C L=$l k=$k: Id [expr {abs($im)}] (model $op(ids)) is not the forced $target"
            }
            dict set row Id  [fmt $op(ids)]
            dict set row Vgs [fmt [expr {abs($vg)}]]
            dict set row Vth [fmt $op(vth)]
            dict set row gm  [fmt $op(gm)]
            dict set row gds [fmt $op(gds)]
            dict set row gmb [fmt $op(gmb)]
            set row [dict merge $row [caps [array get op]]]
            dict set row Cjd [fmt $op(cjd)]
            dict set row Cjs [fmt $op(cjs)]
            dict set row region [region $op(vsat) [expr {$op(gm) / $op(ids)}]]
            lappend rows $row
        }
    }
    return [list $rows $reach]
}

proc ilma::char::fmt {x} { return [format %.6g $x] }

# One table: characterize, write, and say what each length reaches. Returns seconds.
proc ilma::char::one {dev corner temp out} {
    variable columns
    set t0 [clock microseconds]
    lassign [device $dev $corner $temp] rows reach
    set f [ilma::table::path $dev $corner $temp $out]
    ilma::csv_write $f $columns $rows
    set sec [expr {([clock microseconds] - $t0) * 1e-6}]
    set say {}
    foreach {l d} $reach {
        set n [llength [lsearch -all -exact [lmap r $rows {
            expr {[dict get $r L] == $l ? [dict get $r region] : ""}}] unreach]]
        lappend say [format "%.2f um %.0f uA/um (%d unreach)" [expr {$l*1e6}] $d $n]
    }
    puts [format "%s: %d rows, %.2f s; at |Vgs| = 3.3 V: %s" $f [llength $rows] $sec [join $say {, }]]
    return $sec
}

proc ilma::char::jobs {} {
    set r {}
    foreach dev [ilma::table::devices] {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] { lappend r $dev@$c@$t }
        }
    }
    return $r
}

# The benchmark line of `make tables`: the stamps' run times added up (seconds of one
# core: each job is one single-threaded ngspice and its Tcl) and the wall time since
# DIR/start.
proc ilma::char::summary {dir} {
    set n 0; set sum 0.0
    foreach f [glob -nocomplain -directory $dir *.done] {
        incr n
        set sum [expr {$sum + [string trim [ilma::slurp $f]]}]
    }
    set wall ""
    if {[file exists $dir/start]} {
        set wall [format ", %.1f s wall" [expr {[clock milliseconds] / 1e3 - [string trim [ilma::slurp $dir/start]]}]]
    }
    puts [format "tables: %d of %d written in %.1f s of one core (the runs added up)%s" \
              $n [llength [jobs]] $sum $wall]
}

proc ilma::char::main {argv} {
    set opts [dict create -out [ilma::root devices] -dev [ilma::table::devices] \
        -corner [ilma::table::corners] -temp [ilma::table::temps] -job "" -stamp "" -summary "" -jobs ""]
    set usage "usage: char.tcl ?-out DIR? ?-dev LIST? ?-corner LIST? ?-temp LIST? | -job DEV@CORNER@TEMP ?-stamp FILE? | -jobs | -summary DIR"
    if {[lindex $argv 0] eq "-jobs"} { puts [jobs]; return }
    if {[llength $argv] % 2} { error $usage }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "unknown option $k; $usage" }
        dict set opts $k $v
    }
    if {[dict get $opts -summary] ne ""} { summary [dict get $opts -summary]; return }
    set out [dict get $opts -out]
    if {[dict get $opts -job] ne ""} {
        set job [dict get $opts -job]
        if {$job ni [jobs]} { error "unknown job "$job"; a job is DEV@CORNER@TEMP, e.g. sg13_hv_nmos@mos_ss@85" }
        set sec [one {*}[split $job @] $out]
        if {[dict get $opts -stamp] ne ""} { ilma::write [dict get $opts -stamp] "$sec\n" }
        return
    }
    foreach dev [dict get $opts -dev] {
        ilma::table::check_dev $dev
        foreach c [dict get $opts -corner] {
            ilma::table::check_corner $c
            foreach t [dict get $opts -temp] {
                if {$t ni [ilma::table::temps]} { error "no table temperature $t; the tables are at [join [ilma::table::temps] {, }] C" }
                one $dev $c $t $out
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ilma::main char.tcl { ilma::char::main $argv }
}
