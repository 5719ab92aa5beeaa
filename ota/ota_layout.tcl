# ILMA OTA core layout, drawn by Magic from the kit's device generators.
#
# Run in batch from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_layout.tcl </dev/null
# Environment (all optional):
#   ILMA_OUT    output folder (default build/ota): ota.mag, its unit cells, ota.gds, layout.txt
#   ILMA_SIZES  device table (default ota/ota_sizes.csv)
#   ILMA_FAULT  none|spacing|missize|open|short: plants one layout fault for the gate tests;
#               a fault run refuses to write into build/ota so the clean layout stays clean.
#
# Floorplan: five rows of unit transistors, PMOS rows in one n-well under an n+ ring, NMOS
# rows below, everything inside a p+ ring. Each row holds one matched pair, interleaved
# A B B A (common centroid along the row) between tied-off dummies, so both halves of the
# differential circuit see the same gradients and the same neighbours. Routing is a
# crossbar: source/drain strips rise in metal2 to metal3 tracks above or below their row,
# gates meet metal1 tracks, and every net leaves its rows on a metal2 trunk at the side
# (nets of the two halves on mirrored sides), so no two nets ever share a layer at a
# crossing and the geometry stays correct whatever sizes the table holds.

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require ilma
ilma::kit

namespace eval lay {
    variable fault none
    variable cells {}
    variable insts {}
    variable report {}
}

proc lay::env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# every coordinate goes through the 5 nm grid
proc lay::g {x} { return [expr {round($x / 0.005) * 0.005}] }
proc lay::um {x} { return [format %.3fum [g $x]] }
# Magic's commands must be called by their bare names (a "::" prefix defeats its
# dispatcher), so the helpers have names of their own.
proc lay::bx {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc lay::fill {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc lay::note {args} { variable report; lappend report [join $args " "] }

# A via cut area of 0.2 um with both metals grown to give the endcap enclosure on all
# sides (V1.c1, V2.c1, M2.c1, M3.c1 ask 0.05 um; a 0.3 um square gives 0.055 um).
proc lay::via {kind x y} {
    switch $kind {
        1 { set lo m1; set hi m2; set v via1 }
        2 { set lo m2; set hi m3; set v via2 }
    }
    fill $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    fill $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    fill $v  [expr {$x-0.1}]  [expr {$y-0.1}]  [expr {$x+0.1}]  [expr {$y+0.1}]
}

# The kit's ring draws 0.30 um of tap diffusion, which makes a thick-oxide strip of
# 0.84 um, under TGO.f (0.86 um). Widen the diffusion inwards to 0.35 um (outwards the
# n-well must still enclose the tap by 0.62 um, NW.e1) and the metal1 to 0.30 um,
# painting only beside the contacts so the generator's cuts stay untouched.
proc lay::ring_widen {x1 y1 x2 y2 dtype} {
    fill $dtype [expr {$x1-0.15}] [expr {$y1+0.08}] [expr {$x2+0.15}] [expr {$y1+0.20}]
    fill $dtype [expr {$x1-0.15}] [expr {$y2-0.08}] [expr {$x2+0.15}] [expr {$y2-0.20}]
    fill $dtype [expr {$x1+0.08}] [expr {$y1-0.15}] [expr {$x1+0.20}] [expr {$y2+0.15}]
    fill $dtype [expr {$x2-0.08}] [expr {$y1-0.15}] [expr {$x2-0.20}] [expr {$y2+0.15}]
    foreach s {1 -1} {
        fill m1 [expr {$x1-0.15}] [expr {$y1+$s*0.08}] [expr {$x2+0.15}] [expr {$y1+$s*0.15}]
        fill m1 [expr {$x1-0.15}] [expr {$y2+$s*0.08}] [expr {$x2+0.15}] [expr {$y2+$s*0.15}]
        fill m1 [expr {$x1+$s*0.08}] [expr {$y1-0.15}] [expr {$x1+$s*0.15}] [expr {$y2+0.15}]
        fill m1 [expr {$x2+$s*0.08}] [expr {$y1-0.15}] [expr {$x2+$s*0.15}] [expr {$y2+0.15}]
    }
}

# ---------------------------------------------------------------- device table
proc lay::read_sizes {file} {
    set devs [dict create]
    foreach r [ilma::csv_read $file] {
        set n [dict get $r dev]
        set nf [expr {int([dict get $r nf])}]
        set w [expr {double([dict get $r w])}]
        set l [expr {double([dict get $r l])}]
        if {$nf < 1 || $nf > 16} { error "$n: nf $nf out of range" }
        # the table gives W as the total over nf fingers of one device; a multiplier would
        # need its own units, which the plan does not draw
        if {[dict exists $r m] && [dict get $r m] ne "" && [dict get $r m] != 1} {
            error "$n: m=[dict get $r m], the layout draws m=1 only (put the width in w and nf)"
        }
        # the generator centres each finger on the origin, so half of W and L must fall
        # on the 5 nm grid: W per finger and L on 10 nm. A value off that grid is
        # snapped and reported; LVS then shows the difference instead of hiding it.
        set wf [expr {round($w / $nf / 0.01) * 0.01}]
        set ls [expr {round($l / 0.01) * 0.01}]
        if {abs($wf*$nf - $w) > 1e-6 || abs($ls - $l) > 1e-6} {
            puts "WARNING $n: w/nf=[expr {$w/$nf}] l=$l snapped to w/nf=$wf l=$ls (10 nm grid)"
        }
        dict set devs $n [dict create model [dict get $r model] wf $wf l $ls nf $nf \
            d [dict get $r d] g [dict get $r g] s [dict get $r s] b [dict get $r b]]
    }
    return $devs
}

# ---------------------------------------------------------------- unit cells
# A unit is one generator instance of 2 fingers (drain, source, drain: the source is
# shared) when the device has an even finger count, else of 1 finger. Both sides of a
# pair use the same unit cell, so their geometry is identical by construction.
proc lay::unit_cell {model wf l nfu} {
    variable cells
    set key [list $model $wf $l $nfu]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set pars [list w $wf l $l nf $nfu m 1 guard 0 viagate 0 viasrc 100 viadrn 100 \
                  conn_gates [expr {$nfu > 1}] topc 1 botc 1 doports 0]
    set p [sg13g2::${model}_check [magic::gencell_defaults $model sg13g2 $pars]]
    set name [magic::gencell_makecell sg13g2::$model {*}$p]
    # no generator labels: KLayout would name nets after them (D, S, G) and break the
    # strict pin comparison
    load $name
    select top cell
    catch {erase labels}
    dict set cells $key $name
    return $name
}

# geometry of one unit, relative to its centre, before any mirror
proc lay::unit_geom {wf l nfu} {
    set hw [expr {($nfu*$l + ($nfu-1)*0.38)/2.0 + 0.34}]
    set cols {}; set gates {}
    for {set k 0} {$k <= $nfu} {incr k} {
        lappend cols [list [expr {-$hw + 0.15 + $k*($l + 0.38)}] [expr {$k % 2 ? "s" : "d"}]]
    }
    for {set k 0} {$k < $nfu} {incr k} {
        lappend gates [expr {-$hw + 0.34 + $l/2.0 + $k*($l + 0.38)}]
    }
    return [dict create hw $hw cols $cols gates $gates]
}

proc lay::units_of {dev} {
    set nf [dict get $dev nf]
    if {$nf % 2 == 0} { return [list 2 [expr {$nf/2}]] }
    return [list 1 $nf]
}

# ---------------------------------------------------------------- row plan
# Slots left to right for a pair (a, b) with n units each: A B, B A, A B, ... For even n
# this is (A B B A) repeated, mirror symmetric with both centroids at the row centre; for
# odd n equal centroids cannot exist on one row and the last A B leaves half a unit pitch.
proc lay::pair_pattern {a b n} {
    set s {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2 == 0} { lappend s $a $b } else { lappend s $b $a }
    }
    return $s
}

# Rows top to bottom. up: the terminal whose nets ride in the band above the row.
proc lay::rows_plan {devs} {
    set plan {
        A {pair {M9 M10} side M0 up s}
        B {pair {M7 M8}  side {} up s}
        C {pair {M1 M2}  side {} up s}
        D {pair {M5 M6}  side {} up d}
        E {pair {M3 M4}  side {} up d}
    }
    set rows {}
    foreach {name spec} $plan {
        lassign [dict get $spec pair] a b
        foreach d [list $a $b {*}[dict get $spec side]] {
            if {![dict exists $devs $d]} { error "device $d missing from the size table" }
        }
        lassign [units_of [dict get $devs $a]] nfa na
        lassign [units_of [dict get $devs $b]] nfb nb
        if {$na != $nb} { error "pair $a/$b: unequal unit counts $na/$nb" }
        set slots [pair_pattern $a $b $na]
        foreach d [dict get $spec side] {
            lassign [units_of [dict get $devs $d]] nfd nd
            set left [expr {$nd / 2}]
            set slots [concat [lrepeat $left $d] $slots [lrepeat [expr {$nd - $left}] $d]]
        }
        set model [dict get $devs $a model]
        set rail [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
        dict set rows $name [dict create slots $slots up [dict get $spec up] model $model \
            rail $rail gtop [dict get $devs $a g] gbot [dict get $devs $b g]]
    }
    return $rows
}

# Trunk sides: the two halves of the circuit mirror each other about the vertical axis;
# shared nets are spread so the two sides carry about the same number of trunks.
# Order is inner to outer.
set lay::trunks_left  {f1 p1 outn inp tail vbp vdd vss}
set lay::trunks_right {f2 p2 outp inn vcp vcn cmfb vdd vss}
# pins leave the block at the top (PMOS side) or the bottom (NMOS side)
set lay::pin_top {vdd vbp vcp inp inn}
set lay::pin_bot {vss vcn cmfb outp outn}
# port order = the schematic subcircuit's pin order
set lay::pins {vdd vss inp inn outp outn vbp vcp vcn cmfb}
# tracks nearest the devices first: the high-impedance nodes get the shortest strips
set lay::track_order {outn outp f1 f2 p1 p2 tail vdd vss}

# ---------------------------------------------------------------- drawing
proc lay::draw {devs out} {
    variable fault
    set rows [rows_plan $devs]
    set gap_unit 0.60   ;# diffusion to diffusion between units: pSD/TGO merge, m1 0.18
    set gap_row  0.40   ;# between the routing extents of adjacent rows
    set pitch_tr 0.60   ;# metal3 tracks 0.3 wide, 0.3 apart
    set pitch_tk 0.90   ;# metal2 trunks 0.4 wide, 0.5 apart (wide-metal space 0.24)

    # -------- per row: units, widths, bands
    set R {}
    foreach name [dict keys $rows] {
        set row [dict get $rows $name]
        set units {}
        set wmax 0
        set slots [dict get $row slots]
        # one dummy at each end: the outer units see the same neighbour as the inner ones
        set first [lindex $slots 0]; set last [lindex $slots end]
        set slots [concat [list DUMMY:$first] $slots [list DUMMY:$last]]
        foreach s $slots {
            set dummy [string match DUMMY:* $s]
            set dn [expr {$dummy ? [string range $s 6 end] : $s}]
            set dev [dict get $devs $dn]
            lassign [units_of $dev] nfu nu
            set wf [dict get $dev wf]; set l [dict get $dev l]
            if {$dummy} { set nfu 1 }
            if {$fault eq "missize" && $dn eq "M1" && !$dummy} {
                # the input device drawn 20 % narrow in the layout only
                set wf [expr {round($wf * 0.8 / 0.01) * 0.01}]
            }
            set wmax [expr {max($wmax, $wf)}]
            lappend units [dict create dev $dn dummy $dummy wf $wf l $l nfu $nfu \
                model [dict get $dev model] geom [unit_geom $wf $l $nfu]]
        }
        # nets per band
        set up [dict get $row up]
        set topn {}; set botn {}
        foreach u $units {
            if {[dict get $u dummy]} continue
            set dev [dict get $devs [dict get $u dev]]
            set tn [dict get $dev $up]
            set bn [dict get $dev [expr {$up eq "s" ? "d" : "s"}]]
            if {$tn ni $topn} { lappend topn $tn }
            if {$bn ni $botn} { lappend botn $bn }
        }
        # dummies ride on the rail: in whichever band already carries it, else on top
        set rail [dict get $row rail]
        if {$rail ni $topn && $rail ni $botn} { lappend topn $rail }
        set topn [lsort -command [list lay::track_cmp] $topn]
        set botn [lsort -command [list lay::track_cmp] $botn]
        dict set R $name [dict merge $row [dict create units $units wmax $wmax \
            topn $topn botn $botn]]
    }

    # -------- x placement: each row centred on x = 0, mirrored about it
    set xmin 0; set xmax 0
    foreach name [dict keys $R] {
        set units [dict get $R $name units]
        set tot 0
        foreach u $units { set tot [expr {$tot + 2*[dict get $u geom hw]}] }
        set tot [expr {$tot + $gap_unit*([llength $units]-1)}]
        set x [expr {-$tot/2.0}]
        set x [g $x]
        set placed {}
        set i 0; set n [llength $units]
        foreach u $units {
            set hw [dict get $u geom hw]
            set cx [g [expr {$x + $hw}]]
            # right half mirrored so the row is symmetric about x = 0
            dict set u flip [expr {$i >= $n/2.0}]
            dict set u cx $cx
            lappend placed $u
            set x [expr {$cx + $hw + $gap_unit}]
            incr i
        }
        set xmin [expr {min($xmin, [dict get [lindex $placed 0] cx] - [dict get [lindex $placed 0] geom hw])}]
        set xmax [expr {max($xmax, [dict get [lindex $placed end] cx] + [dict get [lindex $placed end] geom hw])}]
        dict set R $name units $placed
    }

    # -------- y placement
    # above a row: gate pad (W/2+0.14..0.30), padded to W/2+0.45 when unused, gate track
    # centre W/2+0.90, metal3 tracks from W/2+0.45 at 0.6 pitch
    foreach name [dict keys $R] {
        set h [expr {[dict get $R $name wmax]/2.0}]
        set nt [llength [dict get $R $name topn]]
        set nb [llength [dict get $R $name botn]]
        dict set R $name ext_top [expr {$h + max(1.05, 0.45 + $pitch_tr*($nt-1) + 0.15)}]
        dict set R $name ext_bot [expr {$h + max(1.05, 0.45 + $pitch_tr*($nb-1) + 0.15)}]
    }
    set y 0.0
    set prev {}
    foreach name {A B C} {
        if {$prev ne ""} {
            set y [expr {$y - [dict get $R $prev ext_bot] - $gap_row - [dict get $R $name ext_top]}]
        }
        dict set R $name yc [g $y]
        set prev $name
    }
    # n+ ring bottom side between the PMOS and NMOS rows
    set ring_n_bot [g [expr {[dict get $R C yc] - [dict get $R C ext_bot] - 0.5}]]
    # NMOS diffusion 0.62 um outside the n-well (NW.d1); the well edge is 0.77 um
    # beyond the ring centre line
    set hD [expr {[dict get $R D wmax]/2.0}]
    set y [expr {min($ring_n_bot - 0.5 - [dict get $R D ext_top], $ring_n_bot - 0.77 - 0.62 - 0.10 - $hD)}]
    dict set R D yc [g $y]
    set y [expr {$y - [dict get $R D ext_bot] - $gap_row - [dict get $R E ext_top]}]
    dict set R E yc [g $y]
    set ring_n_top [g [expr {[dict get $R A yc] + [dict get $R A ext_top] + 0.5}]]

    # -------- trunk x positions
    variable trunks_left; variable trunks_right
    set TK {}
    set i 0
    foreach n $trunks_left {
        dict lappend TK $n [g [expr {$xmin - 1.0 - $i*$pitch_tk}]]
        incr i
    }
    set xl_out [expr {$xmin - 1.0 - ($i-1)*$pitch_tk}]
    set i 0
    foreach n $trunks_right {
        dict lappend TK $n [g [expr {$xmax + 1.0 + $i*$pitch_tk}]]
        incr i
    }
    set xr_out [expr {$xmax + 1.0 + ($i-1)*$pitch_tk}]
    # -------- place units and draw their local wiring
    load ota
    set conn {}     ;# net -> heights where a track meets its trunk
    set tracks {}   ;# {row band net} -> x of every strip on that metal3 track
    set trackY {}   ;# {row band net} -> height of that track
    set gtracks {}  ;# {row side} -> {height net x-of-every-gate-stub}
    set ucount 0
    foreach name [dict keys $R] {
        set row [dict get $R $name]
        set yc [dict get $row yc]
        set hmax [expr {[dict get $row wmax]/2.0}]
        set topn [dict get $row topn]; set botn [dict get $row botn]
        set gy_top [expr {$yc + $hmax + 0.90}]
        set gy_bot [expr {$yc - $hmax - 0.90}]
        dict set gtracks [list $name top] [list $gy_top [dict get $row gtop] {}]
        dict set gtracks [list $name bot] [list $gy_bot [dict get $row gbot] {}]
        foreach u [dict get $row units] {
            set cell [unit_cell [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nfu]]
            load ota
            set cx [dict get $u cx]
            set flip [dict get $u flip]

            if {$flip} {
                set inst [getcell $cell h child 0 0 parent [um $cx] [um $yc]]
            } else {
                set inst [getcell $cell child 0 0 parent [um $cx] [um $yc]]
            }
            set iname [expr {[dict get $u dummy] ? "DUM" : [dict get $u dev]}]_u[incr ucount]
            if {![catch {identify $iname}]} { set inst $iname }
            variable insts
            lappend insts $inst
            set h [expr {[dict get $u wf]/2.0}]
            set l [dict get $u l]
            set sgn [expr {$flip ? -1 : 1}]
            if {[dict get $u dummy]} {
                set rail [dict get $row rail]
                set dn $rail; set sn $rail; set gn $rail
            } else {
                set dev [dict get $devs [dict get $u dev]]
                set dn [dict get $dev d]; set sn [dict get $dev s]; set gn [dict get $dev g]
            }
            # source/drain strips to their band tracks
            foreach c [dict get $u geom cols] {
                lassign $c dx t
                set x [expr {$cx + $sgn*$dx}]
                set net [expr {$t eq "d" ? $dn : $sn}]
                if {$net in $topn} {
                    set k [lsearch $topn $net]
                    set ty [expr {$yc + $hmax + 0.45 + 0.60*$k}]
                    fill m2 [expr {$x-0.1}] [expr {$yc + $h - 0.03}] [expr {$x+0.1}] [expr {$ty+0.15}]
                    set band top
                } else {
                    set k [lsearch $botn $net]
                    set ty [expr {$yc - $hmax - 0.45 - 0.60*$k}]
                    fill m2 [expr {$x-0.1}] [expr {$yc - $h + 0.03}] [expr {$x+0.1}] [expr {$ty-0.15}]
                    set band bot
                }
                fill via2 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
                dict lappend tracks [list $name $band $net] $x
                dict set trackY [list $name $band $net] $ty
            }
            # gates
            set gxs {}
            foreach gx [dict get $u geom gates] { lappend gxs [expr {$cx + $sgn*$gx}] }
            set pw [expr {($l - 0.04)/2.0}]
            foreach side {top bot} s {1 -1} gy [list $gy_top $gy_bot] {
                set pad_in [expr {$yc + $s*($h + 0.14)}]
                if {[dict get $u dummy]} {
                    # dummy gate tied to its own outer strip (the rail) inside the unit
                    continue
                }
                lassign [dict get $gtracks [list $name $side]] _ tnet txs
                if {$gn eq $tnet} {
                    foreach gx $gxs {
                        fill m1 [expr {$gx-0.15}] $pad_in [expr {$gx+0.15}] [expr {$gy + $s*0.15}]
                        lappend txs $gx
                    }
                    dict set gtracks [list $name $side] [list $gy $tnet $txs]
                } elseif {[dict get $u nfu] == 1} {
                    # unused single-finger pad: alone it is below the metal1 area rule
                    foreach gx $gxs {
                        fill m1 [expr {$gx-$pw}] $pad_in [expr {$gx+$pw}] [expr {$yc + $s*($h+0.45)}]
                    }
                }
            }
            if {[dict get $u dummy]} {
                # gate pads (top and bottom) joined to the outer strip, which rides to the rail
                set hw [dict get $u geom hw]
                set xo [expr {$cx - $sgn*$hw}]          ;# outer diffusion edge
                set xs [expr {$xo + $sgn*0.30}]         ;# inner edge of the outer strip metal1
                foreach s {1 -1} {
                    set gx [lindex $gxs 0]
                    fill m1 $xo [expr {$yc + $s*($h - 0.30)}] $xs [expr {$yc + $s*($h + 0.30)}]
                    fill m1 $xo [expr {$yc + $s*($h + 0.14)}] [expr {$gx + $sgn*$pw}] [expr {$yc + $s*($h + 0.30)}]
                }
            }
        }
    }

    # -------- metal3 tracks (source/drain bands) to their trunks
    dict for {key xs} $tracks {
        lassign $key name band net
        set ty [dict get $trackY $key]
        if {![dict exists $TK $net]} { error "net $net has no trunk" }
        set ends $xs
        foreach tx [dict get $TK $net] { lappend ends $tx }
        set x1 [expr {min([tcl::mathfunc::min {*}$ends])}]
        set x2 [expr {max([tcl::mathfunc::max {*}$ends])}]
        fill m3 [expr {$x1-0.15}] [expr {$ty-0.15}] [expr {$x2+0.15}] [expr {$ty+0.15}]
        foreach tx [dict get $TK $net] {
            if {$fault eq "open" && $net eq "cmfb"} continue
            via 2 $tx $ty
            dict lappend conn $net $ty
        }
    }
    # -------- metal1 gate tracks to their trunks
    dict for {key v} $gtracks {
        lassign $v gy net xs
        if {![llength $xs]} continue
        set ends $xs
        foreach tx [dict get $TK $net] { lappend ends $tx }
        set x1 [tcl::mathfunc::min {*}$ends]
        set x2 [tcl::mathfunc::max {*}$ends]
        fill m1 [expr {$x1-0.15}] [expr {$gy-0.15}] [expr {$x2+0.15}] [expr {$gy+0.15}]
        foreach tx [dict get $TK $net] {
            # the planted open: the CMFB gates lose their way to the pin
            if {$fault eq "open" && $net eq "cmfb"} continue
            via 1 $tx $gy
            dict lappend conn $net $gy
        }
    }

    # -------- rings
    set xr1 [expr {$xl_out - 0.20 - 0.60}]
    set xr2 [expr {$xr_out + 0.20 + 0.60}]
    bx $xr1 $ring_n_bot $xr2 $ring_n_top
    sg13g2::hvnwell_draw
    ring_widen $xr1 $ring_n_bot $xr2 $ring_n_top hvnsd
    # p+ ring 1 um outside the n-well (which reaches 0.77 um beyond the n+ ring line)
    set yE [dict get $R E yc]
    set pb [g [expr {$yE - [dict get $R E ext_bot] - 0.7}]]
    set pt [g [expr {$ring_n_top + 0.77 + 1.0}]]
    set pl [g [expr {$xr1 - 0.77 - 1.0}]]
    set pr [g [expr {$xr2 + 0.77 + 1.0}]]
    bx $pl $pb $pr $pt
    sg13g2::hvsubconn_guard_draw
    ring_widen $pl $pb $pr $pt hvpsd
    dict lappend conn vdd $ring_n_top
    dict lappend conn vss $pb

    # -------- trunks, ring taps, pins
    variable pin_top; variable pin_bot
    set ytop [expr {$pt + 1.0}]
    set ybot [expr {$pb - 1.0}]
    dict for {net xs} $TK {
        if {![dict exists $conn $net]} {
            if {$fault eq "open" && $net eq "cmfb"} {
                set ys {}
            } else { error "trunk $net connects to nothing" }
        } else { set ys [dict get $conn $net] }
        if {$net in $pin_top} { lappend ys $ytop }
        if {$net in $pin_bot} { lappend ys $ybot }
        if {![llength $ys]} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        dict set span $net [list $y1 $y2]
        foreach x $xs {
            fill m2 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
        }
    }
    foreach x [dict get $TK vdd] { via 1 $x $ring_n_top }
    foreach x [dict get $TK vss] { via 1 $x $pb }
    if {$fault eq "spacing"} {
        # a metal2 bump on one trunk reaching 0.10 um from its neighbour (M2.b asks
        # 0.21 um): the first pair of neighbouring left trunks that run side by side
        variable trunks_left
        set done 0
        foreach a [lrange $trunks_left 0 end-1] b [lrange $trunks_left 1 end] {
            lassign [dict get $span $a] a1 a2
            lassign [dict get $span $b] b1 b2
            set o1 [expr {max($a1,$b1)}]; set o2 [expr {min($a2,$b2)}]
            if {$o2 - $o1 < 1.5} continue
            set xa [lindex [dict get $TK $a] 0]; set xb [lindex [dict get $TK $b] 0]
            set ym [expr {($o1 + $o2)/2.0}]
            # trunks on the left run outwards to smaller x
            fill m2 [expr {$xa-0.2}] [expr {$ym-0.5}] [expr {$xb+0.2+0.10}] [expr {$ym+0.5}]
            note "fault spacing: metal2 bump from $a to 0.10 um of $b at y=[format %.3f $ym]"
            set done 1
            break
        }
        if {!$done} { error "spacing fault: no two neighbouring trunks run side by side" }
    }
    if {$fault eq "short"} {
        # metal2 bridge between the neighbouring vcn and cmfb trunks where both run
        set a [lindex [dict get $TK vcn] 0]; set b [lindex [dict get $TK cmfb] 0]
        lassign [dict get $span vcn] a1 a2
        lassign [dict get $span cmfb] b1 b2
        set yb [expr {(max($a1,$b1) + min($a2,$b2))/2.0}]
        fill m2 $a [expr {$yb-0.2}] $b [expr {$yb+0.2}]
        note "fault short: metal2 bridge vcn-cmfb at y=[format %.3f $yb]"
    }
    variable pins
    set idx 0
    foreach net $pins {
        incr idx
        set x [lindex [dict get $TK $net] 0]
        set yl [expr {$net in $pin_top ? $ytop : $ybot}]
        bx [expr {$x-0.2}] [expr {$yl-0.2}] [expr {$x+0.2}] [expr {$yl+0.2}]
        label $net c m2
        select area label
        port make $idx
        if {$net eq "vdd"} { port use power; port class inout }
        if {$net eq "vss"} { port use ground; port class inout }
    }
    # internal nets named on their trunks: the extracted netlists then say tail, f1, ...
    # instead of coordinates, and LVS pairs them by name as well as by topology
    dict for {net xs} $TK {
        if {$net in $pins || ![dict exists $span $net]} continue
        lassign [dict get $span $net] y1 y2
        set x [lindex $xs 0]
        set ym [expr {($y1 + $y2)/2.0}]
        bx [expr {$x-0.2}] [expr {$ym-0.2}] [expr {$x+0.2}] [expr {$ym+0.2}]
        label $net c m2
    }
    select clear
    if {$fault eq "open"} { note "fault open: cmfb gate tracks left without their vias to the cmfb trunk" }
    if {$fault eq "missize"} { note "fault missize: M1 drawn with W per finger x0.8" }

    foreach name [dict keys $R] {
        set s {}
        foreach u [dict get $R $name units] {
            lappend s [expr {[dict get $u dummy] ? "d" : [dict get $u dev]}]
        }
        note "row $name y=[format %.3f [dict get $R $name yc]] wmax=[dict get $R $name wmax] units: $s top: [dict get $R $name topn] bot: [dict get $R $name botn]"
    }
    return $R
}

proc lay::track_cmp {a b} {
    variable track_order
    set ia [lsearch $track_order $a]; set ib [lsearch $track_order $b]
    if {$ia < 0} { set ia 99 }
    if {$ib < 0} { set ib 99 }
    return [expr {$ia - $ib}]
}

# ---------------------------------------------------------------- main
proc lay::main {} {
    variable fault
    variable report
    set root [ilma::root]
    set fault [env ILMA_FAULT none]
    if {$fault ni {none spacing missize open short}} { error "unknown ILMA_FAULT $fault" }
    set def [expr {$fault eq "none" ? [file join $root build ota] : [file join $root build run layout_fault_$fault]}]
    set out [file normalize [env ILMA_OUT $def]]
    if {$fault ne "none" && $out eq [file normalize [file join $root build ota]]} {
        error "a fault run must not write into build/ota"
    }
    set sizes [env ILMA_SIZES [file join $root ota ota_sizes.csv]]
    file mkdir $out
    # stale cells would be reloaded by 'load'; every run starts from an empty folder
    foreach f [glob -nocomplain -directory $out *.mag *.gds] { file delete $f }
    cd $out
    # fixed seed for anything Magic randomises on output
    random seed 20250601
    snap internal
    set devs [read_sizes $sizes]
    load ota
    lay::draw $devs $out
    load ota
    select top cell
    # extent of the drawn layers (the GDS adds the thick-oxide margin around the rings)
    lassign [box values] x1 y1 x2 y2
    note "cell ota bbox_um [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2]"
    note "area_um [format %.2f [expr {$x2-$x1}]] x [format %.2f [expr {$y2-$y1}]] = [format %.0f [expr {($x2-$x1)*($y2-$y1)}]] um2"
    # Magic's own DRC over the whole hierarchy
    drc on
    drc check
    drc catchup
    set mdrc [drc list count total]
    # a plain count of error tiles (older Magic returns {cell count} pairs)
    set n 0
    foreach c $mdrc { incr n [lindex $c end] }
    puts "magic_drc_count $n"
    note "magic_drc_count $n"
    if {$n} {
        foreach {why boxes} [drc listall why] { note "magic_drc: $why ([llength $boxes] tiles)" }
    }
    variable cells
    variable insts
    writeall force ota {*}[dict values $cells]
    # The GDS is written from the cell flattened in place (after ota.mag is saved, and
    # never saved again): implants, thick oxide and wells of neighbouring units then
    # merge as on the chip, and sign-off sees one cell, no black box.
    load ota
    foreach i $insts { flatten -doinplace $i }
    # zero modification dates: two runs on one table differ only in the access-time
    # fields Magic stamps into the library and structure headers
    gds nodatestamp yes
    gds write ota.gds
    set fh [open layout.txt w]
    puts $fh "fault $fault"
    puts $fh "sizes [file normalize $sizes]"
    puts $fh [join $report \n]
    close $fh
    puts [join $report \n]
}

if {[catch {lay::main} msg opts]} {
    puts stderr "ota_layout: $msg"
    puts stderr [dict get $opts -errorinfo]
    exit 1
}
quit -noprompt
