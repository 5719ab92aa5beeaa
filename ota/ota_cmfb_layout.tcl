# ILMA OTA switched-capacitor common-mode feedback (cell ota_cmfb), drawn by Magic from
# the kit's device generators (hv MOS switches, cap_cmim capacitors).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_cmfb_layout.tcl </dev/null
# Into build/ota, as ota/ota_layout.tcl: writes ota_cmfb.mag, its unit cells, ota_cmfb.gds,
# ota_cmfb.pins, layout_ota_cmfb.txt.
#
# Floorplan (the block of ota/lay_lib.tcl): the outp half of the circuit on the left,
# the outn half mirrored on the right, everything symmetric about the centre line.
#   P   the PMOS switches (MP2 MP1 | MP5 MP6), in the n-well under the n+ ring
#   N   the NMOS switches (MN4 MN3 MN2 MN1 | MN5 MN6 MN7 MN8)
#   caps the hold capacitors CC1 | CC2 side by side, their plates rising to a band of
#       tracks above them, and below them the switched capacitors CS1 | CS2, whose
#       plates come down to a band below: each matched pair mirror symmetric about the
#       centre, the larger pair nearer the switches that share their nets.
# Clock gates: phi1 and phi1b on the top gate tracks, phi2 and phi2b on the bottom ones,
# so the two phases never run side by side on one track.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here ota_files.tcl]
source [file join $here lay_lib.tcl]

namespace eval cmfb {
    # the outp half's nets on the left, the outn half's on the right, shared ones spread
    variable trunks_left  {ap bp outp vocm phi1b phi1 vdd vss}
    variable trunks_right {an bn outn cmfb vbn phi2b phi2 vdd vss}
    # the core and the bias sit above (the top's routing channel), the clocks and the
    # common-mode reference come from below
    variable pin_top {vdd vss outp outn cmfb vbn}
    variable pin_bot {vocm phi1 phi1b phi2 phi2b}
    variable track_order {ap an bp bn outp outn cmfb vocm vbn vdd vss}
}

# left half from the centre outwards, mirrored to the right half: {a b} {c d} ->
# b a c d (a and c next to the centre)
proc cmfb::halves {devs left right} {
    set l {}; set r {}
    foreach d $left { set l [concat [lrepeat [lay::nunits $devs $d] $d] $l] }
    foreach d $right { set r [concat $r [lrepeat [lay::nunits $devs $d] $d]] }
    return [concat $l $r]
}

proc cmfb::spec {devs} {
    variable trunks_left; variable trunks_right; variable pin_top; variable pin_bot
    variable track_order
    lay::need $devs MP1 MP2 MP5 MP6 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 CC1 CC2 CS1 CS2
    set rows {}
    lappend rows [dict create name P slots [halves $devs {MP1 MP2} {MP5 MP6}] up d \
        gtop phi1b gbot phi2b]
    lappend rows [dict create name N slots [halves $devs {MN1 MN2 MN3 MN4} {MN5 MN6 MN7 MN8}] up d \
        gtop phi1 gbot phi2]
    return [dict create cell ota_cmfb devs $devs rows $rows caps {{CC1 CC2} {CS1 CS2}} \
        trunks_left $trunks_left trunks_right $trunks_right \
        pin_top $pin_top pin_bot $pin_bot track_order $track_order]
}

lay::run ota_cmfb_layout {
    ilma::kit
    lassign [lay::setup] out sizes
    lay::clean ota_cmfb
    set devs [lay::read_sizes ota_cmfb $sizes]
    load ota_cmfb
    set info [lay::block [cmfb::spec $devs]]
    lay::finish ota_cmfb $info $sizes
}
