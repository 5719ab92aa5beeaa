# ILMA OTA bias network (cell ota_bias): every bias voltage of the core and the CMFB
# from one reference current, drawn by Magic from the kit's device generators.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_bias_layout.tcl </dev/null
# Into build/ota, as ota/ota_layout.tcl: writes ota_bias.mag, its unit cells, ota_bias.gds,
# ota_bias.pins, layout_ota_bias.txt.
#
# Floorplan (same block as the core, see ota/lay_lib.tcl):
#   P1  the PMOS mirrors of vbp (MB7, MB3, MB10), the diode in the middle
#   P2  the vcp stack: MB6 in the middle of the lower diode MB5 (its units beyond what
#       fits the block's width go to rows of their own, P3...)
#   N1  the NMOS mirror group: MB1 (reference diode) in the middle with MB4 and MB2
#       around it (common centroid when the counts allow)
#   N2  the replica diodes MB9 and MB11 at the two ends of a row, MB8 (n-cascode
#       replica) between them: their gates leave on the bottom track to opposite
#       sides, MB8's on the top one
# Every row ends in tied-off dummies, so each mirror device sees the same neighbours.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here ota_files.tcl]
source [file join $here lay_lib.tcl]

namespace eval bias {
    variable trunks_left  {iref nb vbp pb vdd vss}
    variable trunks_right {vcp vcn vbn vdd vss}
    variable pin_top {vdd vss vbp vcp vcn vbn}
    variable pin_bot {iref}
    variable track_order {iref vbp vcp vcn vbn pb nb vdd vss}
}

proc bias::spec {devs} {
    variable trunks_left; variable trunks_right; variable pin_top; variable pin_bot
    variable track_order
    lay::need $devs MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8 MB9 MB10 MB11
    set n9 [lay::nunits $devs MB9]
    set n11 [lay::nunits $devs MB11]
    set sN1 [lay::group_slots $devs {MB1 MB4 MB2}]
    set sN2 [concat [lrepeat $n9 MB9] [lrepeat [lay::nunits $devs MB8] MB8] [lrepeat $n11 MB11]]
    set sP1 [lay::group_slots $devs {MB3 MB7 MB10}]
    set target [expr {1.1 * max([lay::slots_width $devs $sN1], [lay::slots_width $devs $sP1])}]
    # MB5 units around MB6 as far as the width allows (an even number, so the row stays
    # symmetric), the rest on rows of their own
    set n5 [lay::nunits $devs MB5]
    set k $n5
    while {$k > 0 && [lay::slots_width $devs [concat [lrepeat $k MB5] MB6]] > $target} {
        incr k -2
    }
    if {$k < 0} { set k 0 }
    set rows {}
    lappend rows [dict create name P1 slots $sP1 up s gtop vbp gbot vbp]
    set sP2 [concat [lrepeat [expr {$k/2}] MB5] MB6 [lrepeat [expr {$k - $k/2}] MB5]]
    lappend rows [dict create name P2 slots $sP2 up s gtop pb gbot vcp]
    set rest [expr {$n5 - $k}]
    set i 2
    while {$rest > 0} {
        set m $rest
        while {$m > 1 && [lay::slots_width $devs [lrepeat $m MB5]] > $target} { incr m -1 }
        lappend rows [dict create name P[incr i] slots [lrepeat $m MB5] up s gtop pb gbot pb]
        incr rest -$m
    }
    lappend rows [dict create name N1 slots $sN1 up d gtop iref gbot iref]
    lappend rows [dict create name N2 slots $sN2 up d gtop vcn gbot {nb vbn}]
    return [dict create cell ota_bias devs $devs rows $rows caps {} \
        trunks_left $trunks_left trunks_right $trunks_right \
        pin_top $pin_top pin_bot $pin_bot track_order $track_order]
}

lay::run ota_bias_layout {
    ilma::kit
    lassign [lay::setup] out sizes
    lay::clean ota_bias
    set devs [lay::read_sizes ota_bias $sizes]
    load ota_bias
    set info [lay::block [bias::spec $devs]]
    lay::finish ota_bias $info $sizes
}
