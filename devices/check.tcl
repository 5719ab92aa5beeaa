# Independent checks of a device table (sourced by tests/test_devices.tcl).
# Nothing here shares code with the characterization bench (devices/char.tcl): the gate
# is driven by a voltage at the table's Vgs (not forced by a current loop), gm, gds and
# gmb come from finite differences of Id, Cgg from the gate's AC current at 1 MHz, fT
# from the unity current-gain crossover of an .ac run, and the reach of each length from
# a device at |Vgs| = 3.3 V. Each simulation runs at the corner and temperature the
# table claims, so a table of another corner, temperature or device fails.
#
#   ilma::devcheck::table FILE DEV CORNER TEMP  -> dict check -> list of problems
#       checks: structure fd reach ac; an empty list is a pass; the key `points` holds
#       what each check point measured ({check {li k} row sim}), for span
#   ilma::devcheck::judge_fd ROW SIM / judge_ac ROW SIM  -> problems of one point
#   ilma::devcheck::span {LABEL RESULT ...}  -> the worst agreement of each figure and
#       the range of gm/(2 pi Cgg) over the crossover, over every point measured; the
#       device page (devices/readme.tcl) states these, never a typed figure
namespace eval ilma::devcheck {
    # relative tolerances of each figure against its independent simulation. The solver
    # agrees to better than 1e-4 (measured); these leave room for the finite difference
    # and still catch a factor of 2, a swapped sign or another corner.
    variable tol {Id 2e-3 gm 0.01 gds 0.02 gmb 0.02 Cgg 0.01 fTd 0.02}
    # gm/(2 pi Cgg) ignores the drain feed-through through Cdg, so it sits under the
    # crossover, the more so the larger Cdg is against Cgg (high density, short L); with
    # Cdg taken in (gm / 2 pi sqrt(Cgg^2 - Cdg^2), fTd) it meets the crossover. The
    # figures measured are on the device page (span).
    variable ftwin {0.85 1.005}
    # finite-difference check points {length index, density index k}: weak, moderate
    # and strong inversion at L min, moderate at 2 L min, and the longest length; all
    # saturated everywhere
    variable fdpts {{0 10} {0 20} {0 30} {1 20} {3 10} {3 20}}
    # AC check points: at every length, each decade of the sweep (15 nA/um .. 150 uA/um)
    # that the length reaches (acpts), so that the fT window holds over the whole span of
    # density and length, not at a chosen point
    variable acgrid {0 10 20 30 40}
    variable npts 41
    variable lmult {1 2 4 10}
    # kept when this file is sourced again (devices/readme.tcl inside a test), so that
    # the page and the tests share one run of each deck
    variable memo
    variable n
    if {![info exists memo]} { set memo [dict create]; set n 0 }
}

# density of sweep step k, A/m (= uA/um)
proc ilma::devcheck::dens {k} { expr {0.015 * pow(10.0, $k / 10.0)} }
proc ilma::devcheck::num {r c} { expr {double([dict get $r $c])} }
proc ilma::devcheck::row {rows li k} { variable npts; lindex $rows [expr {$li * $npts + $k}] }
proc ilma::devcheck::sign {dev} { expr {$dev eq "sg13_hv_nmos" ? 1 : -1} }

# The AC check points of a table: every length at each density of acgrid that is not
# `unreach` (the reach check holds that marking against a device at |Vgs| = 3.3 V), lin
# points included.
proc ilma::devcheck::acpts {rows} {
    variable acgrid
    set out {}
    foreach li {0 1 2 3} {
        foreach k $acgrid {
            if {[dict get [row $rows $li $k] region] ne "unreach"} { lappend out [list $li $k] }
        }
    }
    return $out
}

# Simulations are memoized on their deck: a planted fault that leaves Vgs alone (gm
# doubled) reuses the clean table's run.
proc ilma::devcheck::sim {name text reader} {
    variable memo; variable n
    if {[dict exists $memo $text]} { return [dict get $memo $text] }
    set d [ilma::rundir devcheck_[incr n]_$name]
    ilma::write [file join $d deck.cir] $text
    ilma::spice $d deck.cir
    set r [{*}$reader $d]
    dict set memo $text $r
    return $r
}

proc ilma::devcheck::head {what dev corner temp} {
    return "* $what of a $dev table at $corner, $temp C\n.lib [ilma::models]/cornerMOShv.lib $corner\n.temp $temp\n"
}

# Id, gm, gds, gmb at each bias point (three .dc runs of a few millivolts on common
# offset sources under every gate, drain and bulk), and at each of `reach` (a list of
# {W L Vds}) the current the device carries at |Vgs| = 3.3 V. pts: dicts W L Vgs Vds.
# The pmos bench is the nmos bench mirrored below ground.
proc ilma::devcheck::fd_run {dev corner temp pts {reach {}}} {
    set s [sign $dev]
    set t [head "finite-difference check" $dev $corner $temp]
    append t ".option reltol=1e-8 abstol=1e-16 vntol=1e-10 gmin=1e-15\n"
    append t "Vdg dg 0 0\nVdd dd 0 0\nVdb db 0 0\n"
    set i 0; set meas {}
    foreach r $pts {
        incr i
        append t "XM$i d$i g$i 0 b$i $dev w=[num $r W] l=[num $r L] ng=1\n"
        append t "Vg$i g$i gx$i [expr {$s * [num $r Vgs]}]\nEg$i gx$i 0 dg 0 $s\n"
        append t "Vd$i d$i dx$i [expr {$s * [num $r Vds]}]\nEd$i dx$i 0 dd 0 $s\n"
        append t "Eb$i b$i 0 db 0 $s\n"
        lappend meas i(Vd$i)
    }
    set i 0
    foreach x $reach {
        lassign $x w l vds
        incr i
        append t "XR$i dr$i gr 0 0 $dev w=$w l=$l ng=1\nVr$i dr$i 0 [expr {$s * $vds}]\n"
        lappend meas i(Vr$i)
    }
    append t "Vgr gr 0 [expr {$s * 3.3}]\n.control\n"
    append t "dc Vdg -1m 1m 1m\nwrdata g.dat [join $meas]\n"
    append t "dc Vdd -10m 10m 10m\nwrdata d.dat [join $meas]\n"
    append t "dc Vdb -1m 1m 1m\nwrdata b.dat [join $meas]\n"
    append t "quit\n.endc\n.end\n"
    sim fd_[string range $dev end-3 end] $t [list apply {{n d} {
        foreach f {g d b} { set w($f) [ilma::wrdata [file join $d $f.dat]] }
        set out {}
        for {set j 1} {$j <= $n} {incr j} {
            lappend out [dict create Id [expr {abs([lindex $w(g) 1 $j])}] \
                gm  [expr {(abs([lindex $w(g) 2 $j]) - abs([lindex $w(g) 0 $j])) / 2e-3}] \
                gds [expr {(abs([lindex $w(d) 2 $j]) - abs([lindex $w(d) 0 $j])) / 20e-3}] \
                gmb [expr {(abs([lindex $w(b) 2 $j]) - abs([lindex $w(b) 0 $j])) / 2e-3}]]
        }
        return $out
    }} [expr {[llength $pts] + [llength $reach]}]]
}

# The check points of a table and the reach of each of its lengths.
proc ilma::devcheck::fd_sim {dev corner temp rows} {
    variable fdpts
    set pts [lmap p $fdpts {row $rows {*}$p}]
    set reach [lmap li {0 1 2 3} {
        set r [row $rows $li 0]
        list [num $r W] [num $r L] [num $r Vds]
    }]
    fd_run $dev $corner $temp $pts $reach
}

# Cgg from the gate's current at 1 MHz (drain, source and bulk held); fT where the
# drain's AC current equals the AC current driven into the gate (the gate biased through
# a huge inductor, the drain shorted for AC).
proc ilma::devcheck::ac_sim {dev corner temp rows acpts} {
    set s [sign $dev]
    set t [head "AC check" $dev $corner $temp]
    set i 0; set cg {}; set ft {}
    foreach p $acpts {
        set r [row $rows {*}$p]
        incr i
        set geo "w=[num $r W] l=[num $r L] ng=1"
        set vg [expr {$s * [num $r Vgs]}]; set vd [expr {$s * [num $r Vds]}]
        append t "XC$i cd$i cg$i 0 0 $dev $geo\nVc$i cg$i 0 dc $vg ac 1\nVcd$i cd$i 0 $vd\n"
        append t "XF$i fd$i fg$i 0 0 $dev $geo\nVf$i fb$i 0 $vg\nLf$i fb$i fg$i 1e6\n"
        append t "If$i 0 fg$i dc 0 ac 1\nVfd$i fd$i 0 $vd\n"
        lappend cg "abs(imag(i(Vc$i)))/(2*pi*1e6)"
        lappend ft "mag(i(Vfd$i))"
    }
    append t ".control\nac lin 1 1e6 1e6\n"
    set j 0; set names {}
    foreach e $cg { append t "let c[incr j] = $e\n"; lappend names c$j }
    append t "wrdata c.dat [join $names]\nac dec 100 1e5 1e11\n"
    set j 0; set names {}
    foreach e $ft { append t "let m[incr j] = $e\n"; lappend names m$j }
    append t "wrdata m.dat [join $names]\nquit\n.endc\n.end\n"
    sim ac_[string range $dev end-3 end] $t [list apply {{n d} {
        set c [lrange [lindex [ilma::wrdata [file join $d c.dat]] 0] 1 end]
        set m [ilma::wrdata [file join $d m.dat]]
        set out {}
        for {set j 1} {$j <= $n} {incr j} {
            set f1 NaN
            foreach a [lrange $m 0 end-1] b [lrange $m 1 end] {
                set ya [lindex $a $j]; set yb [lindex $b $j]
                if {$ya >= 1 && $yb < 1} {
                    set fa [lindex $a 0]; set fb [lindex $b 0]
                    set f1 [expr {$fa * pow($fb / $fa, log($ya) / (log($ya) - log($yb)))}]
                    break
                }
            }
            lappend out [dict create Cgg [lindex $c $j-1] fT $f1]
        }
        return $out
    }} [llength $acpts]]
}

proc ilma::devcheck::rel {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $a != $a || $b != $b} { return Inf }
    expr {abs($a - $b) / max(abs($a), abs($b), 1e-300)}
}

# The problems of one check point: the table row against its finite-difference run.
proc ilma::devcheck::judge_fd {r s} {
    variable tol
    set out {}
    foreach q {Id gm gds gmb} {
        set a [dict get $r $q]
        set e [rel $a [dict get $s $q]]
        if {!($e <= [dict get $tol $q])} {
            lappend out [format "%s: table %s, simulation %.5g (%s %% apart, tolerance %g %%)" \
                $q $a [dict get $s $q] [expr {$e == Inf ? "-" : [format %.3g [expr {$e * 100}]]}] [expr {[dict get $tol $q] * 100}]]
        }
    }
    return $out
}

# What one AC point measures: Cgg's relative difference from the gate current, the
# table's gm/(2 pi Cgg) over the crossover (q), and the relative difference of
# gm/(2 pi sqrt(Cgg^2 - Cdg^2)) from the crossover (fTd).
proc ilma::devcheck::ac_fig {r s} {
    set pi2 [expr {2 * acos(-1)}]
    set ac [dict get $s fT]
    set ft [expr {[num $r gm] / ($pi2 * [num $r Cgg])}]
    set c2 [expr {[num $r Cgg]**2 - [num $r Cdg]**2}]
    set ftd [expr {$c2 > 0 ? [num $r gm] / ($pi2 * sqrt($c2)) : NaN}]
    dict create Cgg [rel [num $r Cgg] [dict get $s Cgg]] ft $ft ac $ac \
        q [expr {$ac == $ac && $ac > 0 ? $ft / $ac : NaN}] ftd $ftd fTd [rel $ftd $ac]
}

# The problems of one AC point: Cgg against the gate current, the table's fT inside its
# window under the crossover, and the fT with Cdg taken in against the crossover.
proc ilma::devcheck::judge_ac {r s} {
    variable tol; variable ftwin
    set out {}
    set f [ac_fig $r $s]
    set e [dict get $f Cgg]
    if {!($e <= [dict get $tol Cgg])} {
        lappend out [format "Cgg: table %.5g F, gate current %.5g F (%.3g %% apart, tolerance %g %%)" \
            [num $r Cgg] [dict get $s Cgg] [expr {$e * 100}] [expr {[dict get $tol Cgg] * 100}]]
    }
    set q [dict get $f q]
    lassign $ftwin lo hi
    if {!($q >= $lo && $q <= $hi)} {
        lappend out [format "fT: gm/(2 pi Cgg) %.4g Hz is %.4g x the .ac crossover %.4g Hz (window %g..%g)" [dict get $f ft] $q [dict get $f ac] $lo $hi]
    }
    set e [dict get $f fTd]
    if {!($e <= [dict get $tol fTd])} {
        lappend out [format "fT with Cdg: %.4g Hz against the crossover %.4g Hz (%.3g %% apart, tolerance %g %%)" \
            [dict get $f ftd] [dict get $f ac] [expr {$e * 100}] [expr {[dict get $tol fTd] * 100}]]
    }
    return $out
}

# The shape every table has: 41 densities at 1, 2, 4, 10 x the claimed device's minimum
# L, W 5 um, |Vds| 1.1 V.
proc ilma::devcheck::structure {rows dev} {
    variable npts; variable lmult
    set out {}
    if {[llength $rows] != 4 * $npts} { return [list "[llength $rows] rows, a table has [expr {4 * $npts}]"] }
    foreach m $lmult li {0 1 2 3} {
        set want [expr {$m * [ilma::lmin $dev] * 1e-6}]
        for {set k 0} {$k < $npts} {incr k} {
            set r [row $rows $li $k]
            set bad {}
            if {[rel [num $r L] $want] > 1e-6} { lappend bad "L [num $r L], $dev wants $want" }
            if {[rel [expr {[num $r Id] / [num $r W]}] [dens $k]] > 1e-3} { lappend bad "density [expr {[num $r Id] / [num $r W]}], step $k is [dens $k]" }
            if {[rel [num $r W] 5e-6] > 1e-9} { lappend bad "W [num $r W]" }
            if {[rel [num $r Vds] 1.1] > 1e-9} { lappend bad "Vds [num $r Vds]" }
            if {[llength $bad]} { lappend out "length $li step $k: [join $bad {; }]"; break }
        }
    }
    return $out
}

proc ilma::devcheck::table {file dev corner temp} {
    variable fdpts; variable npts
    set rows [ilma::table::rows $file]
    set res [dict create structure [structure $rows $dev] fd {} reach {} ac {} points {}]
    if {[llength $rows] != 4 * $npts} { return $res }
    set at "$dev $corner $temp C"
    foreach p $fdpts {
        set r [row $rows {*}$p]
        if {![string match sat-* [dict get $r region]]} {
            dict lappend res structure "check point $p is [dict get $r region], not saturated"
            return $res
        }
    }
    set fd [fd_sim $dev $corner $temp $rows]
    foreach p $fdpts s [lrange $fd 0 [llength $fdpts]-1] {
        set r [row $rows {*}$p]
        dict lappend res points [list fd $p $r $s]
        foreach m [judge_fd $r $s] { dict lappend res fd "$at point $p: $m" }
    }
    # a point is marked unreachable exactly when its density exceeds what the length
    # carries at |Vgs| = 3.3 V
    foreach li {0 1 2 3} s [lrange $fd end-3 end] {
        set dmax [expr {[dict get $s Id] / [num [row $rows $li 0] W]}]
        for {set k 0} {$k < $npts} {incr k} {
            set un [expr {[dict get [row $rows $li $k] region] eq "unreach"}]
            if {$un != ([dens $k] > $dmax)} {
                dict lappend res reach [format "%s length %d step %d: %.4g uA/um marked %s, the device carries %.4g at 3.3 V" \
                    $at $li $k [dens $k] [expr {$un ? "unreach" : "reachable"}] $dmax]
            }
        }
    }
    set acpts [acpts $rows]
    foreach p $acpts s [ac_sim $dev $corner $temp $rows $acpts] {
        set r [row $rows {*}$p]
        dict lappend res points [list ac $p $r $s]
        foreach m [judge_ac $r $s] { dict lappend res ac "$at point $p: $m" }
    }
    return $res
}

# All problems of a check result, flattened; empty when every check passed.
proc ilma::devcheck::problems {res} {
    set out {}
    foreach k {structure fd reach ac} {
        if {[dict exists $res $k]} { foreach m [dict get $res $k] { lappend out "$k: $m" } }
    }
    return $out
}

# Over the results of several tables (a list LABEL RESULT ...): how many points each
# check measured, the largest relative difference of each figure from its simulation
# (and where), and the least and largest gm/(2 pi Cgg) over the crossover (and where).
# "Where" is {label {li k} row}. A result with problems is refused: a range over a
# table that fails says nothing.
proc ilma::devcheck::span {results} {
    set out [dict create fd_n 0 ac_n 0]
    foreach q {Id gm gds gmb Cgg fTd} { dict set out $q [list -1 {}] }
    dict set out qmin [list Inf {}]; dict set out qmax [list -Inf {}]
    foreach {label res} $results {
        set p [problems $res]
        if {[llength $p]} { error "$label fails its checks: [lindex $p 0]" }
        foreach pt [dict get $res points] {
            lassign $pt check at r s
            set where [list $label $at $r]
            if {$check eq "fd"} {
                dict incr out fd_n
                foreach q {Id gm gds gmb} {
                    set e [rel [dict get $r $q] [dict get $s $q]]
                    if {$e > [lindex [dict get $out $q] 0]} { dict set out $q [list $e $where] }
                }
                continue
            }
            dict incr out ac_n
            set f [ac_fig $r $s]
            foreach q {Cgg fTd} {
                if {[dict get $f $q] > [lindex [dict get $out $q] 0]} { dict set out $q [list [dict get $f $q] $where] }
            }
            set v [dict get $f q]
            if {$v < [lindex [dict get $out qmin] 0]} { dict set out qmin [list $v $where] }
            if {$v > [lindex [dict get $out qmax] 0]} { dict set out qmax [list $v $where] }
        }
    }
    return $out
}
