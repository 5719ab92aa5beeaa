#!/usr/bin/env tclsh
# Writes the OTA's xschem views from ota/ota_sizes.csv, the one source of sizes: the
# cells ota_core, ota_bias and ota_cmfb, the top ota (the three wired together) and
# the four symbols. Never edited by hand, so they cannot drift from the sizing script.
#   tclsh ota/ota_sch.tcl ?-out DIR? ?-sizes FILE?
#   (old form, still read: tclsh ota/ota_sch.tcl OUT.sch ?SIZES.csv?: the views go
#   beside OUT.sch)
# Another size table draws into a folder of its own, never over the committed drawings
# in ota/ (which every bench netlists).
# The drawings are drawn as a designer draws them (tcl/ilma/sch.tcl): devices in the
# textbook arrangement joined by wires; labels on ports, on bulks that go to a supply
# far from the device, and on nets that run far (clock phases). Each device is placed
# with the nets the size table gives its pins, and the generator stops when the wires
# do not make those nets (ilma::sch::check), so a changed table asks for a new drawing.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] ota_files.tcl]

namespace eval otasch {
    variable rows {}
    # symbol pins {name dir x y}, in the subcircuit's port order
    # the core's cmfb is inout: with the CMFB's output opened (the planted fault of
    # tests/cases/faults/cmfb_open_sch.patch) an input pin would leave its net undriven,
    # and xschem refuses that netlist (exit 10)
    variable sympins [dict create \
        ota_core {{vdd inout 0 -100} {vss inout 0 100} {inp in -100 -40} {inn in -100 -20}
                  {outp out 100 -20} {outn out 100 20} {vbp in -100 -60} {vcp in -100 20}
                  {vcn in -100 40} {cmfb inout -100 60}} \
        ota_bias {{vdd inout 0 -100} {vss inout 0 100} {iref in -80 0} {vbp out 80 -60}
                  {vcp out 80 20} {vcn out 80 40} {vbn out 80 60}} \
        ota_cmfb {{vdd inout 0 -120} {vss inout 0 120} {outp in 100 -60} {outn in 100 -80}
                  {cmfb out -100 -40} {vbn in -100 0} {vocm in -100 40} {phi1 in 100 0}
                  {phi1b in 100 20} {phi2 in 100 40} {phi2b in 100 60}} \
        ota {{vdd inout 0 -160} {vss inout 100 160} {inp in -140 -80} {inn in -140 80}
             {outp out 140 80} {outn out 140 -80} {iref in -40 -160} {vocm in -100 160}
             {phi1 in -60 160} {phi1b in -20 160} {phi2 in 20 160} {phi2b in 60 160}}]
    variable boxes [dict create ota_core {-80 -80 80 80} ota_bias {-60 -80 60 80} \
                        ota_cmfb {-80 -100 80 100} ota {-120 -140 120 140}]
}

proc otasch::P {inst pin} { ilma::sch::pin $inst $pin }
proc otasch::W {net args} { ilma::sch::path $net {*}$args }
proc otasch::X {p} { lindex $p 0 }
proc otasch::Y {p} { lindex $p 1 }

# the row of a device in the size table in force
proc otasch::row {dev} {
    variable rows
    foreach r $rows { if {[dict get $r dev] eq $dev} { return $r } }
    error "ota_sizes.csv has no device $dev, which the drawing places"
}

# A device of the table at x y. MOS: pins D G S B on the table's nets; cap_cmim: c0 on
# d, c1 on s. want (pin -> l r u d), when given, chooses the orientation.
proc otasch::dev {name x y {rot 0} {flip 0} {want {}}} {
    set r [row $name]
    set model [dict get $r model]
    set sym sg13g2_pr/$model.sym
    if {[llength $want]} { lassign [ilma::sch::orient $sym $want] rot flip }
    if {$model eq "cap_cmim"} {
        # in metres, as the kit's template: the symbol's capacitance text then evaluates
        set props [dict create name $name model $model w [dict get $r w]e-6 l [dict get $r l]e-6 \
                       m [dict get $r m] spiceprefix X]
        set nets [dict create c0 [dict get $r d] c1 [dict get $r s]]
    } else {
        set props [dict create name $name l [dict get $r l]u w [dict get $r w]u ng [dict get $r nf] \
                       m [dict get $r m] model $model spiceprefix X]
        set nets [dict create D [dict get $r d] G [dict get $r g] S [dict get $r s] B [dict get $r b]]
    }
    ilma::sch::device $sym $x $y $rot $flip $props $nets
}

# a MOS whose bulk and source share a net: the tie runs along the device's own axis
# from B through S to the point given (a rail)
proc otasch::tie {name to} {
    W [dict get [row $name] s] [P $name B] [list [X [P $name B]] [Y $to]]
}

# bulk label: the supply of a device whose source is another net
proc otasch::bulk {name dir} { ilma::sch::label [P $name B] [dict get [row $name] b] $dir }

proc otasch::all_placed {cell} {
    variable rows
    set placed [dict keys $ilma::sch::intent]
    foreach r $rows {
        if {[dict get $r cell] eq $cell && [dict get $r dev] ni $placed} {
            error "$cell: ota_sizes.csv has $cell device [dict get $r dev], which the drawing does not place"
        }
    }
}

proc otasch::note {x y cell what} {
    ilma::sch::text $x $y "$cell: $what"
    ilma::sch::text $x [expr {$y + 30}] "Drawn by ota/ota_sch.tcl from ota/ota_sizes.csv: do not edit." 0.3
}

# --- ota_core: folded cascode, PMOS input -------------------------------------------------
# Tail on top in the middle, the input pair under it, each side a stack M9-M7-(out)-M5-M3
# on the outer columns; the folding nodes f1/f2 wired across to the pair's drains. The
# gates of each row are one wire across (vbp, vcp, vcn, cmfb), fed from a port above.
proc otasch::core {} {
    ilma::sch::begin
    note -480 -640 ota_core "fully differential folded cascode, PMOS input"
    set top -520; set bot 80
    # the left column flipped so that both columns face the middle with their gates
    foreach {m y} {9 -440 7 -300 5 -120 3 0} {
        dev M$m -360 $y 0 1
        dev M[expr {$m + 1}] 360 $y 0 0
    }
    dev M0 -20 -440 0 0
    dev M1 -140 -190 0 0
    dev M2 140 -190 0 1
    W vdd {-460 -520} [list 380 $top]
    W vss {-460 80} [list 380 $bot]
    ilma::sch::port iopin -460 $top vdd 0 1
    ilma::sch::port iopin -460 $bot vss 0 1
    foreach m {M9 M0 M10} { tie $m [list 0 $top] }
    foreach m {M3 M4} { tie $m [list 0 $bot] }
    foreach s {1 2} side {-1 1} {
        lassign [expr {$s == 1 ? {M9 M7 M5 M3} : {M10 M8 M6 M4}}] ms mc mn mk
        set p p$s; set f f$s
        set out [expr {$s == 1 ? "outn" : "outp"}]
        W $p [P $ms D] [P $mc S]
        ilma::sch::name [list [X [P $ms D]] -370] $p v
        W $out [P $mc D] [P $mn D]
        W $out [list [X [P $mc D]] -210] [list [expr {$side * 460}] -210]
        ilma::sch::port opin [expr {$side * 460}] -210 $out 0 [expr {$side < 0}]
        W $f [P $mn S] [P $mk D]
        set md [expr {$s == 1 ? "M1" : "M2"}]
        W $f [P $md D] [list [X [P $md D]] -60] [list [X [P $mn S]] -60]
        ilma::sch::name [list [expr {$side * 220}] -60] $f
    }
    # bulks on the supply, away from their sources
    foreach m {M7 M1 M5} { bulk $m [expr {$m eq "M1" ? "r" : "l"}] }
    foreach m {M8 M2 M6} { bulk $m [expr {$m eq "M2" ? "l" : "r"}] }
    # tail
    W tail [P M1 S] {-120 -250} {120 -250} [P M2 S]
    W tail [P M0 D] {0 -250}
    ilma::sch::name {-60 -250} tail
    # gate rows, each fed from its port above the row at x = -260
    W vbp [P M9 G] {-340 -370} {340 -370} [P M10 G]
    W vbp [P M0 G] {-40 -370}
    foreach {net a b y} {vbp {} {} -370 vcp M7 M8 -300 vcn M5 M6 -120 cmfb M3 M4 0} {
        if {$a ne ""} { W $net [P $a G] [P $b G] }
        W $net [list -260 [expr {$y - 30}]] [list -260 $y]
        # an iopin's body lies the other way round: rot 3 puts it above the point too
        if {$net eq "cmfb"} {
            ilma::sch::port iopin -260 [expr {$y - 30}] $net 3 0
        } else {
            ilma::sch::port ipin -260 [expr {$y - 30}] $net 1 0
        }
    }
    W inp {-220 -190} [P M1 G]
    ilma::sch::port ipin -220 -190 inp
    W inn {220 -190} [P M2 G]
    ilma::sch::port ipin 220 -190 inn 0 1
    all_placed ota_core
    ilma::sch::result
}

# --- ota_bias: every gate bias from one reference current -------------------------------
# The reference diode MB1 at the left, then a column per branch: vbp (MB3 over MB2), vcp
# (MB5, MB6 over MB4), vcn (MB7 over MB8, MB9), vbn (MB10 over MB11); PMOS on top, NMOS
# at the bottom. The NMOS mirror gates (iref) and the PMOS mirror gates (vbp) are each
# one wire across, the diodes tied gate to drain beside the device.
proc otasch::bias {} {
    ilma::sch::begin
    note -80 -520 ota_bias "gate biases of the core and the CMFB from one reference current"
    set top -400; set bot 80
    # columns at x = 0, 200, ... ; rows: PMOS -320, middle -160, NMOS 0
    dev MB1 0 0
    dev MB3 200 -320;  dev MB2 200 0
    dev MB5 400 -320;  dev MB6 400 -160;  dev MB4 400 0
    dev MB7 600 -320;  dev MB8 600 -160;  dev MB9 600 0
    dev MB10 800 -320; dev MB11 800 0
    W vdd [list -80 $top] [list 820 $top]
    W vss [list -80 $bot] [list 820 $bot]
    ilma::sch::port iopin -80 $top vdd 0 1
    ilma::sch::port iopin -80 $bot vss 0 1
    foreach m {MB3 MB5 MB7 MB10} { tie $m [list 0 $top] }
    foreach m {MB1 MB2 MB4 MB9 MB11} { tie $m [list 0 $bot] }
    bulk MB6 r
    bulk MB8 r
    # diodes: gate to drain by a short L at the drain's level
    foreach m {MB3 MB5 MB6 MB8 MB9 MB11} {
        set net [dict get [row $m] d]
        W $net [P $m G] [list [X [P $m G]] [Y [P $m D]]] [P $m D]
    }
    # reference: iref enters at the top of MB1's drain wire
    W iref [P MB1 D] {20 -260}
    ilma::sch::port ipin 20 -260 iref 1 0
    # the NMOS mirror gates, one wire from MB1 (a diode by it) to MB2 and MB4
    W iref [P MB1 G] {-20 -60} {20 -60}
    W iref {20 -60} {380 -60}
    W iref [P MB2 G] {180 -60}
    W iref [P MB4 G] {380 -60}
    # branches
    W vbp [P MB3 D] [P MB2 D]
    W pb [P MB5 D] [P MB6 S]
    ilma::sch::name {420 -220} pb v
    W vcp [P MB6 D] [P MB4 D]
    W vcn [P MB7 D] [P MB8 D]
    W nb [P MB8 S] [P MB9 D]
    ilma::sch::name {620 -80} nb v
    W vbn [P MB10 D] [P MB11 D]
    # the PMOS mirror gates: vbp from MB3's drain to MB7 and MB10
    W vbp {220 -260} {780 -260}
    W vbp [P MB7 G] {580 -260}
    W vbp [P MB10 G] {780 -260}
    # outputs, each a stub to the right of its node
    foreach {net x y} {vbp 220 -160 vcp 420 -80 vcn 620 -240 vbn 820 -160} {
        W $net [list $x $y] [list [expr {$x + 80}] $y]
        ilma::sch::port opin [expr {$x + 80}] $y $net
    }
    all_placed ota_bias
    ilma::sch::result
}

# --- ota_cmfb: switched-capacitor CMFB (Castello) ---------------------------------------
# Mirror symmetric about the cmfb node in the middle. Per side, from the outside in:
# the phi1 switches (transmission gate to vocm on top, NMOS to vbn below), the switched
# cap CS between them, the phi2 switches (gate to the output on top, NMOS to cmfb below)
# and the hold cap CC from the output to cmfb. Each phase's gates on one side are one
# wire from the top switch to the bottom one; the two sides meet by the phase's name.
# Transmission-gate bulks are labels (they sit inside the gate's loop).
proc otasch::cmfb {} {
    ilma::sch::begin
    note -660 -640 ota_cmfb "switched-capacitor common-mode feedback (Castello), mirror symmetric about cmfb"
    # rows: gate PMOS and NMOS axes (the gate's texts inside it need the room), the
    # node between, the bottom switches, the vss rail under their bulks
    set yP -340; set yN -140; set yM -240; set yB 0; set yvss 100
    set l1 [dict create]
    foreach side {-1 1} {
        set L [expr {$side < 0}]
        lassign [expr {$L ? {MP1 MN1 MP2 MN2 MN3 MN4 CS1 CC1 ap bp outp}
                        : {MP5 MN5 MP6 MN6 MN7 MN8 CS2 CC2 an bn outn}}] \
            p1 n1 p2 n2 n3 n4 cs cc a b out
        set o [expr {$L ? "l" : "r"}]; set i [expr {$L ? "r" : "l"}]
        set x1 [expr {$side * 520}]; set x2 [expr {$side * 280}]
        set xs [expr {$side * 400}]; set xc [expr {$side * 140}]
        # a horizontal switch: gate up or down, the pin on net outer to the outside
        foreach {m x ya g outer} [list $p1 $x1 $yP u vocm $n1 $x1 $yN d vocm \
                                      $p2 $x2 $yP u $a $n2 $x2 $yN d $a \
                                      $n3 $x1 $yB u vbn $n4 $x2 $yB u $b] {
            set r [row $m]
            set want [dict create G $g]
            if {[dict get $r d] eq $outer} { lappend want D $o S $i } else { lappend want S $o D $i }
            # the axis sits 20 from the origin, on the side away from the gate
            dev $m $x [expr {$g eq "u" ? $ya - 20 : $ya + 20}] 0 0 $want
        }
        # the caps' texts to the outside of each half
        dev $cs $xs -120 0 [expr {!$L}]
        dev $cc $xc -120 0 [expr {!$L}]
        # transmission gates: both ends joined, the node taken from the joint's middle
        foreach {p n} [list $p1 $n1 $p2 $n2] {
            foreach pin {D S} {
                W [dict get [row $p] [string tolower $pin]] [P $p $pin] [P $n $pin]
            }
            ilma::sch::label [P $p B] vdd d
            ilma::sch::label [P $n B] vss u
        }
        set xo1 [expr {$x1 + $side * 30}]; set xi1 [expr {$x1 - $side * 30}]
        set xo2 [expr {$x2 + $side * 30}]; set xi2 [expr {$x2 - $side * 30}]
        # a: phi1 gate's inner end to the phi2 gate's outer end, CS's top plate between
        W $a [list $xi1 $yM] [list $xo2 $yM]
        W $a [list $xs $yM] [P $cs c0]
        ilma::sch::name [list [expr {$xs + $side * 50}] $yM] $a
        W $b [list $xi1 $yB] [list $xo2 $yB]
        W $b [P $cs c1] [list $xs $yB]
        ilma::sch::name [list [expr {$xs + $side * 50}] $yB] $b
        # the output to CC's top plate, and its port towards the middle
        W $out [list $xi2 $yM] [list $xc $yM] [P $cc c0]
        W $out [list $xc $yM] [list [expr {$side * 60}] $yM]
        ilma::sch::port ipin [expr {$side * 60}] $yM $out 0 $L
        W cmfb [P $cc c1] [list $xc $yB]
        # phases: top switch's gate down to the bottom switch's gate
        W phi1 [P $n1 G] [P $n3 G]
        W phi2 [P $n2 G] [P $n4 G]
        # bottom switches' bulks on the vss rail
        foreach m [list $n3 $n4] { W vss [P $m B] [list [X [P $m B]] $yvss] }
        dict set l1 $side [list $x1 $x2]
    }
    # cmfb across the middle, its port above
    W cmfb [list -250 $yB] [list 250 $yB]
    W cmfb [list 0 $yB] {0 -60}
    ilma::sch::port opin 0 -60 cmfb 3 0
    # phase ports on the left side (outside the phase's wire), labels on the right
    foreach {net x d} {phi1 -520 -70 phi2 -280 80} {
        W $net [list $x -70] [list [expr {$x + $d}] -70]
        ilma::sch::port ipin [expr {$x + $d}] -70 $net 0 [expr {$d > 0}]
        W $net [list [expr {-$x}] -70] [list [expr {-$x - $d}] -70]
        ilma::sch::label [list [expr {-$x - $d}] -70] $net [expr {$d > 0 ? "l" : "r"}]
    }
    # inverted phases: the PMOS gates' buses above, phi1b outermost
    W phi1b [P MP1 G] {-520 -460} {520 -460} [P MP5 G]
    W phi1b {-600 -460} {-520 -460}
    ilma::sch::port ipin -600 -460 phi1b
    W phi2b [P MP2 G] {-280 -420} {280 -420} [P MP6 G]
    W phi2b {-420 -420} {-280 -420}
    ilma::sch::port ipin -420 -420 phi2b
    # vss rail under the bottom switches, vbn and vocm around the outside
    W vss [list -560 $yvss] [list 520 $yvss]
    ilma::sch::port iopin -560 $yvss vss 0 1
    W vbn {-550 0} {-600 0} {-600 140} {600 140} {600 0} {550 0}
    W vbn {0 140} {0 180} {-60 180}
    ilma::sch::port ipin -60 180 vbn
    W vocm {-550 -240} {-640 -240} {-640 220} {640 220} {640 -240} {550 -240}
    W vocm {0 220} {0 260} {-60 260}
    ilma::sch::port ipin -60 260 vocm
    ilma::sch::port iopin -640 -520 vdd 0 1
    all_placed ota_cmfb
    ilma::sch::result
}

# --- ota: the three cells --------------------------------------------------------------
# The bias at the left feeds the core's gate rows straight across; the CMFB below the
# core takes both outputs and returns cmfb to the core.
# probe: the bench ota_tb_cmloop's Middlebrook probe in the return (cmfba -> cmfbb).
proc otasch::top_cells {{variant {}} {yc 340}} {
    ilma::sch::device ota_bias.sym -460 0 0 0 [dict create name xbias] \
        [dict create vdd vdd vss vss iref iref vbp vbp vcp vcp vcn vcn vbn vbn]
    if {$variant ni {{} probe}} { error "top_cells: \"$variant\" is neither the top's drawing nor the probe's" }
    set cmfbpin [dict get {probe cmfbb {} cmfb} $variant]
    ilma::sch::device ota_core.sym 0 0 0 0 [dict create name xcore] \
        [dict create vdd vdd vss vss inp inp inn inn outp outp outn outn vbp vbp vcp vcp \
             vcn vcn cmfb $cmfbpin]
    ilma::sch::device ota_cmfb.sym 0 $yc 0 0 [dict create name xcmfb] \
        [dict create vdd vdd vss vss outp outp outn outn cmfb [expr {$variant eq "probe" ? "cmfba" : "cmfb"}] \
             vbn vbn vocm vocm phi1 phi1 phi1b phi1b phi2 phi2 phi2b phi2b]
    foreach net {vbp vcp vcn} {
        W $net [P xbias $net] [P xcore $net]
        ilma::sch::name [list -330 [Y [P xcore $net]]] $net
    }
    # vbn down the left to the CMFB
    W vbn [P xbias vbn] {-300 60} [list -300 $yc] [P xcmfb vbn]
    ilma::sch::name {-300 200} vbn v
    # supplies: rails for the bias and the core; the core's vss and the CMFB's vdd, which
    # face each other between the two, by their names
    W vdd [P xbias vdd] {-460 -160} {0 -160} [P xcore vdd]
    set yv [expr {$yc + 180}]
    W vss [P xbias vss] [list -460 $yv] [list 0 $yv] [P xcmfb vss]
    ilma::sch::label [P xcore vss] vss d
    ilma::sch::label [P xcmfb vdd] vdd u
    # outputs: outp (upper) drops outside outn's port, outn inside it
    W outp [P xcore outp] {320 -20} [list 320 [Y [P xcmfb outp]]] [P xcmfb outp]
    W outn [P xcore outn] {140 20} [list 140 [Y [P xcmfb outn]]] [P xcmfb outn]
    # the CMFB's output back to the core's cmfb row
    set yr [Y [P xcmfb cmfb]]
    switch -- $variant {
        probe {
            # the probe's series source sits between (-200, 80) and (-200, 140)
            W cmfba [P xcmfb cmfb] [list -200 $yr] {-200 140}
            ilma::sch::name [list -150 $yr] cmfba
            W cmfbb {-200 80} {-200 60} [P xcore cmfb]
            ilma::sch::name {-170 60} cmfbb
        }
        default {
            W cmfb [P xcmfb cmfb] [list -200 $yr] {-200 60} [P xcore cmfb]
            ilma::sch::name {-150 60} cmfb
        }
    }
}

proc otasch::top {} {
    ilma::sch::begin
    note -640 -300 ota "the OTA: core, bias and switched-capacitor CMFB"
    top_cells
    # ports
    ilma::sch::port iopin -560 -160 vdd 0 1
    W vdd {-560 -160} {-460 -160}
    ilma::sch::port iopin -560 520 vss 0 1
    W vss {-560 520} {-460 520}
    W iref [P xbias iref] {-620 0}
    ilma::sch::port ipin -620 0 iref
    foreach net {inp inn} y {-40 -20} {
        W $net [P xcore $net] [list -200 $y]
        ilma::sch::port ipin -200 $y $net
    }
    W outp {320 -20} {400 -20}
    ilma::sch::port opin 400 -20 outp
    W outn {140 20} {300 20}
    ilma::sch::port opin 300 20 outn
    W vocm [P xcmfb vocm] {-200 380}
    ilma::sch::port ipin -200 380 vocm
    foreach net {phi1 phi1b phi2 phi2b} {
        set p [P xcmfb $net]
        W $net $p [list 260 [Y $p]]
        ilma::sch::port ipin 260 [Y $p] $net 0 1
    }
    ilma::sch::result
}

proc otasch::symbols {} {
    variable sympins; variable boxes
    set out [dict create]
    dict for {c pins} $sympins { dict set out $c.sym [ilma::sch::cellsym [dict get $boxes $c] $pins] }
    return $out
}

# Writes every view into dir (only the files whose text changes, so make keeps what
# depends on them). Returns the files' names.
proc otasch::write_all {dir sizes} {
    variable rows
    set rows [ota::sizes $sizes]
    file mkdir $dir
    set ilma::sch::symdirs [list $dir]
    set out {}
    dict for {f t} [symbols] { ilma::update [file join $dir $f] $t; lappend out $f }
    foreach c {core bias cmfb} {
        ilma::update [file join $dir ota_$c.sch] [$c]
        lappend out ota_$c.sch
    }
    ilma::update [file join $dir ota.sch] [top]
    lappend out ota.sch
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main ota_sch.tcl {
        set usage "usage: tclsh ota/ota_sch.tcl ?-out DIR? ?-sizes FILE?"
        set dir [ilma::root ota]
        set sizes {}
        set args $argv
        if {[llength $args] && [string index [lindex $args 0] 0] ne "-"} {
            # the old form: OUT.sch ?SIZES.csv?
            if {[llength $args] > 2} { error "$usage (got: $argv)" }
            set dir [file dirname [file normalize [lindex $args 0]]]
            set sizes [lindex $args 1]
            set args {}
        }
        while {[llength $args]} {
            set args [lassign $args o v]
            if {$v eq ""} { error "$usage (got: $argv)" }
            switch -- $o {
                -out { set dir [file normalize $v] }
                -sizes { set sizes [file normalize $v] }
                default { error "$usage (got: $argv)" }
            }
        }
        if {$sizes ne "" && $sizes ne [ilma::root ota ota_sizes.csv] && [file normalize $dir] eq [ilma::root ota]} {
            error "-sizes [file tail $sizes]: another table draws into a folder of its own (-out DIR), never over ota/"
        }
        set files [otasch::write_all $dir $sizes]
        puts "wrote [join $files { }] in $dir"
    }
}
