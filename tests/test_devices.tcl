# Device tables (devices/*.csv) and their lookup (ilma::table).
# The figures in the tables are held against simulations that share nothing with the
# characterization bench: the gate is driven by a voltage (not forced by a current
# loop), gm, gds and gmb come from finite differences of Id, Cgg from the gate's AC
# current, fT from the unity current-gain crossover of an .ac run.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma

set devs {sg13_hv_nmos sg13_hv_pmos}
set columns {W L Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb region}
set lmin {sg13_hv_nmos 0.45e-6 sg13_hv_pmos 0.40e-6}
set npts 41
set pi [expr {acos(-1)}]
# sweep index k of a density: 15 nA/um * 10^(k/10), in A/m (= uA/um)
proc dens {k} { expr {0.015 * pow(10.0, $k / 10.0)} }

foreach dev $devs { set rows($dev) [ilma::csv_read [ilma::root devices $dev.csv]] }
proc row {dev li k} { lindex $::rows($dev) [expr {$li * $::npts + $k}] }
proc num {r c} { expr {double([dict get $r $c])} }

ilma::test "devices: CSV columns are exactly the brief's, columns line first" {
    foreach dev $devs {
        set fh [open [ilma::root devices $dev.csv]]; set first [gets $fh]; close $fh
        ilma::expect {$first eq [join $columns ,]} "$dev first line '$first'"
        foreach r $rows($dev) {
            ilma::expect {[dict keys $r] eq $columns && [llength [dict values $r]] == 17} \
                "$dev row $r"
        }
    }
}

ilma::test "devices: 41 densities x L = 1,2,4,10 x min per device, fixed W and Vds" {
    foreach dev $devs {
        ilma::expect {[llength $rows($dev)] == 4 * $npts} "$dev [llength $rows($dev)] rows"
        foreach m {1 2 4 10} li {0 1 2 3} {
            for {set k 0} {$k < $npts} {incr k} {
                set r [row $dev $li $k]
                ilma::near [num $r L] [expr {$m * [dict get $lmin $dev]}] 1e-6 "$dev L"
                ilma::near [expr {[num $r Id] / [num $r W]}] [dens $k] 1e-3 "$dev L=[num $r L] k=$k density"
                ilma::near [num $r W] 5e-6 1e-9 "$dev W"
                ilma::near [num $r Vds] 1.1 1e-9 "$dev Vds"
            }
        }
    }
}

ilma::test "devices: regions are known words; unreachable points are marked and empty" {
    foreach dev $devs {
        foreach r $rows($dev) {
            set reg [dict get $r region]
            ilma::expect {$reg in {sat-wi sat-mi sat-si lin unreach}} "$dev region '$reg'"
            foreach c {Vgs Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb} {
                set v [dict get $r $c]
                if {$reg eq "unreach"} {
                    ilma::expect {$v eq ""} "$dev unreach row has $c = $v"
                } else {
                    ilma::expect {[string is double -strict $v]} "$dev $c = '$v'"
                }
            }
            if {$reg ne "unreach"} {
                ilma::expect {[num $r Vgs] <= 3.3} "$dev Vgs [num $r Vgs] above 3.3 V unmarked"
            }
        }
    }
    # kit-facts: the pmos reaches 150 uA/um only at its minimum length
    ilma::expect {[dict get [row sg13_hv_pmos 0 40] region] ne "unreach"} "pmos 150 uA/um at 0.4 um"
    foreach li {1 2 3} {
        ilma::expect {[dict get [row sg13_hv_pmos $li 40] region] eq "unreach"} "pmos 150 uA/um li=$li"
    }
}

ilma::test "devices: physically sensible (gm/ID, gm/gds with L, fT, signs)" {
    foreach dev $devs {
        foreach r $rows($dev) {
            if {[dict get $r region] eq "unreach"} continue
            foreach c {Vgs Vth gm gds Cgg Cjd Cjs gmb} {
                ilma::expect {[num $r $c] > 0} "$dev $c [num $r $c] not a positive magnitude"
            }
        }
        # weak inversion plateau near 1/(n UT), strong inversion a few /V
        set g0 [expr {[num [row $dev 0 0] gm] / [num [row $dev 0 0] Id]}]
        ilma::expect {$g0 > 22 && $g0 < 32} "$dev gm/ID at 15 nA/um, L min: $g0"
        set g30 [expr {[num [row $dev 0 30] gm] / [num [row $dev 0 30] Id]}]
        ilma::expect {$g30 > 2 && $g30 < 8} "$dev gm/ID at 15 uA/um, L min: $g30"
        # intrinsic gain grows with L at a fixed inversion level (gm/ID = 10 /V; at a
        # fixed density a longer device sits in stronger inversion)
        set prev 0
        foreach l [ilma::table::lengths $dev] {
            set a [dict get [ilma::table::lookup $dev $l 10] gm_gds]
            ilma::expect {$a > 1.3 * $prev} "$dev gm/gds at gm/ID 10, L=$l: $a after $prev"
            set prev $a
        }
        # fT a few GHz at L min and ~10 uA/um
        set r [row $dev 0 28]
        set ft [expr {[num $r gm] / (2 * $pi * [num $r Cgg]) / 1e9}]
        ilma::expect {$ft > 2 && $ft < 15} "$dev fT at 9.5 uA/um, L min: $ft GHz"
    }
}

# Bias points checked against independent runs: {L index, density index k}.
set checkpts {{0 10} {0 20} {0 30} {1 20} {3 10} {3 20}}

# One deck, one bench per point; every gate, drain and bulk sits on a common offset
# source, so three .dc runs of a few millivolts give gm, gds and gmb at all points.
# The mirror s = -1 makes the pmos bench the nmos bench below ground.
proc fd_deck {dev pts} {
    set s [expr {$dev eq "sg13_hv_nmos" ? 1 : -1}]
    set d [ilma::rundir devtab_test_fd_[string range $dev end-3 end]]
    set t "* finite-difference check of the $dev table\n"
    append t ".lib [ilma::models]/cornerMOShv.lib mos_tt\n.temp 27\n"
    append t ".option reltol=1e-8 abstol=1e-16 vntol=1e-10 gmin=1e-15\n"
    append t "Vdg dg 0 0\nVdd dd 0 0\nVdb db 0 0\n"
    set i 0; set meas {}
    foreach p $pts {
        lassign $p li k
        set r [row $dev $li $k]
        incr i
        append t "XM$i d$i g$i 0 b$i $dev w=[num $r W] l=[num $r L] ng=1\n"
        append t "Vg$i g$i gx$i [expr {$s * [num $r Vgs]}]\nEg$i gx$i 0 dg 0 $s\n"
        append t "Vd$i d$i dx$i [expr {$s * [num $r Vds]}]\nEd$i dx$i 0 dd 0 $s\n"
        append t "Eb$i b$i 0 db 0 $s\n"
        lappend meas i(Vd$i)
    }
    # the highest density each length reaches at |Vgs| = 3.3 V
    foreach li {0 1 2 3} {
        set r [row $dev $li 0]
        append t "XR$li dr$li gr 0 0 $dev w=[num $r W] l=[num $r L] ng=1\n"
        append t "Vr$li dr$li 0 [expr {$s * [num $r Vds]}]\n"
        lappend meas i(Vr$li)
    }
    append t "Vgr gr 0 [expr {$s * 3.3}]\n"
    append t ".control\n"
    append t "dc Vdg -1m 1m 1m\nwrdata g.dat [join $meas]\n"
    append t "dc Vdd -10m 10m 10m\nwrdata d.dat [join $meas]\n"
    append t "dc Vdb -1m 1m 1m\nwrdata b.dat [join $meas]\n"
    append t "quit\n.endc\n.end\n"
    ilma::write [file join $d fd.cir] $t
    ilma::spice $d fd.cir
    # rows of wrdata: sweep value, then one current per bench
    foreach f {g d b} { set w($f) [ilma::wrdata [file join $d $f.dat]] }
    set out {}
    set n [llength $pts]
    for {set j 1} {$j <= $n + 4} {incr j} {
        set i0 [expr {abs([lindex $w(g) 1 $j])}]
        set gm [expr {(abs([lindex $w(g) 2 $j]) - abs([lindex $w(g) 0 $j])) / 2e-3}]
        set gds [expr {(abs([lindex $w(d) 2 $j]) - abs([lindex $w(d) 0 $j])) / 20e-3}]
        set gmb [expr {(abs([lindex $w(b) 2 $j]) - abs([lindex $w(b) 0 $j])) / 2e-3}]
        lappend out [dict create Id $i0 gm $gm gds $gds gmb $gmb]
    }
    return $out
}

foreach dev $devs {
    ilma::test "devices: $dev Id, gm, gds, gmb match finite differences of an independent .dc" {
        set fd [fd_deck $dev $checkpts]
        foreach p $checkpts f [lrange $fd 0 [llength $checkpts]-1] {
            set r [row $dev {*}$p]
            ilma::expect {[string match sat-* [dict get $r region]]} "check point $p is [dict get $r region]"
            set at "$dev L=[num $r L] [format %.3g [expr {[num $r Id]/[num $r W]}]] uA/um"
            ilma::near [num $r Id] [dict get $f Id] 2e-3 "$at Id at the table's Vgs"
            ilma::near [num $r gm] [dict get $f gm] 0.01 "$at gm"
            ilma::near [num $r gds] [dict get $f gds] 0.02 "$at gds"
            ilma::near [num $r gmb] [dict get $f gmb] 0.02 "$at gmb"
        }
        # a point is marked unreachable exactly when its density exceeds what the
        # length carries at |Vgs| = 3.3 V
        foreach li {0 1 2 3} f [lrange $fd end-3 end] {
            set dmax [expr {[dict get $f Id] / [num [row $dev $li 0] W]}]
            for {set k 0} {$k < $npts} {incr k} {
                set un [expr {[dict get [row $dev $li $k] region] eq "unreach"}]
                ilma::expect {$un == ([dens $k] > $dmax)} \
                    "$dev li=$li k=$k density [dens $k] vs reachable $dmax, unreach=$un"
            }
        }
    }
}

# Cgg from the gate's current at 1 MHz (drain, source, bulk held); fT where the drain's
# AC current equals the AC current driven into the gate (the gate biased through a
# huge inductor, the drain shorted for AC).
set acpts {{0 28} {2 20}}
proc ac_deck {dev pts} {
    set s [expr {$dev eq "sg13_hv_nmos" ? 1 : -1}]
    set d [ilma::rundir devtab_test_ac_[string range $dev end-3 end]]
    set t "* AC check of the $dev table\n"
    append t ".lib [ilma::models]/cornerMOShv.lib mos_tt\n.temp 27\n"
    set i 0; set cg {}; set ft {}
    foreach p $pts {
        set r [row $dev {*}$p]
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
    append t "wrdata c.dat [join $names]\n"
    append t "ac dec 100 1e5 1e11\n"
    set j 0; set names {}
    foreach e $ft { append t "let m[incr j] = $e\n"; lappend names m$j }
    append t "wrdata m.dat [join $names]\n"
    append t "quit\n.endc\n.end\n"
    ilma::write [file join $d ac.cir] $t
    ilma::spice $d ac.cir
    set c [lrange [lindex [ilma::wrdata [file join $d c.dat]] 0] 1 end]
    set m [ilma::wrdata [file join $d m.dat]]
    set out {}
    for {set j 1} {$j <= [llength $pts]} {incr j} {
        set f1 ""
        foreach a [lrange $m 0 end-1] b [lrange $m 1 end] {
            set ya [lindex $a $j]; set yb [lindex $b $j]
            if {$ya >= 1 && $yb < 1} {
                set fa [lindex $a 0]; set fb [lindex $b 0]
                set f1 [expr {$fa * pow($fb / $fa, log($ya) / (log($ya) - log($yb)))}]
                break
            }
        }
        if {$f1 eq ""} { error "$dev point [lindex $pts $j-1]: no unity current-gain crossing" }
        lappend out [dict create Cgg [lindex $c $j-1] fT $f1]
    }
    return $out
}

foreach dev $devs {
    ilma::test "devices: $dev Cgg matches the gate's AC current, fT the .ac crossover" {
        foreach p $acpts a [ac_deck $dev $acpts] {
            set r [row $dev {*}$p]
            set at "$dev L=[num $r L] [format %.3g [expr {[num $r Id]/[num $r W]}]] uA/um"
            ilma::near [num $r Cgg] [dict get $a Cgg] 0.01 "$at Cgg"
            set ft [expr {[num $r gm] / (2 * $pi * [num $r Cgg])}]
            set ac [dict get $a fT]
            # gm/(2 pi Cgg) ignores the drain feed-through through Cdg, so it sits a few
            # percent under the crossover; with it the two agree closely
            ilma::expect {$ft < 1.005 * $ac && $ft > 0.85 * $ac} \
                "$at table fT [format %.4g $ft] vs .ac [format %.4g $ac]"
            set ftd [expr {[num $r gm] / (2 * $pi * sqrt([num $r Cgg]**2 - [num $r Cdg]**2))}]
            ilma::near $ftd $ac 0.02 "$at gm/(2 pi sqrt(Cgg^2-Cdg^2)) vs .ac"
        }
    }
}

ilma::test "devices: committed tables are what char.tcl writes now" {
    set out [ilma::root build run devtab_test_regen]
    file delete -force $out
    exec tclsh [ilma::root devices char.tcl] -out $out
    foreach dev $devs {
        set new [ilma::csv_read [file join $out $dev.csv]]
        ilma::expect {[llength $new] == [llength $rows($dev)]} "$dev row count"
        foreach a $rows($dev) b $new {
            foreach c $columns {
                set x [dict get $a $c]; set y [dict get $b $c]
                if {[string is double -strict $x] && [string is double -strict $y]} {
                    if {$x != $y} { ilma::near $x $y 1e-4 "$dev $c" }
                } else {
                    ilma::expect {$x eq $y} "$dev $c: committed '$x', now '$y' (make tables)"
                }
            }
        }
    }
}

ilma::test "table: lengths, and a lookup at a table point returns that point" {
    foreach dev $devs {
        set ls [ilma::table::lengths $dev]
        ilma::expect {[llength $ls] == 4} "$dev lengths $ls"
        foreach l $ls m {1 2 4 10} { ilma::near $l [expr {$m * [dict get $lmin $dev]}] 1e-6 "$dev L" }
        foreach p {{0 5} {0 20} {1 25} {3 12}} {
            set r [row $dev {*}$p]
            set g [expr {[num $r gm] / [num $r Id]}]
            set q [ilma::table::lookup $dev [num $r L] $g]
            ilma::near [dict get $q density] [expr {[num $r Id] / [num $r W]}] 1e-9 "$dev density"
            ilma::near [dict get $q Vgs] [num $r Vgs] 1e-9 "$dev Vgs"
            ilma::near [dict get $q Vth] [num $r Vth] 1e-9 "$dev Vth"
            ilma::near [dict get $q gm_gds] [expr {[num $r gm] / [num $r gds]}] 1e-9 "$dev gm/gds"
            ilma::near [dict get $q fT] [expr {[num $r gm] / (2 * $pi * [num $r Cgg])}] 1e-9 "$dev fT"
            ilma::near [dict get $q Cgg_W] [expr {[num $r Cgg] / [num $r W]}] 1e-9 "$dev Cgg/W"
            ilma::near [dict get $q Cjd_W] [expr {[num $r Cjd] / [num $r W]}] 1e-9 "$dev Cjd/W"
            ilma::near [dict get $q gmb_gm] [expr {[num $r gmb] / [num $r gm]}] 1e-9 "$dev gmb/gm"
        }
    }
}

ilma::test "table: interpolation lies between its neighbours, in gm/ID and in L" {
    foreach dev $devs {
        set a [row $dev 1 20]; set b [row $dev 1 21]
        set ga [expr {[num $a gm] / [num $a Id]}]; set gb [expr {[num $b gm] / [num $b Id]}]
        set q [ilma::table::lookup $dev [num $a L] [expr {($ga + $gb) / 2}]]
        ilma::expect {[dict get $q Vgs] > [num $a Vgs] && [dict get $q Vgs] < [num $b Vgs]}  "$dev Vgs between points"
        set d [dict get $q density]
        ilma::expect {$d > [dens 20] && $d < [dens 21]} "$dev density $d between points"
        # a length between two table lengths: gm/gds and Vgs between the neighbours'
        lassign [ilma::table::lengths $dev] l0 l1 l2
        set q0 [ilma::table::lookup $dev $l1 12]; set q2 [ilma::table::lookup $dev $l2 12]
        set q [ilma::table::lookup $dev [expr {sqrt($l1 * $l2)}] 12]
        foreach k {gm_gds density fT Cgg_W} {
            set lo [expr {min([dict get $q0 $k], [dict get $q2 $k])}]
            set hi [expr {max([dict get $q0 $k], [dict get $q2 $k])}]
            ilma::expect {[dict get $q $k] > $lo && [dict get $q $k] < $hi} "$dev $k at an L between"
        }
        ilma::expect {[llength [dict get $q Lsrc]] == 2} "$dev interpolated L names its sources"
    }
}

ilma::test "table: refuses gm/ID out of range, unreachable or linear points, L outside" {
    foreach dev $devs {
        set ls [ilma::table::lengths $dev]
        foreach l $ls {
            lassign [ilma::table::range $dev $l] lo hi
            foreach g [list [expr {$hi * 1.01}] [expr {$lo * 0.99}] 40 0.1] {
                ilma::expect {[catch {ilma::table::lookup $dev $l $g} m] && [string match *outside* $m]} \
                    "$dev L=$l gm/ID $g accepted ($lo..$hi)"
            }
            ilma::expect {![catch {ilma::table::lookup $dev $l $lo}] && ![catch {ilma::table::lookup $dev $l $hi}]} \
                "$dev L=$l range ends"
        }
        foreach l [list [expr {[lindex $ls 0] * 0.9}] [expr {[lindex $ls end] * 1.1}]] {
            ilma::expect {[catch {ilma::table::lookup $dev $l 10} m] && [string match *outside* $m]} "$dev L=$l"
        }
    }
    # the low end of the range is the last saturated point: past it lie lin and unreach
    set l [lindex [ilma::table::lengths sg13_hv_pmos] end]
    set lo [lindex [ilma::table::range sg13_hv_pmos $l] 0]
    foreach r $rows(sg13_hv_pmos) {
        if {abs([num $r L] - $l) > 1e-12 || [dict get $r region] ne "lin"} continue
        ilma::expect {[num $r gm] / [num $r Id] < $lo} "lin point inside the lookup range"
        set g [expr {[num $r gm] / [num $r Id]}]
        ilma::expect {[catch {ilma::table::lookup sg13_hv_pmos $l $g}]} "lin point gm/ID $g served"
    }
}

ilma::test "devices: an unknown kit is reported nokit and writes nothing" {
    set out [ilma::root build run devtab_test_nokit]
    file delete -force $out
    foreach pdk {sky130A {}} {
        set saved [array get ::env PDK]
        if {$pdk eq ""} { unset -nocomplain ::env(PDK) } else { set ::env(PDK) $pdk }
        set rc [catch {exec tclsh [ilma::root devices char.tcl] -out $out} msg opts]
        unset -nocomplain ::env(PDK)
        array set ::env $saved
        set code [lindex [dict get $opts -errorcode] end]
        ilma::expect {$rc && $code == 2 && [string match nokit* $msg]} "PDK='$pdk': rc $rc code $code: $msg"
        ilma::expect {![file exists [file join $out sg13_hv_nmos.csv]]} "PDK='$pdk' wrote a table"
    }
}
