#!/usr/bin/env tclsh
# Draws the behavioural view of the loop as xschem files: the symbols of the Verilog-A
# modules (loop/dsm_*.sym), the modulator (loop/dsm_beh.sch, loop/dsm_beh.sym), its
# bench (loop/loop_tb_beh.sch) and their pictures (loop/*.svg).
#   tclsh loop/dsm_beh_sch.tcl ?-out DIR? ?-nosvg?
# DIR (default loop/) receives every file; the committed copies are this script's output.
#
# The schematics are drawn the way a designer draws them: instances in the textbook
# arrangement, joined by wires; net labels only on ports and on nets that run far (the
# phases, references, common mode, the OTA outputs that loop back). Each instance is
# placed with the nets its pins are meant to have (the intent); the wires and labels are
# drawn separately, and tests/test_beh.tcl holds xschem's netlist of the drawing against
# that intent, so a wire that misses a pin, or touches one it should not, is caught.
# Values are parameter names only ({cs1}, {t_nov}, ...): loop/beh_run.tcl writes the
# .param lines from loop_sizes.csv and beh_params.csv.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval dsmsch {
    variable buf ""
    variable wires {}
    variable pins {}
    variable intent {}
    variable labels {}
    variable mir 0
    variable side p
    variable symdir ""
}

# --- geometry -----------------------------------------------------------------------------

# A symbol's pin point under xschem's transform: flip mirrors x, then rot turns by
# 90 degrees steps (xschem's ROTATION macro).
proc dsmsch::xf {rot flip px py} {
    if {$flip} { set px [expr {-$px}] }
    switch -- $rot {
        0 { return [list $px $py] }
        1 { return [list [expr {-$py}] $px] }
        2 { return [list [expr {-$px}] [expr {-$py}]] }
        3 { return [list $py [expr {-$px}]] }
    }
}

# The n half is the p half mirrored about y = 0: a point's y changes sign, and a symbol
# with rot r, flip f becomes rot 2 - r, flip 1 - f.
proc dsmsch::my {y} { variable mir; expr {$mir ? -$y : $y} }
proc dsmsch::mrot {rot flip} {
    variable mir
    if {!$mir} { return [list $rot $flip] }
    list [expr {(6 - $rot) % 4}] [expr {1 - $flip}]
}

# Net names of one half: % is this side's letter, ~ the other's (vref% is vrefp on the p
# half and vrefn on the n half, o2~ the opposite OTA2 output).
proc dsmsch::nn {net} {
    variable side
    set o [expr {$side eq "p" ? "n" : "p"}]
    string map [list % $side ~ $o] $net
}

# pin -> {x y} in the symbol's own frame, in the pin order; the folder being written
# first, so a fresh drawing reads its fresh symbols
proc dsmsch::sympins {sym} {
    variable symdir
    ilma::sch::pins $sym [list $symdir [ilma::root loop]]
}

proc dsmsch::quote {v} { ilma::sch::quote $v }

proc dsmsch::fmt {v} {
    set v [expr {double($v)}]
    if {$v == round($v)} { return [expr {int(round($v))}] }
    return $v
}

proc dsmsch::begin {} {
    variable buf; variable wires {}; variable pins {}; variable intent {}; variable labels {}
    variable mir 0; variable side p
    set buf "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set wires {}; set pins {}; set intent {}; set labels {}
}

# Places sym as instance name at (x, y) of the current half; nets: pin -> intended net
# (names of the half, % and ~ resolved). Returns the name.
proc dsmsch::inst {sym name x y rot flip props nets} {
    variable buf; variable pins; variable intent
    lassign [mrot $rot $flip] r f
    set y [my $y]
    set pr "name=$name\n"
    dict for {k v} $props { append pr "$k=[quote $v]\n" }
    append buf "C {$sym} [fmt $x] [fmt $y] $r $f {$pr}\n"
    dict for {pin pt} [sympins $sym] {
        lassign [xf $r $f {*}$pt] px py
        dict set pins $name $pin [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    foreach pin [dict keys [sympins $sym]] {
        if {![dict exists $nets $pin]} { error "$name ($sym): no net for pin $pin" }
    }
    dict for {pin net} $nets {
        if {![dict exists [sympins $sym] $pin]} { error "$name ($sym) has no pin $pin" }
        dict set intent $name $pin [nn $net]
    }
    return $name
}

# absolute point of a placed pin (% in the pin's name: this half's letter)
proc dsmsch::P {name pin} {
    variable pins
    set pin [nn $pin]
    if {![dict exists $pins $name $pin]} { error "no pin $name.$pin" }
    dict get $pins $name $pin
}

# a point of the current half (its y mirrored on the n half)
proc dsmsch::pt {x y} { list $x [my $y] }

# corner points for L-shaped runs: horizontal then vertical, or vertical then horizontal
proc dsmsch::hv {a b} { list [lindex $b 0] [lindex $a 1] }
proc dsmsch::vh {a b} { list [lindex $a 0] [lindex $b 1] }

# A wire through the points given (each a {x y}), every segment horizontal or vertical.
proc dsmsch::W {args} {
    variable wires
    for {set i 0} {$i < [llength $args] - 1} {incr i} {
        lassign [lindex $args $i] x1 y1
        lassign [lindex $args $i+1] x2 y2
        if {$x1 == $x2 && $y1 == $y2} continue
        if {$x1 != $x2 && $y1 != $y2} { error "wire ($x1,$y1)-($x2,$y2) is not orthogonal" }
        lappend wires [list $x1 $y1 $x2 $y2]
    }
}

# A net label (lab_pin) at a point that is a pin or a wire's end; text to the left of
# the point (dir l), right (r), above (u) or below (d).
proc dsmsch::L {p net {dir l}} {
    variable buf; variable labels
    lassign $p x y
    set net [nn $net]
    lassign [dict get {l {0 0} r {0 1} u {1 0} d {3 0}} $dir] r f
    if {$dir in {u d}} {
        # vertical labels read bottom-up; the n half keeps the same reading direction
        variable mir
        if {$mir} { set r [expr {$dir eq "u" ? 3 : 1}] }
    }
    append buf "C {lab_pin.sym} [fmt $x] [fmt $y] $r $f {name=l[llength $labels] sig_type=std_logic lab=$net}\n"
    lappend labels [list $x $y $net]
}

proc dsmsch::port {kind p net {flip 0}} {
    variable buf; variable labels
    lassign $p x y
    append buf "C {$kind.sym} [fmt $x] [fmt $y] 0 $flip {name=p[llength $labels] lab=$net}\n"
    lappend labels [list $x $y $net]
}

proc dsmsch::text {p t {size 0.4}} {
    variable buf
    lassign $p x y
    append buf "T {$t} [fmt $x] [fmt $y] 0 0 $size $size {}\n"
}

# a code block: xschem writes \\" as a quote inside a quoted value
proc dsmsch::code {p name value} {
    variable buf
    lassign $p x y
    set v [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\\\""] $value]
    append buf "C {code_shown.sym} [fmt $x] [fmt $y] 0 0 {name=$name only_toplevel=false value=\"$v\"}\n"
}

# Every point where wires may join: pin points, label points and wire ends. A wire that
# passes over such a point is split there, so that each wire ends on a pin or on another
# wire's end (xschem joins wires only where they meet, and a junction dot shows it).
proc dsmsch::junctions {} {
    variable wires; variable pins; variable labels
    set pts {}
    dict for {n pp} $pins { dict for {pin p} $pp { lappend pts $p } }
    foreach l $labels { lappend pts [lrange $l 0 1] }
    foreach w $wires { lappend pts [lrange $w 0 1] [lrange $w 2 3] }
    return [lsort -unique $pts]
}

proc dsmsch::split_wires {} {
    variable wires
    set pts [junctions]
    set out {}
    foreach w $wires {
        lassign $w x1 y1 x2 y2
        set cuts {}
        foreach p $pts {
            lassign $p px py
            if {$x1 == $x2 && $px == $x1 && $py > min($y1,$y2) && $py < max($y1,$y2)} { lappend cuts $py }
            if {$y1 == $y2 && $py == $y1 && $px > min($x1,$x2) && $px < max($x1,$x2)} { lappend cuts $px }
        }
        if {$x1 == $x2} {
            set ys [lsort -real -unique [concat $y1 $y2 $cuts]]
            for {set i 0} {$i < [llength $ys] - 1} {incr i} { lappend out [list $x1 [lindex $ys $i] $x1 [lindex $ys $i+1]] }
        } else {
            set xs [lsort -real -unique [concat $x1 $x2 $cuts]]
            for {set i 0} {$i < [llength $xs] - 1} {incr i} { lappend out [list [lindex $xs $i] $y1 [lindex $xs $i+1] $y1] }
        }
    }
    set wires [lsort -unique $out]
}

proc dsmsch::finish {} {
    variable buf; variable wires
    split_wires
    set t $buf
    foreach w $wires {
        lassign $w x1 y1 x2 y2
        append t "N [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] {}\n"
    }
    return $t
}

# --- symbols ------------------------------------------------------------------------------

# A symbol file: kind (primitive or subcircuit), format, template, drawing lines, pins
# as {name x y dir} (their order is the pin order of the instance line), texts.
proc dsmsch::symbol {format template draw pinlist texts {type primitive}} {
    set t "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=$type\nformat=\"$format\"\ntemplate=\"$template\"\n}\nV {}\nS {}\nE {}\n"
    foreach d $draw { append t "$d\n" }
    foreach p $pinlist {
        lassign $p nm x y dir
        append t "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$nm dir=$dir}\n"
    }
    foreach x $texts { append t "T {[lindex $x 0]} [lrange $x 1 end] {}\n" }
    return $t
}

proc dsmsch::L4 {x1 y1 x2 y2} { return "L 4 $x1 $y1 $x2 $y2 {}" }
proc dsmsch::A4 {x y r a b} { return "A 4 $x $y $r $a $b {}" }

# OSDI instances take the N prefix and a .model card naming the module (in dsm_beh.sch).
proc dsmsch::symbols {} {
    set s {}
    # switch: a - b, control c on top; the model card sets its logic level
    dict set s dsm_sw.sym [symbol "@spiceprefix@name @pinlist @model" "name=N1 spiceprefix=N model=dsm_swm" \
        [list [L4 -30 0 -12 0] [L4 12 0 30 0] [L4 -12 0 10 -10] [A4 -12 0 2 0 360] [A4 12 0 2 0 360] \
             [L4 0 -20 0 -6]] \
        {{a -30 0 inout} {b 30 0 inout} {c 0 -20 in}} \
        {{@name -25 6 0 0 0.15 0.15}}]
    # OTA: inn on top (the p half's summing node), outp on top, output common mode vcm
    dict set s dsm_ota.sym [symbol "@spiceprefix@name @pinlist @model" "name=N1 spiceprefix=N model=dsm_otam" \
        [list [L4 -40 -50 -40 50] [L4 -40 -50 40 0] [L4 -40 50 40 0] \
             [L4 -60 -20 -40 -20] [L4 -60 20 -40 20] [L4 8 -20 60 -20] [L4 8 20 60 20] \
             [L4 0 25 0 60]] \
        {{inp -60 20 in} {inn -60 -20 in} {outp 60 -20 out} {outn 60 20 out} {vcm 0 60 inout}} \
        {{- -35 -32 0 0 0.3 0.3} {+ -35 8 0 0 0.3 0.3} {+ 14 -40 0 0 0.2 0.2} {- 14 22 0 0 0.2 0.2}
         {@name -30 -70 0 0 0.2 0.2} {vcm 4 40 0 0 0.15 0.15}}]
    # latched comparator: decides at clk's falling edge
    dict set s dsm_cmp.sym [symbol "@spiceprefix@name @pinlist @model" "name=N1 spiceprefix=N model=dsm_cmpm" \
        [list [L4 -40 -40 40 -40] [L4 40 -40 40 40] [L4 40 40 -40 40] [L4 -40 40 -40 -40] \
             [L4 -60 -20 -40 -20] [L4 -60 20 -40 20] [L4 40 -20 60 -20] [L4 40 20 60 20] \
             [L4 -20 40 -20 60] [L4 0 -40 0 -60] [L4 20 40 20 60] [L4 -26 40 -20 32] [L4 -20 32 -14 40]] \
        {{inp -60 -20 in} {inn -60 20 in} {clk -20 60 in} {q 60 -20 out} {qb 60 20 out} {vdd 0 -60 inout} {vss 20 60 inout}} \
        {{+ -36 -30 0 0 0.2 0.2} {- -36 10 0 0 0.2 0.2} {q 26 -30 0 0 0.15 0.15} {qb 20 10 0 0 0.15 0.15}
         {@name -40 -75 0 0 0.2 0.2} {cmp -14 -8 0 0 0.2 0.2}}]
    # AND gate between the supplies
    dict set s dsm_and2.sym [symbol "@spiceprefix@name @pinlist @model" "name=N1 spiceprefix=N model=dsm_andm" \
        [list [L4 -30 -20 0 -20] [L4 -30 20 0 20] [L4 -30 -20 -30 20] [A4 0 0 20 270 180] \
             [L4 -50 -10 -30 -10] [L4 -50 10 -30 10] [L4 20 0 50 0] [L4 0 -20 0 -40] [L4 0 20 0 40]] \
        {{a -50 -10 in} {b -50 10 in} {y 50 0 out} {vdd 0 -40 inout} {vss 0 40 inout}} \
        {{@name -30 -36 0 0 0.15 0.15}}]
    # clock generator: one clock in, the four phases out
    dict set s dsm_clkgen.sym [symbol "@spiceprefix@name @pinlist @model" "name=N1 spiceprefix=N model=dsm_clkm" \
        [list [L4 -60 -50 60 -50] [L4 60 -50 60 50] [L4 60 50 -60 50] [L4 -60 50 -60 -50] \
             [L4 -80 0 -60 0] [L4 60 -30 80 -30] [L4 60 -10 80 -10] [L4 60 10 80 10] [L4 60 30 80 30] \
             [L4 0 -50 0 -60] [L4 0 50 0 60]] \
        {{clk -80 0 in} {phi1 80 -30 out} {phi1e 80 -10 out} {phi2 80 10 out} {phi2e 80 30 out} {vdd 0 -60 inout} {vss 0 60 inout}} \
        {{clk -55 -8 0 0 0.18 0.18} {phi1 20 -38 0 0 0.18 0.18} {phi1e 20 -18 0 0 0.18 0.18}
         {phi2 20 2 0 0 0.18 0.18} {phi2e 20 22 0 0 0.18 0.18} {@name -60 -75 0 0 0.2 0.2}
         {"non-overlap" -50 30 0 0 0.15 0.15}}]
    # noise source: two series voltage sources, +v/2 and -v/2 (XSPICE filesource; the
    # model card names the file and each side's sign)
    dict set s dsm_nz.sym [symbol "@spiceprefix@name %%vd(\\\[ @@op @@ip @@on @@in \\\]) @model" "name=A1 spiceprefix=A model=nz_x" \
        [list [A4 0 -20 10 0 360] [A4 0 20 10 0 360] [L4 -30 -20 -10 -20] [L4 10 -20 30 -20] \
             [L4 -30 20 -10 20] [L4 10 20 30 20] [L4 -5 -20 5 -20] [L4 -5 20 5 20] [L4 0 -25 0 -15]] \
        {{ip -30 -20 inout} {op 30 -20 inout} {in -30 20 inout} {on 30 20 inout}} \
        {{@name -20 -45 0 0 0.15 0.15} {@model -20 35 0 0 0.15 0.15}}]
    # the modulator: the transistor view's pins
    dict set s dsm_beh.sym [symbol "@name @pinlist @symname" "name=x1" \
        [list [L4 -120 -80 120 -80] [L4 120 -80 120 80] [L4 120 80 -120 80] [L4 -120 80 -120 -80] \
             [L4 0 -100 0 -80] [L4 0 80 0 100] [L4 -60 80 -60 100] \
             [L4 -140 -60 -120 -60] [L4 -140 -20 -120 -20] [L4 -140 20 -120 20] [L4 -140 60 -120 60] \
             [L4 120 -60 140 -60] [L4 120 -20 140 -20] [L4 120 20 140 20] [L4 120 60 140 60]] \
        {{vdd 0 -100 inout} {vss 0 100 inout} {inp -140 -60 in} {inn -140 -20 in} {vrefp 140 -60 in}
         {vrefn 140 -20 in} {vcm -140 20 in} {iref 140 60 inout} {clk -140 60 in} {dout 140 20 out}
         {vicm -60 100 in}} \
        {{@symname -50 -10 0 0 0.3 0.3} {@name 70 -105 0 0 0.25 0.25}
         {vdd 5 -78 0 0 0.18 0.18} {vss 5 65 0 0 0.18 0.18} {inp -115 -68 0 0 0.18 0.18}
         {inn -115 -28 0 0 0.18 0.18} {vcm -115 12 0 0 0.18 0.18} {clk -115 52 0 0 0.18 0.18}
         {vrefp 75 -68 0 0 0.18 0.18} {vrefn 75 -28 0 0 0.18 0.18} {dout 80 12 0 0 0.18 0.18}
         {iref 85 52 0 0 0.18 0.18} {vicm -55 65 0 0 0.18 0.18}} subcircuit]
    return $s
}

# --- the modulator ------------------------------------------------------------------------

# Switch at (x, y): horizontal (dir h: n1 at a on the left, n2 at b on the right, control
# up), hanging down from (x, y) (dir v: n1 at a on top, n2 at b below, control right) or
# standing up on (x, y) (dir u: n1 at b below, n2 at a on top, control right). A far end
# whose net runs far (vcm, a reference) gets its label. phase: the control's net.
proc dsmsch::sw {name x y dir phase n1 n2 {far ""}} {
    switch -- $dir {
        h { inst dsm_sw.sym $name $x $y 0 0 {} [dict create a $n1 b $n2 c $phase] }
        v { inst dsm_sw.sym $name $x [expr {$y + 30}] 1 0 {} [dict create a $n1 b $n2 c $phase] }
        u { inst dsm_sw.sym $name $x [expr {$y - 30}] 1 0 {} [dict create b $n1 a $n2 c $phase] }
    }
    L [P $name c] $phase [expr {$dir eq "h" ? "u" : "r"}]
    if {$far ne ""} {
        L [P $name [expr {$dir eq "u" ? "a" : "b"}]] $n2 $far
    }
    return $name
}

# capacitor between m (left) and p (right), horizontal, centre (x, y); or vertical (v),
# p on top
proc dsmsch::cap {name x y value m p {dir h}} {
    if {$dir eq "h"} {
        inst capa.sym $name $x $y 1 0 [dict create value "\{$value\}" m 1] [dict create p $p m $m]
    } else {
        inst capa.sym $name $x $y 0 0 [dict create value "\{$value\}" m 1] [dict create p $p m $m]
    }
}

# One half of the differential loop (the p half above the axis; the n half is its mirror).
# x grows to the right; y < 0 is up on the p half. Rows: the input/integrator-2 path at
# y = -140, the DAC and feedback capacitors at -260, the resonator's T network and Ci2
# at -400; the OTAs and the noise sources sit on the axis (their pins at y = -+20).
proc dsmsch::half {s} {
    variable mir; variable side
    set side $s
    set mir [expr {$s eq "n"}]
    set r1 -140; set r2 -260; set r3 -400
    set u $s

    # input: the sampled input comes from the noise source's output at y = -20
    sw Sin$u -690 $r1 h phi1 in%_s b1%
    W [P NS1 o%] [pt -640 -20] [pt -640 -80] [pt -760 -80] [pt -760 $r1] [P Sin$u a]
    # the shared input/DAC capacitor's bottom plate: input in phi1, DAC level in phi2
    sw Sdp$u -630 $r1 u phi2d b1% vref% u
    sw Sdn$u -550 $r1 u phi2db b1% vref~ u
    cap Cs1$u -460 $r1 cs1 b1% t1%
    W [P Sin$u b] [P Cs1$u m]
    # top plate: vicm (the summing nodes' common mode) in phi1e, the summing node in phi2e
    sw St1$u -400 $r1 v phi1e t1% vicm d
    sw Su1$u -330 $r1 h phi2e t1% g1%
    W [P Cs1$u p] [P Su1$u a]
    # summing node g1 (column x = -240): Ci1 to o1 above, the T network's b, the OTA
    W [P Su1$u b] [pt -240 $r1]
    cap Ci1$u -60 $r2 ci1 g1% o1%
    W [pt -240 $r3] [pt -240 -20] [P NZ1 i%]
    W [pt -240 $r2] [P Ci1$u m]
    # o1: the OTA's output to Ci1 and on to integrator 2
    W [P OTA1 out%] [pt 40 -20] [pt 40 $r2] [P Ci1$u p]
    L [pt 40 $r2] o1% u

    # resonator: T network from the other side's x2 (a) to the summing node (b)
    sw Sta$u -750 $r3 h phi1 o2~ a%
    L [P Sta$u a] o2~ l
    sw Sva$u -690 $r3 v phi2 a% vcm d
    cap Ca$u -630 $r3 ca a% m%
    sw Stm$u -570 $r3 v phi1e m% vcm d
    cap Cc$u -480 [expr {$r3 + 30}] cc vcm m% v
    L [P Cc$u m] vcm d
    cap Cb$u -410 $r3 cb m% b%
    sw Stb$u -350 $r3 v phi1e b% vicm d
    W [P Sta$u b] [P Sva$u a] [P Ca$u m]
    W [P Ca$u p] [P Stm$u a] [P Cc$u p] [P Cb$u m]
    W [P Cb$u p] [P Stb$u a]
    sw Sub$u -300 $r3 h phi2e b% g1%
    W [P Stb$u a] [P Sub$u a]
    W [P Sub$u b] [pt -240 $r3]

    # integrator 2: Cs2 samples o1 in phi1, Cd2 the DAC level in phi2, shared top plate
    sw Ss2$u 110 $r1 h phi1 o1% s2%
    W [pt 40 $r1] [P Ss2$u a]
    sw Sv2$u 170 $r1 v phi2 s2% vcm d
    cap Cs2$u 250 $r1 cs2 s2% t2%
    W [P Ss2$u b] [P Cs2$u m]
    sw St2$u 310 $r1 v phi1e t2% vicm d
    sw Su2$u 410 $r1 h phi2e t2% g2%
    W [P Cs2$u p] [P Su2$u a]
    sw Sd2v$u 110 $r2 u phi1 d2% vcm u
    sw Sd2p$u 180 $r2 u phi2d d2% vref% u
    sw Sd2n$u 250 $r2 u phi2db d2% vref~ u
    cap Cd2$u 350 $r2 cd2 d2% t2%
    W [P Sd2v$u b] [P Cd2$u m]
    W [P Cd2$u p] [P Su2$u a]
    # summing node g2 (column x = 460), Ci2 to o2 above
    W [P Su2$u b] [pt 460 $r1]
    cap Ci2$u 640 $r3 ci2 g2% o2%
    W [pt 460 $r3] [pt 460 -20] [P NZ2 i%]
    W [pt 460 $r3] [P Ci2$u m]
    W [P OTA2 out%] [pt 760 -20] [pt 760 $r3] [P Ci2$u p]
    L [pt 760 $r3] o2% u
    W [pt 760 -20] [P CMP in%]
}

proc dsmsch::cell {} {
    variable mir; variable side
    begin
    set mir 0; set side p
    text {-900 -620} "ILMA behavioural loop (dsm_beh): second-order single-bit SC delta-sigma, fully differential" 0.5
    text {-900 -585} "Verilog-A modules (loop/va) and ideal capacitors; values from loop/loop_sizes.csv and loop/beh_params.csv (loop/beh_run.tcl)" 0.3
    text {-900 -560} "phi1: sample (bottom plates on phi1, top plates on phi1e), compare at phi1's fall; phi2: integrate, DAC from the latched bit" 0.3

    # the parts on the axis: noise sources in series with the input and each OTA's input,
    # the OTAs, the comparator
    inst dsm_nz.sym NS1 -670 0 0 0 {model nz_s1} {ip inp op inp_s in inn on inn_s}
    inst dsm_nz.sym NZ1 -190 0 0 0 {model nz_o1} {ip g1p op g1p_o in g1n on g1n_o}
    inst dsm_ota.sym OTA1 -70 0 0 0 {} {inn g1p_o inp g1n_o outp o1p outn o1n vcm vcm}
    inst dsm_nz.sym NZ2 520 0 0 0 {model nz_o2} {ip g2p op g2p_o in g2n on g2n_o}
    inst dsm_ota.sym OTA2 640 0 0 0 {} {inn g2p_o inp g2n_o outp o2p outn o2n vcm vcm}
    inst dsm_cmp.sym CMP 900 0 0 0 {} {inp o2p inn o2n clk phi1 q dout qb doutb vdd vdd vss vss}
    W [P NZ1 op] [P OTA1 inn]
    W [P NZ1 on] [P OTA1 inp]
    W [P NZ2 op] [P OTA2 inn]
    W [P NZ2 on] [P OTA2 inp]
    L [P OTA1 vcm] vcm d
    L [P OTA2 vcm] vcm d
    L [P CMP clk] phi1 d
    L [P CMP vdd] vdd u
    L [P CMP vss] vss d
    # ports and the input's way to the noise source
    port ipin {-880 -140} inp
    port ipin {-880 140} inn
    W {-880 -140} {-820 -140} {-820 -20} [P NS1 ip]
    W {-880 140} {-820 140} {-820 20} [P NS1 in]
    port opin {1060 -20} dout
    W [P CMP q] {1060 -20}
    L [P CMP qb] doutb r

    half p
    half n
    set mir 0; set side p

    # DAC logic: the latched bit gated by phi2, one AND per DAC level
    inst dsm_and2.sym AND1 180 620 0 0 {} {a phi2 b dout y phi2d vdd vdd vss vss}
    inst dsm_and2.sym AND2 180 820 0 0 {} {a phi2 b doutb y phi2db vdd vdd vss vss}
    foreach g {AND1 AND2} y {phi2d phi2db} b {dout doutb} {
        L [P $g a] phi2 l
        L [P $g b] $b l
        L [P $g y] $y r
        L [P $g vdd] vdd u
        L [P $g vss] vss d
    }
    # clock generator from the one clock pin
    inst dsm_clkgen.sym CLK -300 680 0 0 {} {clk clk phi1 phi1 phi1e phi1e phi2 phi2 phi2e phi2e vdd vdd vss vss}
    port ipin {-460 680} clk
    W {-460 680} [P CLK clk]
    foreach ph {phi1 phi1e phi2 phi2e} { L [P CLK $ph] $ph r }
    L [P CLK vdd] vdd u
    L [P CLK vss] vss d
    # the reference current: a resistor-like sink to vss (the transistor view mirrors it)
    inst res.sym Riref -700 700 0 0 [dict create value "\{vcm/beh_iref\}" m 1] {P iref M vss}
    port iopin {-700 640} iref
    W {-700 640} [P Riref P]
    L [P Riref M] vss d
    # supplies, references and common mode come in by name
    port iopin {-880 560} vdd
    port iopin {-880 600} vss
    port ipin {-880 640} vrefp
    port ipin {-880 680} vrefn
    port ipin {-880 720} vcm
    port ipin {-880 760} vicm

    code {450 540} models [models]
    text {-900 920} "Sign convention: x1 = v(o1p) - v(o1n), x2 = v(o2p) - v(o2n); the p summing node g1p feeds the OTA's - input, Ci1 closes to outp, so" 0.3
    text {-900 945} "x1' = x1 + (cs1/ci1)(u - v vref) - (cg/ci1) x2 and x2' = x2 + (cs2/ci2) x1 - (cd2/ci2) v vref, u = v(inp) - v(inn), v = +1 when dout is high." 0.3
    return [finish]
}

# The model cards: one per module, every value a parameter of the deck. The noise files
# hold each cycle's sample twice; amplscale gives the two sides their halves and signs
# (s1 adds to the input on the p side; o1/o2 enter each OTA as x = A (vn - vx)).
proc dsmsch::models {} {
    set fs {amploffset=[0 0] timeoffset=0 timescale=1 timerelative=false amplstep=true}
    return [join [list \
        ".model dsm_swm dsm_sw vhi=\{vdd\}" \
        ".model dsm_otam dsm_ota a0=\{ota_a0\} gm=\{beh_gm\} imax=\{beh_imax\} vsw=\{beh_vsw\} cout=\{beh_cout\}" \
        ".model dsm_cmpm dsm_cmp vos=\{cmp_vos\} tie=\{beh_tie\}" \
        ".model dsm_andm dsm_and2" \
        ".model dsm_clkm dsm_clkgen tnov=\{t_nov\} tearly=\{t_early\}" \
        ".model nz_s1 filesource (file=\"nz_s1.txt\" amplscale=\[0.5 -0.5\] $fs)" \
        ".model nz_o1 filesource (file=\"nz_o1.txt\" amplscale=\[-0.5 0.5\] $fs)" \
        ".model nz_o2 filesource (file=\"nz_o2.txt\" amplscale=\[-0.5 0.5\] $fs)"] \n]
}

# --- the bench ------------------------------------------------------------------------

proc dsmsch::vsrc {name x y value p m} {
    inst vsource.sym $name $x $y 0 0 [dict create value $value savecurrent false] [dict create p $p m $m]
}

proc dsmsch::bench {} {
    variable mir; variable side
    begin
    set mir 0; set side p
    text {-540 -320} "loop_tb_beh: the behavioural modulator with its supplies, references, clock and a differential sine around vcm" 0.45
    text {-540 -290} "values are parameters written by loop/beh_run.tcl (beh_amp: differential peak, beh_fin: tone, beh_clk_*: clock edges)" 0.3
    inst dsm_beh.sym xdut 200 0 0 0 {} {vdd vdd vss vss inp inp inn inn vrefp vrefp vrefn vrefn vcm vcm iref iref clk clk dout dout vicm vicm}
    # supplies, common mode, clock and references: each a source to ground at the bottom
    set gy 260
    foreach {nm x val net} {Vdd -540 {dc {vdd}} vdd Vcm -340 {dc {vcm}} vcm Vss 300 {dc 0} vss
                            Vrefn 560 {dc {vcm-vref/2}} vrefn Vrefp 660 {dc {vcm+vref/2}} vrefp Vicm 60 {dc {vicm}} vicm
                            Vclk -120 {pulse({vdd} 0 {beh_clk_td} {beh_clk_tr} {beh_clk_tr} {beh_clk_pw} {t_period})} clk} {
        vsrc $nm $x 200 $val $net 0
        L [P $nm p] $net u
        W [P $nm m] [list $x $gy]
        inst gnd.sym g$nm $x $gy 0 0 {} {p 0}
    }
    # the input: two sources around vcm, each half the differential sine
    vsrc Vinp -420 -110 "sin(0 {beh_amp/2} {beh_fin} 0 0 0)" inp vcm
    vsrc Vinn -200 -110 "sin(0 {-beh_amp/2} {beh_fin} 0 0 0)" inn vcm
    L [P Vinp p] inp u
    L [P Vinn p] inn u
    # the reference current into the iref pin, from vdd
    inst isource.sym Iref 420 150 2 0 [dict create value "\{beh_iref\}"] {p vdd m iref}
    L [P Iref p] vdd d
    L [P Iref m] iref u

    # wires: the sources to the modulator's pins
    W [P Vdd p] {-540 -200} {200 -200} [P xdut vdd]
    W [P xdut vss] {200 140} {300 140} [P Vss p]
    W [P Vinp p] {-420 -170} {-40 -170} {-40 -60} [P xdut inp]
    W [P Vinn p] {-200 -150} {-80 -150} {-80 -20} [P xdut inn]
    W [P Vinp m] {-420 20} [P xdut vcm]
    W [P Vinn m] {-200 20}
    W [P Vcm p] {-340 20}
    W [P Vclk p] {-120 60} [P xdut clk]
    W [P Vicm p] {60 130} {140 130} [P xdut vicm]
    W [P xdut vrefp] {660 -60} [P Vrefp p]
    W [P xdut vrefn] {560 -20} [P Vrefn p]
    W [P xdut iref] {420 60} [P Iref m]
    port opin {500 20} dout
    W [P xdut dout] {500 20}
    return [finish]
}

# --- writing ------------------------------------------------------------------------------

proc dsmsch::write_all {dir {svg 1}} {
    variable symdir
    file mkdir $dir
    set symdir $dir
    # written only when they change, so that make keeps the records that depend on them
    dict for {f t} [symbols] { ilma::update [file join $dir $f] $t }
    ilma::update [file join $dir dsm_beh.sch] [cell]
    ilma::update [file join $dir loop_tb_beh.sch] [bench]
    if {$svg} {
        ilma::sch::pictures $dir $dir {dsm_beh loop_tb_beh} [list $dir [ilma::root loop]] loop_svg
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_beh_sch.tcl {
        set out [ilma::root loop]
        set svg 1
        set args $argv
        while {[llength $args]} {
            set args [lassign $args o]
            switch -- $o {
                -out { set args [lassign $args out]; if {$out eq ""} { error "-out needs a folder" } }
                -nosvg { set svg 0 }
                default { error "unknown option \"$o\"; usage: tclsh loop/dsm_beh_sch.tcl ?-out DIR? ?-nosvg?" }
            }
        }
        ilma::kit
        dsmsch::write_all [file normalize $out] $svg
    }
}
