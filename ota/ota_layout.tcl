# ILMA OTA core (cell ota_core, the folded cascode), drawn by Magic from the kit's
# device generators.
#
# Run in batch from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_layout.tcl </dev/null
# From ota/ota_sizes.csv (rows of cell ota_core) into build/ota: ota_core.mag, its unit
# cells, ota_core.gds, ota_core.pins, layout_ota_core.txt (lay::setup in ota/lay_lib.tcl).
#
# Floorplan: rows of unit transistors, PMOS rows in one n-well under an n+ ring, NMOS
# rows below, everything inside a p+ ring. Each row holds one matched pair, interleaved
# A B B A (common centroid along the row) between tied-off dummies, so both halves of the
# differential circuit see the same gradients and the same neighbours. A pair too long
# for one row (the fold sinks) is spread over rows that start alternately with A and B,
# so the centroids also meet across the rows; the p sources keep their row and the tail
# source, which matches nothing in this cell, gets its own when the row would otherwise
# set the width of the whole block. The width: when ota_bias and ota_cmfb are already
# drawn in the output folder (signoff.tcl draws them first), the core takes the width of
# the row they form below it in the top; otherwise that of its widest unsplit row.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here ota_files.tcl]
source [file join $here lay_lib.tcl]

namespace eval core {
    # trunk sides: the two halves of the circuit mirror each other about the vertical
    # axis; shared nets are spread so the two sides carry about the same number of
    # trunks. Order is inner to outer.
    variable trunks_left  {f1 p1 outn inp tail vbp vdd vss}
    variable trunks_right {f2 p2 outp inn vcp vcn cmfb vdd vss}
    # the inputs leave at the top; everything the other cells share leaves at the bottom
    # towards the routing channel of the top cell
    variable pin_top {inp inn}
    variable pin_bot {vdd vss vbp vcp vcn cmfb outp outn}
    # tracks nearest the devices first: the high-impedance nodes get the shortest strips
    variable track_order {outn outp f1 f2 p1 p2 tail vdd vss}
}

proc core::spec {devs} {
    variable trunks_left; variable trunks_right; variable pin_top; variable pin_bot
    variable track_order
    lay::need $devs M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10
    foreach {a b} {M9 M10 M7 M8 M1 M2 M5 M6 M3 M4} {
        if {[lay::nunits $devs $a] != [lay::nunits $devs $b]} {
            error "pair $a/$b: unequal unit counts [lay::nunits $devs $a]/[lay::nunits $devs $b]"
        }
    }
    set pB [lay::pair_pattern M7 M8 [lay::nunits $devs M7]]
    set pC [lay::pair_pattern M1 M2 [lay::nunits $devs M1]]
    set pD [lay::pair_pattern M5 M6 [lay::nunits $devs M5]]
    set pA [lay::pair_pattern M9 M10 [lay::nunits $devs M9]]
    set n0 [lay::nunits $devs M0]
    set pA0 [lay::flank $pA M0 $n0]
    set n3 [lay::nunits $devs M3]
    # the rows that never split set the least width; the fold sinks (and the tail
    # beside the p sources) take as many rows as that width asks, or, when the top's
    # lower cells are already drawn, as few as fit the width of that lower row
    set base [tcl::mathfunc::max [lay::row_width $devs $pB] [lay::row_width $devs $pC] \
        [lay::row_width $devs $pD] [lay::row_width $devs $pA]]
    set goal [lay::lower_width]
    if {$goal ne ""} {
        set avail [expr {max($base, $goal - [lay::side_width [llength $trunks_left] [llength $trunks_right]])}]
    } else {
        set avail [expr {1.1 * $base}]
    }
    set nE 1
    while {$nE < $n3 && [lay::row_width $devs [lay::pair_pattern M3 M4 [expr {int(ceil(double($n3)/$nE))}]]] > $avail} {
        incr nE
    }
    set rows {}
    # p sources with the tail source at both ends, or the tail on a row of its own
    if {[lay::row_width $devs $pA0] <= $avail} {
        lappend rows [dict create name A slots $pA0 up s gtop vbp gbot vbp]
    } else {
        lappend rows [dict create name A slots $pA up s gtop vbp gbot vbp]
        lappend rows [dict create name A0 slots [lrepeat $n0 M0] up s gtop vbp gbot vbp]
    }
    lappend rows [dict create name B slots $pB up s gtop vcp gbot vcp]
    lappend rows [dict create name C slots $pC up s gtop inp gbot inn]
    lappend rows [dict create name D slots $pD up d gtop vcn gbot vcn]
    set i 0
    foreach slots [lay::pair_rows M3 M4 $n3 $nE] {
        lappend rows [dict create name E[incr i] slots $slots up d gtop cmfb gbot cmfb]
    }
    lay::note "ota_core row width: least [lay::fmt $base], allowed [lay::fmt $avail] ([expr {$goal eq "" ? "no lower cells drawn" : "lower cells [lay::fmt $goal] wide"}])"
    set spec [dict create cell ota_core devs $devs rows $rows caps {} \
        trunks_left $trunks_left trunks_right $trunks_right \
        pin_top $pin_top pin_bot $pin_bot track_order $track_order]
    return $spec
}

lay::run ota_layout {
    ilma::kit
    lassign [lay::setup] out sizes
    lay::clean ota_core
    set devs [lay::read_sizes ota_core $sizes]
    load ota_core
    set info [lay::block [core::spec $devs]]
    lay::finish ota_core $info $sizes
}
