# Shared procedures of the OTA's Magic layout scripts (ota_layout.tcl = ota_core,
# ota_bias_layout.tcl, ota_cmfb_layout.tcl, ota_top_layout.tcl). Sourced inside Magic;
# signoff.tcl sources it from tclsh too, for the pin lists only (nothing here runs a
# Magic command at load time).
#
# A cell is a "block": rows of unit transistors drawn by the kit's generator (PMOS rows
# in one n-well under an n+ ring, NMOS rows below), optionally a row of MIM capacitors
# at the bottom, everything inside a p+ ring. Routing is a crossbar: source/drain strips
# rise in metal2 to metal3 tracks above or below their row, gates meet metal1 tracks,
# capacitor plates come down in metal4 to metal3 tracks, and every net leaves on a
# metal2 trunk at the side of the block, so no two nets share a layer at a crossing and
# the geometry stays correct whatever sizes the table holds.

namespace eval lay {
    variable units {}      ;# unit key -> cell name
    variable report {}
    # port order of each cell = the schematic subcircuit's pin order
    variable cellpins {
        ota_core {vdd vss inp inn outp outn vbp vcp vcn cmfb}
        ota_bias {vdd vss iref vbp vcp vcn vbn}
        ota_cmfb {vdd vss outp outn cmfb vbn vocm phi1 phi1b phi2 phi2b}
        ota      {vdd vss inp inn outp outn iref vocm phi1 phi1b phi2 phi2b}
    }
    # nets that run between the cells inside the top
    variable topnets {vbp vcp vcn vbn cmfb}
    # drawing pitches (um)
    variable gap_unit 0.60   ;# diffusion to diffusion between units: pSD/TGO merge, m1 0.18
    variable gap_row  0.40   ;# between the routing extents of adjacent rows
    variable pitch_tr 0.60   ;# metal3 tracks 0.3 wide, 0.3 apart
    variable pitch_tk 0.60   ;# metal2 trunks 0.3 wide (a via pad), 0.3 apart (M2.b 0.21)
    variable tw 0.30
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
proc lay::fmt {x} { return [format %.3f $x] }

# A via cut area of 0.2 um with both metals grown to give the endcap enclosure on all
# sides (V1.c1 .. V4 ask 0.05 um; a 0.3 um square gives 0.055 um).
proc lay::via {kind x y} {
    set lo [lindex {- m1 m2 m3 m4} $kind]
    set hi [lindex {- m2 m3 m4 m5} $kind]
    fill $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    fill $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    fill via$kind [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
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
# Rows of one cell of the size table. MOS: W per finger exact on the 5 nm grid (the
# generator centres each finger, so it can only draw widths on 10 nm: a width in
# between is drawn 5 nm wider and trimmed, see unit_cell); L on 10 nm (the gate is
# centred too). A value off those grids is snapped and reported; LVS then shows the
# difference instead of hiding it. Capacitors: W and L on 10 nm for the same reason.
proc lay::read_sizes {cell file} {
    set devs [dict create]
    foreach r [ota::cell_rows $cell $file] {
        set n [dict get $r dev]
        set model [dict get $r model]
        set w [expr {double([dict get $r w])}]
        set l [expr {double([dict get $r l])}]
        set nf [expr {int([dict get $r nf])}]
        if {[dict get $r m] != 1} {
            error "$n: m=[dict get $r m], the layout draws m=1 only (put the width in w and nf)"
        }
        if {$model eq "cap_cmim"} {
            set ws [expr {round($w / 0.01) * 0.01}]
            set ls [expr {round($l / 0.01) * 0.01}]
            if {abs($ws - $w) > 1e-6 || abs($ls - $l) > 1e-6} {
                puts "WARNING $n: w=$w l=$l snapped to w=$ws l=$ls (10 nm grid)"
            }
            dict set devs $n [dict create model $model w $ws l $ls d [dict get $r d] s [dict get $r s]]
            continue
        }
        if {$nf > 64} { error "$n: nf $nf, more than 64 fingers is not a plan this layout draws" }
        set wf [expr {round($w / $nf / 0.005) * 0.005}]
        set ls [expr {round($l / 0.01) * 0.01}]
        if {abs($wf*$nf - $w) > 1e-6 || abs($ls - $l) > 1e-6} {
            puts "WARNING $n: w/nf=[expr {$w/$nf}] l=$l snapped to w/nf=$wf l=$ls (5 nm W, 10 nm L)"
            note "snapped $n: w/nf=[expr {$w/$nf}] l=$l drawn as w/nf=$wf l=$ls"
        }
        set rail [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
        if {[dict get $r b] ne $rail} {
            error "$n: bulk [dict get $r b]; the rings tie every [string range $model 5 end] bulk to $rail"
        }
        dict set devs $n [dict create model $model wf $wf l $ls nf $nf \
            d [dict get $r d] g [dict get $r g] s [dict get $r s] b [dict get $r b]]
    }
    return $devs
}

proc lay::need {devs args} {
    foreach d $args {
        if {![dict exists $devs $d]} { error "device $d missing from the size table" }
    }
}

# ---------------------------------------------------------------- unit cells
# Deterministic names (the generator's are random): every cell script of one layout
# run then refers to the same unit by the same name, and two scripts that generate the
# same unit write the same file.
proc lay::nm {x} { return [expr {round($x * 1000)}] }

# the finger width the generator draws: wf, or 5 nm more when wf is off its 10 nm grid
proc lay::wgen {wf} {
    set w [expr {round($wf / 0.01) * 0.01}]
    if {$w < $wf - 1e-9} { set w [expr {$w + 0.01}] }
    return $w
}

# A unit is one generator instance of 2 fingers (drain, source, drain: the source is
# shared) when the device has an even finger count, else of 1 finger. Both sides of a
# pair use the same unit cell, so their geometry is identical by construction.
proc lay::unit_cell {model wf l nfu} {
    variable units
    set key [list $model $wf $l $nfu]
    if {[dict exists $units $key]} { return [dict get $units $key] }
    set wgen [wgen $wf]
    set pars [list w $wgen l $l nf $nfu m 1 guard 0 viagate 0 viasrc 100 viadrn 100 \
                  conn_gates [expr {$nfu > 1}] topc 1 botc 1 doports 0]
    set p [sg13g2::${model}_check [magic::gencell_defaults $model sg13g2 $pars]]
    set gen [magic::gencell_makecell sg13g2::$model {*}$p]
    set name "u_[string range $model 5 end]_w[nm $wf]_l[nm $l]_f$nfu"
    cellname rename $gen $name
    load $name
    select top cell
    # no generator labels: KLayout would name nets after them (D, S, G) and break the
    # strict pin comparison
    catch {erase labels}
    if {$wgen - $wf > 1e-9} { trim_width $model $wgen $wf $l $nfu }
    pad_columns $wgen $l $nfu
    dict set units $key $name
    return $name
}

# Cuts the generated channel from wgen down to wf (5 nm) at the top edge: diffusion and
# channel lose the strip, the gate keeps its poly there, and the contact strips lose
# the same 5 nm so that their diffusion enclosure (Cnt.c) stays as the generator drew it.
proc lay::trim_width {model wgen wf l nfu} {
    set d [expr {$model eq "sg13_hv_pmos" ? "hvpdiff" : "hvndiff"}]
    set ch [expr {$model eq "sg13_hv_pmos" ? "hvpmos" : "hvnmos"}]
    set cc ${d}c
    set cut [expr {$wgen - $wf}]
    set top [expr {$wgen / 2.0}]
    set geo [unit_geom $wgen $l $nfu]
    set hw [dict get $geo hw]
    select clear
    bx [expr {-$hw}] [expr {-$top}] $hw $top
    select area $cc
    lassign [select bbox] - - - ctop
    select clear
    bx [expr {-$hw-0.01}] [expr {$top-$cut}] [expr {$hw+0.01}] $top
    erase $d
    erase $ch
    foreach gx [dict get $geo gates] {
        fill poly [expr {$gx-$l/2.0}] [expr {$top-$cut}] [expr {$gx+$l/2.0}] $top
    }
    foreach c [dict get $geo cols] {
        set x [lindex $c 0]
        # erasing the contact takes its metal1 along: paint the metal back
        bx [expr {$x-0.08}] [expr {$ctop-$cut}] [expr {$x+0.08}] $ctop
        erase $cc
        paint $d
        paint m1
    }
}

# On a narrow device the generator's metal1 over each source/drain contact is the
# via1 landing, 0.30 by 0.21 um, under the metal1 area rule (M1.d, 0.09 um2): widen it
# towards the next column, leaving them 0.2 um apart at the kit's shortest gate.
proc lay::pad_columns {wgen l nfu} {
    set hm [expr {max($wgen - 0.14, 0.21)}]
    if {$hm * 0.30 >= 0.092} return
    set e [expr {ceil((0.092 / $hm - 0.30) / 0.005) * 0.005}]
    set gap [expr {$l + 0.38 - 0.30 - 2*$e}]
    if {$gap < 0.18} { error "unit w=$wgen l=$l: no room to pad its metal1 to the area rule" }
    set geo [unit_geom $wgen $l $nfu]
    set k 0
    foreach c [dict get $geo cols] {
        set x [lindex $c 0]
        # towards the next column to the right, the last one towards the left
        set s [expr {$k < $nfu ? 1 : -1}]
        fill m1 [expr {$x + $s*0.15}] [expr {-$hm/2.0}] [expr {$x + $s*(0.15 + $e)}] [expr {$hm/2.0}]
        incr k
    }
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
proc lay::nunits {devs d} { return [lindex [units_of [dict get $devs $d]] 1] }

# A MIM capacitor from the kit's generator: bottom plate (Metal5) w+1.2 by l+1.2, the
# top plate (TopMetal1 over Vmim) w-0.4 by l-0.4, all centred on the origin.
proc lay::cap_cell {w l} {
    variable units
    set key [list cap_cmim $w $l]
    if {[dict exists $units $key]} { return [dict get $units $key] }
    set p [sg13g2::cap_cmim_check [magic::gencell_defaults cap_cmim sg13g2 [list w $w l $l doports 0]]]
    set gen [magic::gencell_makecell sg13g2::cap_cmim {*}$p]
    set name "u_cmim_w[nm $w]_l[nm $l]"
    cellname rename $gen $name
    load $name
    select top cell
    catch {erase labels}
    dict set units $key $name
    return $name
}

# ---------------------------------------------------------------- slot patterns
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

# A pair spread over several rows: each row gets its share of units, and every other
# row starts with the other device, so the centroids meet in two dimensions.
proc lay::pair_rows {a b n nrows} {
    set rows {}
    set left $n
    for {set r 0} {$r < $nrows} {incr r} {
        set k [expr {int(ceil(double($left) / ($nrows - $r)))}]
        lappend rows [expr {$r % 2 ? [pair_pattern $b $a $k] : [pair_pattern $a $b $k]}]
        incr left -$k
    }
    return $rows
}

# A list mirrored about the row centre: {a b c} -> a b c c b a
proc lay::mirror {l} { return [concat $l [lreverse $l]] }

# A group of devices mirrored about the row centre, the first device in the middle and
# the others outwards, each with half its units on either side; a device with an odd
# count puts its extra unit on the right, the next odd one on the left, and so on, so
# the row stays as balanced as the counts allow.
proc lay::group_slots {devs group} {
    set left {}; set right {}
    set odd 0
    foreach d $group {
        set n [nunits $devs $d]
        set nl [expr {$n / 2}]
        set nr [expr {$n - $nl}]
        if {$n % 2} {
            if {$odd % 2} { incr nl; incr nr -1 }
            incr odd
        }
        set left [concat [lrepeat $nl $d] $left]
        set right [concat $right [lrepeat $nr $d]]
    }
    return [concat $left $right]
}

# estimated drawn width of a slot list (um), for choosing how many rows a group takes
proc lay::slots_width {devs slots} {
    variable gap_unit
    set w 0
    foreach d $slots {
        lassign [units_of [dict get $devs $d]] nfu
        set l [dict get $devs $d l]
        set w [expr {$w + $nfu*$l + ($nfu-1)*0.38 + 0.68 + $gap_unit}]
    }
    return $w
}

# estimated drawn width of a row (um): its slots and the single-finger dummies at its
# two ends, as lay::block draws them
proc lay::row_width {devs slots} {
    variable gap_unit
    set w [slots_width $devs $slots]
    foreach d [list [lindex $slots 0] [lindex $slots end]] {
        set w [expr {$w + [dict get $devs $d l] + 0.68 + $gap_unit}]
    }
    return [expr {$w - $gap_unit}]
}

# estimated width (um) that a block adds beside its widest row: per side the gap to the
# first trunk, the trunks, the n+ ring and the p+ ring
proc lay::side_width {nleft nright} {
    variable pitch_tk; variable tw
    set one [expr {1.0 + $tw/2.0 + 0.6 + 0.77 + 1.0 + 0.35}]
    return [expr {2*$one + ($nleft + $nright - 2)*$pitch_tk}]
}

# The width of the row of cells below the core in the top (ota_bias, a 2 um gap,
# ota_cmfb), from their reports in the current folder when they are there ("" if not):
# the core then takes a shape that fills the top's width instead of leaving a strip
# empty beside it.
proc lay::lower_width {} {
    set w 2.0
    foreach c {ota_bias ota_cmfb} {
        if {![file exists layout_$c.txt]} { return "" }
        if {![regexp -line {^area_um (\S+) x} [ilma::slurp layout_$c.txt] -> a]} { return "" }
        set w [expr {$w + $a}]
    }
    return $w
}

# half the units of d at each end of a slot list
proc lay::flank {slots d n} {
    set left [expr {$n / 2}]
    return [concat [lrepeat $left $d] $slots [lrepeat [expr {$n - $left}] $d]]
}

# ---------------------------------------------------------------- the block
# spec keys:
#   cell          name of the cell being drawn (loaded by the caller)
#   devs          lay::read_sizes of the cell
#   rows          list of {name N slots {...} up s|d gtop {nets} gbot {nets}}, top to
#                 bottom, PMOS rows first; a device's gate meets every gate track of its
#                 row that carries its gate net
#   caps          up to two rows of capacitor names, each left to right (right half
#                 mirrored): the first row's plates rise to a band of tracks above it,
#                 the second row's (below the first) come down to a band below it
#   trunks_left, trunks_right   trunk nets, inner to outer (vdd vss outermost)
#   pin_top, pin_bot            nets that leave at the top / bottom edge
#   track_order   nets nearest the devices first
# Returns a dict: pins {net {{x y side} ...}} (every place a pin leaves the block) and
# insts (the unit instances, which lay::finish flattens for the GDS).
# A metal3 track at height ty from the strips at xs to every trunk of its net, with a
# via2 on each trunk; the trunks' heights go to conn.
proc lay::track_to_trunks {net xs ty TK connvar} {
    upvar $connvar conn
    if {![dict exists $TK $net]} { error "net $net has no trunk" }
    set ends [concat $xs [dict get $TK $net]]
    fill m3 [expr {[tcl::mathfunc::min {*}$ends]-0.15}] [expr {$ty-0.15}] \
        [expr {[tcl::mathfunc::max {*}$ends]+0.15}] [expr {$ty+0.15}]
    foreach tx [dict get $TK $net] {
        via 2 $tx $ty
        dict lappend conn $net $ty
    }
}

proc lay::block {spec} {
    variable gap_unit; variable gap_row; variable pitch_tr; variable pitch_tk; variable tw
    set th [expr {$tw/2.0}]
    set cell [dict get $spec cell]
    set devs [dict get $spec devs]
    if {![dict exists $spec caps]} { dict set spec caps {} }
    set track_order [dict get $spec track_order]

    # -------- per row: units, widths, bands
    set R {}
    set nprow 0
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        set slots [dict get $row slots]
        set model [dict get $devs [lindex $slots 0] model]
        set rail [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
        if {$model eq "sg13_hv_pmos"} {
            if {$nprow < 0} { error "row $name: PMOS rows must come before the NMOS rows" }
            incr nprow
        } elseif {$nprow >= 0} {
            set npmos $nprow
            set nprow -1
        }
        # one dummy at each end: the outer units see the same neighbour as the inner ones
        set slots [concat [list DUMMY:[lindex $slots 0]] $slots [list DUMMY:[lindex $slots end]]]
        set units {}
        set wmax 0
        foreach s $slots {
            set dummy [string match DUMMY:* $s]
            set dn [expr {$dummy ? [string range $s 6 end] : $s}]
            set dev [dict get $devs $dn]
            if {[dict get $dev model] ne $model} { error "row $name mixes NMOS and PMOS ($dn)" }
            lassign [units_of $dev] nfu nu
            set wf [dict get $dev wf]; set l [dict get $dev l]
            if {$dummy} { set nfu 1 }
            # the drawn (generator) width sets the geometry; a trimmed unit is 5 nm less
            set wgen [wgen $wf]
            set wmax [expr {max($wmax, $wgen)}]
            lappend units [dict create dev $dn dummy $dummy wf $wf wgen $wgen l $l nfu $nfu \
                model $model geom [unit_geom $wgen $l $nfu]]
        }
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
        if {$rail ni $topn && $rail ni $botn} { lappend topn $rail }
        set topn [lsort -command [list lay::track_cmp $track_order] $topn]
        set botn [lsort -command [list lay::track_cmp $track_order] $botn]
        dict set R $name [dict create units $units wmax $wmax topn $topn botn $botn \
            model $model rail $rail gtop [dict get $row gtop] gbot [dict get $row gbot]]
    }
    if {$nprow > 0} { error "$cell: no NMOS row" }
    if {$npmos == 0} { error "$cell: no PMOS row" }
    set names [dict keys $R]
    set prow [lrange $names 0 [expr {$npmos-1}]]
    set nrow [lrange $names $npmos end]

    # -------- x placement: each row centred on x = 0, mirrored about it
    set xmin 0; set xmax 0
    foreach name $names {
        set units [dict get $R $name units]
        set tot 0
        foreach u $units { set tot [expr {$tot + 2*[dict get $u geom hw]}] }
        set tot [expr {$tot + $gap_unit*([llength $units]-1)}]
        set x [g [expr {-$tot/2.0}]]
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
    # capacitors: bottom plates side by side, each row centred, right half mirrored
    set C {}
    set caps [dict get $spec caps]
    if {[llength $caps] > 2} { error "$cell: at most two rows of capacitors" }
    set gap_cap 1.0
    set ci 0
    foreach crow $caps {
        set tot [expr {$gap_cap * ([llength $crow] - 1)}]
        foreach c $crow {
            if {[dict get $devs $c model] ne "cap_cmim"} { error "$c is not a capacitor" }
            set tot [expr {$tot + [dict get $devs $c w] + 1.2}]
        }
        set x [g [expr {-$tot/2.0}]]
        set i 0
        foreach c $crow {
            set wp [expr {[dict get $devs $c w] + 1.2}]
            set cx [g [expr {$x + $wp/2.0}]]
            dict set C $c [dict create cx $cx flip [expr {$i >= [llength $crow]/2.0}] \
                w [dict get $devs $c w] l [dict get $devs $c l] crow $ci dir [expr {$ci ? -1 : 1}] \
                top [dict get $devs $c d] bot [dict get $devs $c s]]
            set x [expr {$cx + $wp/2.0 + $gap_cap}]
            incr i
        }
        set xmin [expr {min($xmin, -$tot/2.0)}]
        set xmax [expr {max($xmax, $tot/2.0)}]
        incr ci
    }

    # -------- y placement
    # above a row: gate pad (W/2+0.14..0.30), padded to W/2+0.45 when unused, gate track
    # centre W/2+0.90, metal3 tracks from W/2+0.45 at 0.6 pitch
    foreach name $names {
        set h [expr {[dict get $R $name wmax]/2.0}]
        set nt [llength [dict get $R $name topn]]
        set nb [llength [dict get $R $name botn]]
        dict set R $name ext_top [expr {$h + max(1.05, 0.45 + $pitch_tr*($nt-1) + 0.15)}]
        dict set R $name ext_bot [expr {$h + max(1.05, 0.45 + $pitch_tr*($nb-1) + 0.15)}]
    }
    set y 0.0
    set prev {}
    foreach name $prow {
        if {$prev ne ""} {
            set y [expr {$y - [dict get $R $prev ext_bot] - $gap_row - [dict get $R $name ext_top]}]
        }
        dict set R $name yc [g $y]
        set prev $name
    }
    set lastp [lindex $prow end]
    # n+ ring bottom side between the PMOS and NMOS rows
    set ring_n_bot [g [expr {[dict get $R $lastp yc] - [dict get $R $lastp ext_bot] - 0.5}]]
    set ring_n_top [g [expr {[dict get $R [lindex $prow 0] yc] + [dict get $R [lindex $prow 0] ext_top] + 0.5}]]
    # NMOS diffusion 0.62 um outside the n-well (NW.d1); the well edge is 0.77 um
    # beyond the ring centre line
    # A p+ bar across the block just below the n-well, joined to the p+ ring at both
    # ends (one tap region with two holes), and one more above any NMOS row whose
    # diffusion would lie wholly more than 18 um from both the tap above it and the
    # ring below: the latch-up rule LU.b wants every NMOS diffusion within 20 um of a
    # substrate tie, and the ring's sides are far from the middle of a wide row.
    set barat {}
    while 1 {
        set pbars {}
        set ybar [g [expr {$ring_n_bot - 0.77 - 0.62 - 0.30}]]
        lappend pbars $ybar
        set y [expr {$ybar - 0.20 - $gap_row}]
        set tapabove {}
        foreach name $nrow {
            if {$name in $barat} {
                set ybar [g [expr {$y - 0.20}]]
                lappend pbars $ybar
                set y [expr {$ybar - 0.20 - $gap_row}]
            }
            set yc [g [expr {$y - [dict get $R $name ext_top]}]]
            dict set R $name yc $yc
            dict set tapabove $name $ybar
            set y [expr {$yc - [dict get $R $name ext_bot] - $gap_row}]
        }
        set ybottom [expr {$y + $gap_row}]
        set more {}
        foreach name $nrow {
            set hN [expr {[dict get $R $name wmax]/2.0}]
            set yc [dict get $R $name yc]
            set far_up [expr {[dict get $tapabove $name] - ($yc - $hN)}]
            set far_dn [expr {($yc + $hN) - ($ybottom - 0.7)}]
            if {min($far_up, $far_dn) > 18.0 && $name ni $barat} { lappend more $name; break }
        }
        if {![llength $more]} break
        lappend barat {*}$more
    }
    # capacitor bands: one metal3 track per plate net of the row. Between a band and
    # its plates: via3 pads, the metal4 stems with their Via4 and the top plate's
    # TopVia1 landing (0.6 um wide-metal space to the plate, 0.62 landing, 0.45 Via4).
    set capn {}
    set capY {}
    set ci 0
    foreach crow $caps {
        set nets {}
        foreach c $crow {
            foreach k {top bot} {
                set n [dict get $C $c $k]
                if {$n ni $nets} { lappend nets $n }
            }
        }
        set nets [lsort -command [list lay::track_cmp $track_order] $nets]
        lappend capn $nets
        set hmax 0
        foreach c $crow { set hmax [expr {max($hmax, ([dict get $C $c l] + 1.2)/2.0)}] }
        if {$ci == 0} {
            # band first, plates below it, top edges aligned
            set y [expr {$ybottom - $gap_row - 0.15}]
            foreach n $nets { dict set capY [list 0 $n] [g $y]; set y [expr {$y - $pitch_tr}] }
            set edge [expr {$y + $pitch_tr - 0.5 - 1.42}]
            foreach c $crow { dict set C $c yc [g [expr {$edge - ([dict get $C $c l] + 1.2)/2.0}]] }
            set ybottom [expr {$edge - 2*$hmax}]
        } else {
            # plates first (1 um below the row above), bottom edges aligned, band below
            set edge [expr {$ybottom - 1.0 - 2*$hmax}]
            foreach c $crow { dict set C $c yc [g [expr {$edge + ([dict get $C $c l] + 1.2)/2.0}]] }
            set y [expr {$edge - 1.42 - 0.5}]
            foreach n $nets { dict set capY [list 1 $n] [g $y]; set y [expr {$y - $pitch_tr}] }
            set ybottom [expr {$y + $pitch_tr - 0.15}]
        }
        incr ci
    }

    # -------- trunk x positions
    set TK {}
    set i 0
    foreach n [dict get $spec trunks_left] {
        dict lappend TK $n [g [expr {$xmin - 1.0 - $i*$pitch_tk}]]
        incr i
    }
    set xl_out [expr {$xmin - 1.0 - ($i-1)*$pitch_tk}]
    set i 0
    foreach n [dict get $spec trunks_right] {
        dict lappend TK $n [g [expr {$xmax + 1.0 + $i*$pitch_tk}]]
        incr i
    }
    set xr_out [expr {$xmax + 1.0 + ($i-1)*$pitch_tk}]

    # -------- place units and draw their local wiring
    load $cell
    set conn {}     ;# net -> heights where a track meets its trunk
    set tracks {}   ;# {row band net} -> x of every strip on that metal3 track
    set trackY {}   ;# {row band net} -> height of that track
    set gstubs {}   ;# {row side net} -> x of every gate stub on that metal1 track
    set gY {}       ;# {row side} -> height of that side's gate track
    set ucount 0
    set insts {}
    foreach name $names {
        set row [dict get $R $name]
        set yc [dict get $row yc]
        set hmax [expr {[dict get $row wmax]/2.0}]
        set topn [dict get $row topn]; set botn [dict get $row botn]
        set gy_top [expr {$yc + $hmax + 0.90}]
        set gy_bot [expr {$yc - $hmax - 0.90}]
        dict set gY [list $name top] $gy_top
        dict set gY [list $name bot] $gy_bot
        foreach u [dict get $row units] {
            set ucell [unit_cell [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nfu]]
            load $cell
            set cx [dict get $u cx]
            set flip [dict get $u flip]
            if {$flip} {
                set inst [getcell $ucell h child 0 0 parent [um $cx] [um $yc]]
            } else {
                set inst [getcell $ucell child 0 0 parent [um $cx] [um $yc]]
            }
            lappend insts $inst
            set h [expr {[dict get $u wgen]/2.0}]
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
                    set ty [expr {$yc + $hmax + 0.45 + $pitch_tr*$k}]
                    fill m2 [expr {$x-0.1}] [expr {$yc + $h - 0.03}] [expr {$x+0.1}] [expr {$ty+0.15}]
                    set band top
                } else {
                    set k [lsearch $botn $net]
                    set ty [expr {$yc - $hmax - 0.45 - $pitch_tr*$k}]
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
            if {![dict get $u dummy]} {
                set met 0
                foreach side {top bot} s {1 -1} gy [list $gy_top $gy_bot] {
                    set pad_in [expr {$yc + $s*($h + 0.14)}]
                    if {$gn in [dict get $row g$side]} {
                        foreach gx $gxs {
                            fill m1 [expr {$gx-0.15}] $pad_in [expr {$gx+0.15}] [expr {$gy + $s*0.15}]
                            dict lappend gstubs [list $name $side $gn] $gx
                        }
                        set met 1
                    } elseif {[dict get $u nfu] == 1} {
                        # unused single-finger pad: alone it is below the metal1 area rule
                        foreach gx $gxs {
                            fill m1 [expr {$gx-$pw}] $pad_in [expr {$gx+$pw}] [expr {$yc + $s*($h+0.45)}]
                        }
                    }
                }
                if {!$met} { error "row $name: gate net $gn of [dict get $u dev] has no gate track" }
            } else {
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
        track_to_trunks $net $xs [dict get $trackY $key] $TK conn
    }
    # -------- metal1 gate tracks to their trunks; nets sharing one side of a row must
    # not overlap on the way to their trunks
    set spans {}
    dict for {key xs} $gstubs {
        lassign $key name side net
        if {![dict exists $TK $net]} { error "gate net $net has no trunk" }
        set gy [dict get $gY [list $name $side]]
        set ends $xs
        foreach tx [dict get $TK $net] { lappend ends $tx }
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
        foreach {other a b} [expr {[dict exists $spans [list $name $side]] ? [dict get $spans [list $name $side]] : {}}] {
            if {$x1 < $b + 0.18 && $a < $x2 + 0.18} {
                error "row $name $side: gate tracks $net and $other overlap; change the plan"
            }
        }
        dict lappend spans [list $name $side] $net $x1 $x2
        fill m1 $x1 [expr {$gy-0.15}] $x2 [expr {$gy+0.15}]
        foreach tx [dict get $TK $net] {
            via 1 $tx $gy
            dict lappend conn $net $gy
        }
    }

    # -------- capacitors: plates reach their band tracks in metal4
    if {[llength $caps]} {
        set captracks {}
        dict for {c v} $C {
            set ccell [cap_cell [dict get $v w] [dict get $v l]]
            load $cell
            set cx [dict get $v cx]; set yc [dict get $v yc]
            lappend insts [getcell $ccell child 0 0 parent [um $cx] [um $yc]]
            set sgn [expr {[dict get $v flip] ? -1 : 1}]
            set dir [dict get $v dir]
            set ci [dict get $v crow]
            set hp [expr {([dict get $v l] + 1.2)/2.0}]
            set wp [expr {[dict get $v w] + 1.2}]
            # the plate edge facing the band
            set pe [expr {$yc + $dir*$hp}]
            # top plate: TopMetal1 (1.64 wide) out of the plate area, TopVia1 to a
            # Metal5 landing 0.6 um off the plate (wide-metal space), Via4 beyond it
            set yv [expr {$pe + $dir*(0.6 + 0.31)}]
            fill m6 [expr {$cx-0.82}] [expr {$pe - $dir*1.6}] [expr {$cx+0.82}] [expr {$yv + $dir*0.63}]
            fill m5 [expr {$cx-0.31}] [expr {$yv-$dir*0.31}] [expr {$cx+0.31}] [expr {$yv+$dir*(0.31+0.45)}]
            fill via5 [expr {$cx-0.31}] [expr {$yv-0.31}] [expr {$cx+0.31}] [expr {$yv+0.31}]
            set y4 [expr {$yv + $dir*(0.31 + 0.2)}]
            via 4 $cx $y4
            set tnet [dict get $v top]
            set ty [dict get $capY [list $ci $tnet]]
            fill m4 [expr {$cx-0.15}] $y4 [expr {$cx+0.15}] $ty
            via 3 $cx $ty
            dict lappend captracks [list $ci $tnet] $cx
            # bottom plate: a Metal5 tab off the plate near the outer corner, its Via4
            # 0.81 um from the MIM (Magic's MIM.i keeps Via4 off the plate near it)
            set xb [expr {$cx - $sgn*($wp/2.0 - 0.45)}]
            set yb [expr {$pe + $dir*0.35}]
            fill m5 [expr {$xb-0.2}] [expr {$pe - $dir*0.2}] [expr {$xb+0.2}] [expr {$yb + $dir*0.2}]
            via 4 $xb $yb
            set bnet [dict get $v bot]
            set ty [dict get $capY [list $ci $bnet]]
            fill m4 [expr {$xb-0.15}] $yb [expr {$xb+0.15}] $ty
            via 3 $xb $ty
            dict lappend captracks [list $ci $bnet] $xb
        }
        dict for {key xs} $captracks {
            track_to_trunks [lindex $key 1] $xs [dict get $capY $key] $TK conn
        }
    }

    # -------- rings
    set xr1 [expr {$xl_out - $th - 0.60}]
    set xr2 [expr {$xr_out + $th + 0.60}]
    bx $xr1 $ring_n_bot $xr2 $ring_n_top
    sg13g2::hvnwell_draw
    ring_widen $xr1 $ring_n_bot $xr2 $ring_n_top hvnsd
    # p+ ring 1 um outside the n-well (which reaches 0.77 um beyond the n+ ring line)
    set pb [g [expr {$ybottom - 0.7}]]
    set pt [g [expr {$ring_n_top + 0.77 + 1.0}]]
    set pl [g [expr {$xr1 - 0.77 - 1.0}]]
    set pr [g [expr {$xr2 + 0.77 + 1.0}]]
    bx $pl $pb $pr $pt
    sg13g2::hvsubconn_guard_draw
    ring_widen $pl $pb $pr $pt hvpsd
    foreach yb $pbars {
        # the ring's side pattern: metal1 line, contacts inset 0.3 um, tap diffusion
        # 0.40 wide (thick-oxide strip over TGO.f), running into the ring's sides
        fill m1 [expr {$pl-0.15}] [expr {$yb-0.15}] [expr {$pr+0.15}] [expr {$yb+0.15}]
        fill hvpsd [expr {$pl-0.15}] [expr {$yb-0.20}] [expr {$pr+0.15}] [expr {$yb+0.20}]
        fill hvpsc [expr {$pl+0.30}] [expr {$yb-0.08}] [expr {$pr-0.30}] [expr {$yb+0.08}]
        note "$cell p+ bar y=[fmt $yb]"
    }
    dict lappend conn vdd $ring_n_top
    dict lappend conn vss $pb
    note "$cell n+ ring [fmt $xr1] [fmt $ring_n_bot] [fmt $xr2] [fmt $ring_n_top]"
    note "$cell p+ ring [fmt $pl] [fmt $pb] [fmt $pr] [fmt $pt]"

    # -------- trunks, ring taps, pins
    set pin_top [dict get $spec pin_top]
    set pin_bot [dict get $spec pin_bot]
    set ytop [expr {$pt + 1.0}]
    set ybot [expr {$pb - 1.0}]
    set span {}
    dict for {net xs} $TK {
        if {![dict exists $conn $net]} { error "trunk $net connects to nothing" }
        set ys [dict get $conn $net]
        if {$net in $pin_top} { lappend ys $ytop }
        if {$net in $pin_bot} { lappend ys $ybot }
        if {![llength $ys]} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        dict set span $net [list $y1 $y2]
        foreach x $xs {
            fill m2 [expr {$x-$th}] $y1 [expr {$x+$th}] $y2
        }
    }
    foreach x [dict get $TK vdd] { via 1 $x $ring_n_top }
    foreach x [dict get $TK vss] { via 1 $x $pb }
    variable cellpins
    set pins [dict get $cellpins $cell]
    set where {}
    set idx 0
    foreach net $pins {
        incr idx
        if {![dict exists $TK $net]} { error "pin $net has no trunk" }
        set first 1
        foreach side {top bot} yl [list $ytop $ybot] {
            if {$net ni [dict get $spec pin_$side]} continue
            foreach x [dict get $TK $net] { dict lappend where $net [list [fmt $x] [fmt $yl] $side] }
            if {!$first} continue
            set first 0
            set x [lindex [dict get $TK $net] 0]
            bx [expr {$x-$th}] [expr {$yl-0.2}] [expr {$x+$th}] [expr {$yl+0.2}]
            label $net c m2
            select area label
            port make $idx
            if {$net eq "vdd"} { port use power; port class inout }
            if {$net eq "vss"} { port use ground; port class inout }
        }
        if {$first} { error "pin $net is in neither pin_top nor pin_bot" }
    }
    # internal nets named on their trunks: the extracted netlists then say tail, f1, ...
    # instead of coordinates, and LVS pairs them by name as well as by topology
    dict for {net xs} $TK {
        if {$net in $pins || ![dict exists $span $net]} continue
        lassign [dict get $span $net] y1 y2
        set x [lindex $xs 0]
        set ym [expr {($y1 + $y2)/2.0}]
        bx [expr {$x-$th}] [expr {$ym-0.2}] [expr {$x+$th}] [expr {$ym+0.2}]
        label $net c m2
    }
    select clear

    foreach name $names {
        set s {}
        foreach u [dict get $R $name units] {
            lappend s [expr {[dict get $u dummy] ? "d" : [dict get $u dev]}]
        }
        note "$cell row $name y=[fmt [dict get $R $name yc]] wmax=[dict get $R $name wmax] units: $s top: [dict get $R $name topn] bot: [dict get $R $name botn]"
    }
    set ci 0
    foreach crow $caps {
        set s {}
        foreach c $crow { lappend s "$c@[fmt [dict get $C $c cx]],[fmt [dict get $C $c yc]]" }
        note "$cell caps row $ci: $s band: [lindex $capn $ci]"
        incr ci
    }
    return [dict create pins $where insts $insts]
}

proc lay::track_cmp {order a b} {
    set ia [lsearch $order $a]; set ib [lsearch $order $b]
    if {$ia < 0} { set ia 99 }
    if {$ib < 0} { set ib 99 }
    if {$ia != $ib} { return [expr {$ia - $ib}] }
    return [string compare $a $b]
}

# ---------------------------------------------------------------- run wrapper
# The output folder (build/ota) and the size table (ota/ota_sizes.csv) of the sources
# the script belongs to: the layout is always the design's (a planted fault is a copy of
# the sources, tcl/ilma/plant.tcl, drawn into the copy's own build/).
proc lay::setup {} {
    set root [ilma::root]
    set out [file join $root build ota]
    set sizes [file join $root ota ota_sizes.csv]
    file mkdir $out
    cd $out
    # fixed seed for anything Magic randomises on output
    random seed 20250601
    snap internal
    addpath $out
    return [list $out $sizes]
}

# Removes a cell's own files before it is drawn again ('load' would read a stale one).
proc lay::clean {cell} {
    foreach f [list $cell.mag $cell.gds $cell.pins layout_$cell.txt] { file delete -force $f }
}

# Magic's own DRC over the cell's hierarchy: a plain count of error tiles.
proc lay::magic_drc {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set n 0
    # older Magic returns {cell count} pairs
    foreach c [drc list count total] { incr n [lindex $c end] }
    note "magic_drc_count $n"
    if {$n} {
        foreach {why boxes} [drc listall why] { note "magic_drc: $why ([llength $boxes] tiles)" }
    }
    return $n
}

proc lay::bbox {cell} {
    load $cell
    select top cell
    return [box values]
}

# Saves the cell and its units, then writes its GDS from a copy flattened in place
# (never saved again): implants, thick oxide and wells of neighbouring units then merge
# as on the chip, and sign-off sees one cell per block, no black box.
proc lay::finish {cell info sizes} {
    variable report
    variable units
    lassign [bbox $cell] x1 y1 x2 y2
    set report [linsert $report 0 "cell $cell bbox_um [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]" \
        "area_um [format %.2f [expr {$x2-$x1}]] x [format %.2f [expr {$y2-$y1}]] = [format %.0f [expr {($x2-$x1)*($y2-$y1)}]] um2"]
    set n [magic_drc $cell]
    puts "magic_drc_count $n"
    writeall force $cell {*}[dict values $units]
    set fh [open $cell.pins w]
    dict for {net locs} [dict get $info pins] {
        foreach p $locs { puts $fh "$net $p" }
    }
    close $fh
    load $cell
    foreach i [dict get $info insts] { flatten -doinplace $i }
    # zero modification dates: two runs on one table differ only in the access-time
    # fields Magic stamps into the library and structure headers
    gds nodatestamp yes
    gds write $cell.gds
    set fh [open layout_$cell.txt w]
    puts $fh "sizes $sizes"
    puts $fh [join $report \n]
    close $fh
    puts [join $report \n]
}

# Runs a cell script's body in Magic as any script's top level (ilma::main: the kit
# first, one clear line on failure, exit 2 for nokit), then leaves Magic.
proc lay::run {name body} {
    ilma::main $name $body
    quit -noprompt
}
