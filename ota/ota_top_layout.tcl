# ILMA OTA top cell `ota`: ota_core above, ota_bias and ota_cmfb side by side below it,
# and a routing channel between them. Run after the three cell scripts (signoff.tcl
# layout runs all four); it loads their .mag files from the output folder.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_top_layout.tcl </dev/null
# Into build/ota, as ota/ota_layout.tcl: ota.mag,
# ota.gds (the top with the three cells, each flattened inside: one cell per block, no
# black box), layout.txt.
#
# Channel: every cell pin that faces the channel (the core's bottom pins, the lower
# cells' top pins) drops or rises in metal2 to one metal3 track per net; the tracks run
# horizontally, so metal2 and metal3 never carry two nets at one place. Where a pin from
# above and a pin from below of two nets sit at nearly the same x, the upper one's
# track must lie above the lower one's: the tracks are ordered to honour every such
# pair (a cycle stops the run with the pair named).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here ota_files.tcl]
source [file join $here lay_lib.tcl]

namespace eval top {
    variable gap_cells 2.0     ;# between the two lower cells
    variable pitch 0.6         ;# channel tracks 0.3 wide, 0.3 apart (as the cells' trunks)
    variable wire 0.3
    # channel tracks, preferred order top to bottom (the power rails outermost)
    variable order {vdd outp outn vbp vcp vcn cmfb vbn vss}
    # tracks that also run to the block's edges, where the modulator picks them up
    variable to_left {vdd vss outp}
    variable to_right {vdd vss outn}
}

# pins of a placed cell: {net x y side} in top coordinates
proc top::pins {cell dx dy} {
    set r {}
    foreach line [split [string trim [ilma::slurp $cell.pins]] \n] {
        lassign $line net x y side
        lappend r [list $net [expr {$x + $dx}] [expr {$y + $dy}] $side]
    }
    return $r
}

# instance names inside a saved cell (its unit cells)
proc top::uses {cell} {
    set r {}
    foreach line [split [ilma::slurp $cell.mag] \n] {
        if {[regexp {^use\s+\S+\s+(\S+)} $line -> i]} { lappend r $i }
    }
    return $r
}

# The channel's pins (those above it, those below) and its track order, top to
# bottom; an error when two pins of one side crowd each other or no order exists.
proc top::channel {P nets ytr0} {
    variable pitch
    set tops {}; set bots {}
    foreach p $P {
        lassign $p net x y side
        if {$net ni $nets} continue
        if {$side eq "bot" && $y > $ytr0} { lappend tops $p }
        if {$side eq "top" && $y < $ytr0} { lappend bots $p }
    }
    set above {}
    foreach a $tops {
        foreach b $bots {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $pitch - 1e-6} {
                lappend above [list [lindex $a 0] [lindex $b 0]]
            }
        }
    }
    foreach grp [list $tops $bots] {
        foreach a $grp {
            foreach b $grp {
                if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $pitch - 1e-6} {
                    error "channel: pins [lindex $a 0] and [lindex $b 0] of one side closer than $pitch um"
                }
            }
        }
    }
    return [list $tops $bots [track_order $nets $above]]
}

# Orders the channel tracks: `above` holds {a b} pairs (a's track above b's). Kahn's
# sort, taking the earliest net of the preferred order among those free.
proc top::track_order {nets above} {
    variable order
    set pref [lsort -command {apply {{a b} {
        set o $::top::order
        set ia [lsearch $o $a]; set ib [lsearch $o $b]
        if {$ia < 0} { set ia 99 }
        if {$ib < 0} { set ib 99 }
        expr {$ia - $ib}
    }}} $nets]
    set result {}
    set left $pref
    while {[llength $left]} {
        set pick ""
        foreach n $left {
            set blocked 0
            foreach p $above {
                lassign $p a b
                if {$b eq $n && $a in $left} { set blocked 1; break }
            }
            if {!$blocked} { set pick $n; break }
        }
        if {$pick eq ""} { error "channel: the pins of [join $left {, }] cross each other (no track order)" }
        lappend result $pick
        set left [lsearch -all -inline -exact -not $left $pick]
    }
    return $result
}

proc top::draw {} {
    variable gap_cells; variable pitch; variable wire; variable to_left; variable to_right
    # --- the cells, as saved by their scripts
    foreach c {ota_core ota_bias ota_cmfb} {
        if {![file exists $c.mag] || ![file exists $c.pins]} {
            error "no $c.mag / $c.pins in [pwd]: run the cell scripts first"
        }
    }
    lassign [lay::bbox ota_core] kx1 ky1 kx2 ky2
    lassign [lay::bbox ota_bias] bx1 by1 bx2 by2
    lassign [lay::bbox ota_cmfb] cx1 cy1 cx2 cy2
    set coreP [pins ota_core 0 0]
    # channel nets: those the core offers downwards and the lower cells upwards
    set upn {}; set dnn {}
    foreach p $coreP { if {[lindex $p 3] eq "bot"} { lappend dnn [lindex $p 0] } }
    foreach c {ota_bias ota_cmfb} {
        foreach p [pins $c 0 0] { if {[lindex $p 3] eq "top"} { lappend upn [lindex $p 0] } }
    }
    set nets [lsort -unique [concat $dnn $upn]]
    set ntr [llength $nets]
    # --- placement: the core at its own origin; the lower pair centred under it
    set ycore_pin {}
    foreach p $coreP { if {[lindex $p 3] eq "bot"} { lappend ycore_pin [lindex $p 2] } }
    set ycore_pin [tcl::mathfunc::min {*}$ycore_pin]
    set ytr0 [lay::g [expr {$ycore_pin - 1.0}]]
    set ylow_pin [expr {$ytr0 - ($ntr - 1)*$pitch - 1.0}]
    set bw [expr {$bx2 - $bx1}]; set cw [expr {$cx2 - $cx1}]
    set tot [expr {$bw + $gap_cells + $cw}]
    set xc [expr {($kx1 + $kx2)/2.0}]
    set bdx [lay::g [expr {$xc - $tot/2.0 - $bx1}]]
    set cdx [lay::g [expr {$xc - $tot/2.0 + $bw + $gap_cells - $cx1}]]
    # the lower cells' top pins on one height
    set ybp {}; foreach p [pins ota_bias 0 0] { if {[lindex $p 3] eq "top"} { lappend ybp [lindex $p 2] } }
    set ycp {}; foreach p [pins ota_cmfb 0 0] { if {[lindex $p 3] eq "top"} { lappend ycp [lindex $p 2] } }
    set bdy [lay::g [expr {$ylow_pin - [tcl::mathfunc::max {*}$ybp]}]]
    set cdy [lay::g [expr {$ylow_pin - [tcl::mathfunc::max {*}$ycp]}]]
    # the lower pair shifted sideways by whole grid steps until the channel has a track
    # order (pins of two nets facing each other in a crossing pattern have none)
    set shifts {0}
    for {set k 1} {$k <= 10} {incr k} { lappend shifts [expr {$k*0.3}] [expr {-$k*0.3}] }
    set order ""
    foreach sh $shifts {
        set P [concat $coreP [pins ota_bias [expr {$bdx+$sh}] $bdy] [pins ota_cmfb [expr {$cdx+$sh}] $cdy]]
        if {![catch {channel $P $nets $ytr0} r]} {
            lassign $r tops bots order
            set bdx [lay::g [expr {$bdx+$sh}]]; set cdx [lay::g [expr {$cdx+$sh}]]
            break
        }
    }
    if {$order eq ""} { error "$r (also with the lower cells shifted up to 3 um)" }
    load ota
    getcell ota_core child 0 0 parent 0um 0um
    getcell ota_bias child 0 0 parent [lay::um $bdx] [lay::um $bdy]
    getcell ota_cmfb child 0 0 parent [lay::um $cdx] [lay::um $cdy]
    lay::note "place ota_core 0 0 ota_bias [lay::fmt $bdx] [lay::fmt $bdy] ota_cmfb [lay::fmt $cdx] [lay::fmt $cdy]"
    set TY {}
    set i 0
    foreach n $order { dict set TY $n [lay::g [expr {$ytr0 - $i*$pitch}]]; incr i }
    lay::note "channel tracks (top to bottom): $order"

    # --- stubs and tracks
    set hw [expr {$wire/2.0}]
    set xs {}
    foreach p [concat $tops $bots] {
        lassign $p net x y side
        set ty [dict get $TY $net]
        lay::fill m2 [expr {$x-$hw}] $y [expr {$x+$hw}] $ty
        lay::via 2 $x $ty
        dict lappend xs $net $x
    }
    lassign [list [expr {min($kx1, $bx1 + $bdx)}] [expr {max($kx2, $cx2 + $cdx)}]] xl xr
    dict for {net xl_} $xs {
        set ty [dict get $TY $net]
        set a [tcl::mathfunc::min {*}$xl_]; set b [tcl::mathfunc::max {*}$xl_]
        if {$net in $to_left} { set a $xl }
        if {$net in $to_right} { set b $xr }
        # a track between two stubs on one x is a via pad: long enough for the metal3
        # area rule (M3.d 0.144 um2)
        if {$b - $a < 0.5} {
            set m [expr {($a + $b)/2.0}]
            set a [expr {$m - 0.25}]; set b [expr {$m + 0.25}]
        }
        lay::fill m3 [expr {$a-$hw}] [expr {$ty-$hw}] [expr {$b+$hw}] [expr {$ty+$hw}]
    }

    # --- the top's pins: labels on paint of the top cell, ports in the schematic's order
    set idx 0
    foreach net [dict get $lay::cellpins ota] {
        incr idx
        if {[dict exists $TY $net]} {
            # a channel track: the label where the track ends at the block's edge
            set ty [dict get $TY $net]
            set x [expr {$net in $to_left ? $xl : $xr}]
            if {$net ni $to_left && $net ni $to_right} { set x [lindex [dict get $xs $net] 0] }
            set x [expr {$net in $to_left ? $x + 0.2 : $x - 0.2}]
            lay::bx [expr {$x-$hw}] [expr {$ty-$hw}] [expr {$x+$hw}] [expr {$ty+$hw}]
            label $net c m3
        } else {
            # a pin at the outer edge of one cell: the same square of metal2 in the top
            set found {}
            foreach p $P {
                if {[lindex $p 0] eq $net && [lindex $p 2] > $ytr0 + 1.0 && [lindex $p 3] eq "top"} { set found $p; break }
                if {[lindex $p 0] eq $net && [lindex $p 2] < $ylow_pin - 1.0 && [lindex $p 3] eq "bot"} { set found $p; break }
            }
            if {$found eq ""} { error "top pin $net: no cell pin at the block's edge" }
            lassign $found - x y
            lay::fill m2 [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
            label $net c m2
        }
        select area label
        port make $idx
        if {$net eq "vdd"} { port use power; port class inout }
        if {$net eq "vss"} { port use ground; port class inout }
    }
    # the nets between the cells named in the top too: the extracted netlist then
    # carries them (the benches attach to cmfb)
    foreach net $lay::topnets {
        if {![dict exists $TY $net]} { error "internal net $net is not in the channel" }
        set x [lindex [dict get $xs $net] 0]
        set ty [dict get $TY $net]
        lay::bx [expr {$x-$hw}] [expr {$ty-$hw}] [expr {$x+$hw}] [expr {$ty+$hw}]
        label $net c m3
    }
    select clear
}

lay::run ota_top_layout {
    ilma::kit
    lassign [lay::setup] out sizes
    lay::clean ota
    file delete -force layout.txt
    load ota
    top::draw
    lassign [lay::bbox ota] x1 y1 x2 y2
    set cellrep {}
    foreach c {ota_core ota_bias ota_cmfb} {
        set t [ilma::slurp layout_$c.txt]
        regexp -line {^area_um (.*)$} $t -> a
        regexp -line {^magic_drc_count (\d+)} $t -> n
        lappend cellrep "cell $c area_um $a magic_drc_count $n"
        foreach l [split $t \n] { if {[string match "fault *:*" $l]} { lappend cellrep $l } }
    }
    set lay::report [concat [list "cell ota bbox_um [lay::fmt $x1] [lay::fmt $y1] [lay::fmt $x2] [lay::fmt $y2]" \
        "area_um [format %.2f [expr {$x2-$x1}]] x [format %.2f [expr {$y2-$y1}]] = [format %.0f [expr {($x2-$x1)*($y2-$y1)}]] um2"] \
        $cellrep $lay::report]
    set n [lay::magic_drc ota]
    puts "magic_drc_count $n"
    writeall force ota
    # the GDS: each cell flattened inside (implants and wells of its units merge as on
    # the chip), the top keeping the three as cells; nothing is saved after this
    foreach c {ota_core ota_bias ota_cmfb} {
        set insts [top::uses $c]
        load $c
        foreach i $insts { flatten -doinplace $i }
    }
    load ota
    gds nodatestamp yes
    gds write ota.gds
    set fh [open layout.txt w]
    puts $fh "sizes $sizes"
    puts $fh [join $lay::report \n]
    close $fh
    puts [join $lay::report \n]
}
