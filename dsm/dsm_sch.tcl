#!/usr/bin/env tclsh
# Draws the modulator's transistor view as xschem files, from the sizing's tables:
#   dsm/dsm.sch, dsm/dsm.sym   the modulator (pins of the behavioural view and vicm)
#   dsm/sw_*.sch, dsm/sw_*.sym one cell a switch size in dsm/dsm_switches.csv (an NMOS, a
#                              PMOS or a transmission gate between a and b)
#   dsm/dsm_nz.sym             one side's seeded noise source (the records' kT/C and OTA
#                              noise, as the behavioural view's; the LVS reference of the
#                              layout to come draws the cell without them)
#   dsm/dsm_tb_tran.sch        the bench of the transistor records
#   dsm/dsm_tb_ron.sch         the switches' on-resistance bench (dsm/dsm_ron.tcl)
#   dsm/clk_ideal.sch, .sym    the clock generator's stand-in (ideal sources)
#   dsm/svg/*.svg              their pictures
#   tclsh dsm/dsm_sch.tcl ?-out DIR? ?-nosvg?
#
# Drawn as the behavioural view is (loop/dsm_beh.sch): the p half above the axis, the n
# half its mirror; switches, capacitors, the two OTA cores on the axis with their noise
# sources at their inputs, the comparator reading x2. The OTA cores share one bias cell
# (ota_bias), each has its own switched-capacitor CMFB (ota_cmfb). Every capacitor is a
# number of the loop's unit cap_cmim squares (loop_sizes.csv n_*), its MIM top plate
# (c0) on the summing-node side. The comparator and the non-overlapping clocks (with the
# DAC's gating and the phases' complements) are the behavioural view's modules: named
# stand-ins until their cells exist (the not-met list names them).
# Each instance is placed with the nets its pins are meant to have; ilma::sch::check
# holds the wires to them, so a wire that misses or touches a wrong pin stops the script.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [ilma::root loop loop_files.tcl]
source [ilma::root loop dsm_beh_sch.tcl]

namespace eval dsmx {
    variable sw [dict create]
    variable side p
    variable sg -1
    variable outdir ""
    # complement of each phase a PMOS gate or a transmission gate's PMOS needs
    variable comp {phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb phi2d phi2d_b phi2db phi2db_b}
    variable switchcols {role kind phase wn ln wp lp cap}
}

proc dsmx::P {inst pin} { ilma::sch::pin $inst $pin }
proc dsmx::W {net args} { ilma::sch::path $net {*}$args }

# --- the size table ---------------------------------------------------------------------

proc dsmx::switches {{file {}}} {
    variable switchcols
    if {$file eq ""} { set file [ilma::root dsm dsm_switches.csv] }
    ilma::csv_columns $file $switchcols
    set d [dict create]
    foreach r [ilma::csv_read $file dsmx::Swrow] { dict set d [dict get $r role] $r }
    return $d
}
proc dsmx::Swrow {r} {
    if {[dict get $r kind] ni {n p tg}} { error "column kind: \"[dict get $r kind]\" is not one of n, p, tg" }
    ilma::csv_numeric {wn ln wp lp} $r
    foreach {w l k} {wn ln n wp lp p} {
        set need [expr {[dict get $r kind] eq "tg" || [dict get $r kind] eq $k}]
        if {$need && ([dict get $r $w] <= 0 || [dict get $r $l] <= 0)} { error "column $w: a $k device of a [dict get $r kind] switch needs a width and a length" }
    }
}

# The cell of a switch role: its name from its kind and sizes (sw_n030: an NMOS of
# 0.30 um; sw_tg095_420: n 0.95, p 4.20 um), so that equal switches share a cell.
proc dsmx::cellname {r} {
    set n [format %03d [expr {round([dict get $r wn] * 100)}]]
    set p [format %03d [expr {round([dict get $r wp] * 100)}]]
    switch -- [dict get $r kind] {
        n { return sw_n$n }
        p { return sw_p$p }
        tg { return sw_tg${n}_$p }
    }
}

# --- symbols ----------------------------------------------------------------------------

# A switch cell's symbol: a (left) to b (right), the gate c on top; the n and p cells'
# bulk below, the transmission gate's complement cb below and its bulks at its left.
proc dsmx::swsym {kind} {
    set L4 dsmsch::L4; set A4 dsmsch::A4
    set draw [list [$L4 -30 0 -12 0] [$L4 12 0 30 0] [$L4 -12 0 10 -10] [$A4 -12 0 2 0 360] [$A4 12 0 2 0 360] [$L4 0 -20 0 -6]]
    switch -- $kind {
        n { set pins {{a -30 0 inout} {b 30 0 inout} {c 0 -20 in} {vss 0 20 inout}}
            lappend draw [$L4 0 6 0 20]
            set txt {{n 4 2 0 0 0.15 0.15} {@name -25 -30 0 0 0.15 0.15}} }
        p { set pins {{a -30 0 inout} {b 30 0 inout} {c 0 -20 in} {vdd 0 20 inout}}
            lappend draw [$L4 0 6 0 20] [$A4 0 -8 2 0 360]
            set txt {{p 4 2 0 0 0.15 0.15} {@name -25 -30 0 0 0.15 0.15}} }
        tg { set pins {{a -30 0 inout} {b 30 0 inout} {c 0 -20 in} {cb 0 20 in} {vdd -20 -20 inout} {vss -20 20 inout}}
            lappend draw [$L4 0 6 0 20] [$A4 0 10 2 0 360] [$L4 -20 -20 -20 -6] [$L4 -20 6 -20 20]
            set txt {{tg 4 2 0 0 0.15 0.15} {@name -25 -32 0 0 0.15 0.15}} }
    }
    dsmsch::symbol "@spiceprefix@name @pinlist @symname" "name=x1 spiceprefix=X" $draw $pins $txt subcircuit
}

# One side's noise source: a filesource in series (ip -> op), a bench element inside the
# cell (transient noise enters from files of per-cycle samples).
proc dsmx::nzsym {} {
    set L4 dsmsch::L4; set A4 dsmsch::A4
    dsmsch::symbol "@spiceprefix@name %%vd(\\\[ @@op @@ip \\\]) @model" "name=A1 spiceprefix=A model=nz_x" \
        [list [$A4 0 0 10 0 360] [$L4 -30 0 -10 0] [$L4 10 0 30 0] [$L4 -5 0 5 0] [$L4 0 -5 0 5]] \
        {{ip -30 0 inout} {op 30 0 inout}} \
        {{@name -20 -25 0 0 0.15 0.15} {@model -20 15 0 0 0.15 0.15}}
}

# The modulator's symbol: the behavioural view's pins, vicm below.
proc dsmx::dsmsym {} {
    set t [dict get [dsmsch::symbols] dsm_beh.sym]
    return $t
}

# The clock generator's stand-in: pins of the cell to come (clk in; the bit and its
# complement in; every phase, complement and gated DAC phase out).
proc dsmx::clkpins {} {
    set l {{clk -120 -100 in} {dout -120 60 in} {doutb -120 80 in}}
    set y -100
    foreach p {phi1 phi1b phi1e phi2 phi2b phi2e phi2d phi2db phi2d_b phi2db_b} { lappend l [list $p 120 $y out]; incr y 20 }
    lappend l {vdd 0 -140 inout} {vss 0 140 inout}
    return $l
}
proc dsmx::clksym {} {
    set pins [lmap p [clkpins] {list [lindex $p 0] [lindex $p 3] [lindex $p 1] [lindex $p 2]}]
    ilma::sch::cellsym {-100 -120 100 120} $pins
}

# Its schematic: one pulse source a phase on the clock plan of loop_sizes.csv (50 %
# crossings where the plan puts each edge, linear edges clk_tr long, dsm_sizes.csv), so
# the transient lands a time point on every edge; the gated phases are the bit times
# phi2 (the bit settles while phi2 is low, so they switch only with phi2). The sources
# run on the plan's own time: they are synchronous with the bench's clk by construction,
# which they do not read (the clock generator cell will derive them from it).
proc dsmx::clkcell {} {
    ilma::sch::begin
    ilma::sch::text -400 -400 "clk_ideal: STAND-IN for the clock generator (not a cell: ideal sources, bench use only)" 0.4
    ilma::sch::text -400 -370 "drawn by dsm/dsm_sch.tcl; phases on the clock plan (loop/loop_sizes.csv t_period, t_nov, t_early), edges clk_tr (dsm/dsm_sizes.csv)" 0.25
    set hi {{vdd}}
    set T {t_period}; set tr {clk_tr}
    set ph [dict create \
        phi1  "pulse($hi 0 {$T/2-t_nov-$tr/2} {$tr} {$tr} {$T/2+t_nov-$tr} {$T})" \
        phi1b "pulse(0 $hi {$T/2-t_nov-$tr/2} {$tr} {$tr} {$T/2+t_nov-$tr} {$T})" \
        phi1e "pulse($hi 0 {$T/2-t_nov-t_early-$tr/2} {$tr} {$tr} {$T/2+t_nov+t_early-$tr} {$T})" \
        phi2  "pulse(0 $hi {$T/2-$tr/2} {$tr} {$tr} {$T/2-t_nov-$tr} {$T})" \
        phi2b "pulse($hi 0 {$T/2-$tr/2} {$tr} {$tr} {$T/2-t_nov-$tr} {$T})" \
        phi2e "pulse(0 $hi {$T/2-$tr/2} {$tr} {$tr} {$T/2-t_nov-t_early-$tr} {$T})"]
    set x -360
    dict for {n v} $ph {
        ilma::sch::device vsource.sym $x 0 0 0 [dict create name V$n value $v savecurrent false] [dict create p $n m vss]
        W $n [P V$n p] [list $x -100]
        ilma::sch::port opin $x -100 $n 1
        W vss [P V$n m] [list $x 100]
        ilma::sch::label [list $x 100] vss d
        incr x 80
    }
    foreach {n f} {phi2d {v(phi2,vss)*(v(dout,vss) > v(vdd,vss)/2 ? 1 : 0)}
                   phi2db {v(phi2,vss)*(v(doutb,vss) > v(vdd,vss)/2 ? 1 : 0)}
                   phi2d_b {v(vdd,vss)-v(phi2d,vss)} phi2db_b {v(vdd,vss)-v(phi2db,vss)}} {
        ilma::sch::device bsource.sym $x 0 0 0 [dict create name B$n VAR V FUNC $f] [dict create p $n m vss]
        W $n [P B$n p] [list $x -100]
        ilma::sch::port opin $x -100 $n 1
        W vss [P B$n m] [list $x 100]
        ilma::sch::label [list $x 100] vss d
        incr x 80
    }
    foreach {n k y} {clk ipin 200 dout ipin 240 doutb ipin 280 vdd iopin 320 vss iopin 360} { ilma::sch::port $k -400 $y $n }
    ilma::sch::result
}

# --- the switch cells -------------------------------------------------------------------

proc dsmx::swcell {r} {
    set kind [dict get $r kind]
    ilma::sch::begin
    ilma::sch::text -160 -220 "[cellname $r]: [dict get {n {NMOS switch} p {PMOS switch (gate active low)} tg {transmission gate}} $kind]" 0.35
    ilma::sch::text -160 -190 "drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv: do not edit" 0.25
    set devs {}
    if {$kind in {n tg}} {
        set y [expr {$kind eq "tg" ? -80 : 0}]
        lassign [ilma::sch::orient sg13g2_pr/sg13_hv_nmos.sym {S l D r G u}] rot flip
        ilma::sch::device sg13g2_pr/sg13_hv_nmos.sym 0 $y $rot $flip \
            [dict create name MN l [dict get $r ln]u w [dict get $r wn]u ng 1 m 1 model sg13_hv_nmos spiceprefix X] \
            [dict create D b G c S a B vss]
        lappend devs MN
    }
    if {$kind in {p tg}} {
        set y [expr {$kind eq "tg" ? 80 : 0}]
        set gd [expr {$kind eq "tg" ? "d" : "u"}]
        lassign [ilma::sch::orient sg13g2_pr/sg13_hv_pmos.sym [list S l D r G $gd]] rot flip
        ilma::sch::device sg13g2_pr/sg13_hv_pmos.sym 0 $y $rot $flip \
            [dict create name MP l [dict get $r lp]u w [dict get $r wp]u ng 1 m 1 model sg13_hv_pmos spiceprefix X] \
            [dict create D b G [expr {$kind eq "tg" ? "cb" : "c"}] S a B vdd]
        lappend devs MP
    }
    # ports a and b at the sides, joined to the devices' sources and drains
    set sa [P [lindex $devs 0] S]; set sb [P [lindex $devs 0] D]
    if {[llength $devs] == 2} {
        W a [P MN S] [P MP S]
        W b [P MN D] [P MP D]
        set ya 0
    } else { set ya [lindex $sa 1] }
    W a [list [lindex $sa 0] $ya] [list -120 $ya]
    ilma::sch::port iopin -120 $ya a 0 1
    W b [list [lindex $sb 0] $ya] [list 120 $ya]
    ilma::sch::port iopin 120 $ya b
    foreach d $devs {
        set g [P $d G]
        set dy [expr {[lindex $g 1] < [lindex [P $d S] 1] ? -40 : 40}]
        set gn [dict get $ilma::sch::intent $d G]
        W $gn $g [ilma::sch::off $g 0 $dy]
        ilma::sch::port ipin [lindex $g 0] [expr {[lindex $g 1] + $dy}] $gn [expr {$dy < 0 ? 1 : 3}]
        # the bulk: down (NMOS) or up (PMOS) from the channel, to its supply port
        set b [P $d B]
        set bn [dict get $ilma::sch::intent $d B]
        set by [expr {$kind eq "tg" ? ($d eq "MN" ? -40 : 40) : 40}]
        W $bn $b [list [lindex $b 0] $by] [list 60 $by]
        ilma::sch::port iopin 60 $by $bn
    }
    ilma::sch::result
}

# --- the modulator ----------------------------------------------------------------------

# net names of the half being drawn: % this side's letter, ~ the other's
proc dsmx::nn {net} {
    variable side
    string map [list % $side ~ [expr {$side eq "p" ? "n" : "p"}]] $net
}
# a y of the p half's drawing on the half being drawn
proc dsmx::Y {y} { variable sg; expr {$sg < 0 ? $y : -$y} }
proc dsmx::pt {x y} { list $x [Y $y] }
# the half's mirror of a symbol's rot and flip (about y = 0)
proc dsmx::mr {rot flip} {
    variable sg
    if {$sg < 0} { return [list $rot $flip] }
    list [expr {(6 - $rot) % 4}] [expr {1 - $flip}]
}

# A device of the half: sym at (x, y) of the p half's drawing, rot/flip there; nets with
# % and ~ resolved. Returns the instance name (with the side's letter).
proc dsmx::inst {sym name x y rot flip props nets} {
    variable side
    lassign [mr $rot $flip] r f
    set name [nn $name]
    set ns [dict create]
    dict for {k v} $nets { dict set ns $k [nn $v] }
    ilma::sch::device $sym $x [Y $y] $r $f [dict merge [dict create name $name] $props] $ns
    return $name
}

# A switch of role at (x, y): dir h (a left, b right), v (hanging down from (x, y): a on
# the node, b below) or u (standing up on (x, y): a on the node, b above). n1 is the node
# side, n2 the far side; lab: label n2 (its net runs far). The gate, complement and bulk
# pins get their labels.
proc dsmx::sw {role name x y dir n1 n2 {lab 1}} {
    variable sw; variable comp
    set r [dict get $sw $role]
    set cell [cellname $r]
    set kind [dict get $r kind]
    set ph [dict get $r phase]
    # the DAC's phase: the p half's high reference switch follows phi2d, the n half's
    # phi2db (and the other way round for the low one)
    if {$ph eq "phi2d"} {
        variable side
        set hi [expr {[string index $role end] eq "h"}]
        set ph [expr {($side eq "p") == $hi ? "phi2d" : "phi2db"}]
    }
    set nets [dict create a $n1 b $n2]
    switch -- $kind {
        n { dict set nets c $ph; dict set nets vss vss }
        p { dict set nets c [dict get $comp $ph]; dict set nets vdd vdd }
        tg { dict set nets c $ph; dict set nets cb [dict get $comp $ph]; dict set nets vdd vdd; dict set nets vss vss }
    }
    switch -- $dir {
        h { set i [inst $cell.sym $name $x $y 0 0 {} $nets] }
        v { set i [inst $cell.sym $name $x [expr {$y + 30}] 1 0 {} $nets] }
        u { set i [inst $cell.sym $name $x [expr {$y - 30}] 3 0 {} $nets] }
    }
    # labels away from the switch's body: for h up/down, for v/u right/left
    set hz [expr {$dir eq "h"}]
    foreach pin [dict keys $nets] {
        if {$pin in {a b}} continue
        set p [P $i $pin]
        set net [dict get $ilma::sch::intent $i $pin]
        if {$hz} {
            set d [expr {[lindex $p 1] < [Y $y] ? "u" : "d"}]
        } else {
            set d [expr {[lindex $p 0] > $x ? "r" : "l"}]
        }
        ilma::sch::label $p $net $d
    }
    if {$lab} {
        if {$dir eq "h"} { set d r } else { set d [expr {([Y $y] < 0) == ($dir eq "v") ? "d" : "u"}] }
        ilma::sch::label [P $i b] [nn $n2] $d
    }
    return $i
}

# A capacitor of n units, horizontal with its top plate (c0) on the side named (l or r),
# or vertical (v) with c0 on top; nets top and bottom.
proc dsmx::cap {name x y units top bot side} {
    set S [loop::sizes]
    set cu [dict get $S cu_side]e-6
    set props [dict create model cap_cmim w $cu l $cu m $units spiceprefix X]
    set nets [dict create c0 $top c1 $bot]
    switch -- $side {
        r { inst sg13g2_pr/cap_cmim.sym $name $x $y 1 0 $props $nets }
        l { inst sg13g2_pr/cap_cmim.sym $name $x $y 3 0 $props $nets }
        v { inst sg13g2_pr/cap_cmim.sym $name $x $y 0 0 $props $nets }
    }
}

proc dsmx::units {k} {
    dict get [loop::sizes] n_$k
}

# One half: the p half above the axis (y < 0), the n half its mirror. Rows: the input and
# the second integrator's input at r1, the DAC and Ci1 at r2, the resonator and Ci2 at r3.
# Columns: the summing nodes g1 (x -260) and g2 (470), the OTA outputs o1 (60), o2 (780).
proc dsmx::half {s} {
    variable side; variable sg
    set side $s
    set sg [expr {$s eq "p" ? -1 : 1}]
    set r1 -140; set r2 -260; set r3 -400

    # input: the port, its noise source, the input switch, Cs1's bottom plate b1
    inst dsm_nz.sym NS1% -800 $r1 0 0 [dict create model [nn nz_s1%]] {ip in% op in%_s}
    ilma::sch::port ipin -900 [Y $r1] [nn in%]
    W [nn in%] [pt -900 $r1] [P [nn NS1%] ip]
    sw in Sin% -700 $r1 h in%_s b1% 0
    W [nn in%_s] [P [nn NS1%] op] [P [nn Sin%] a]
    # the DAC: the PMOS passes vrefp (VDD), the NMOS vrefn (VSS); which of them closes
    # with the bit is each half's (sw)
    sw dh Sdh% -620 $r1 u b1% vrefp
    sw dl Sdl% -560 $r1 u b1% vrefn
    cap Cs1% -480 $r1 [units cs1] t1% b1% r
    W [nn b1%] [P [nn Sin%] b] [P [nn Sdh%] a] [P [nn Sdl%] a] [P [nn Cs1%] c1]
    # Cs1's top plate t1: vicm in phi1e, the summing node in phi2e
    sw t1 St1% -410 $r1 v t1% vicm
    sw u1 Su1% -330 $r1 h t1% g1% 0
    W [nn t1%] [P [nn Cs1%] c0] [P [nn St1%] a] [P [nn Su1%] a]
    # summing node g1: Ci1 above, the noise source and the OTA on the axis
    W [nn g1%] [P [nn Su1%] b] [pt -260 $r1]
    cap Ci1% -100 $r2 [units ci1] g1% o1% l
    inst dsm_nz.sym NZ1% -230 -20 0 0 [dict create model [nn nz_o1%]] {ip g1% op g1%_o}
    W [nn g1%] [pt -260 $r2] [pt -260 -20]
    W [nn g1%] [pt -260 $r2] [P [nn Ci1%] c0]
    # o1: the core's output up to Ci1 and on to the second integrator
    W [nn o1%] [pt 60 -20] [pt 60 $r2] [P [nn Ci1%] c1]
    ilma::sch::label [pt 60 $r2] [nn o1%] [expr {$sg < 0 ? "u" : "d"}]

    # resonator: the T network from the other side's x2 to Cs1's top plate
    sw ta Sta% -780 $r3 h o2~ a% 0
    ilma::sch::label [P [nn Sta%] a] [nn o2~] l
    sw va Sva% -720 $r3 v a% vcm
    cap Ca% -660 $r3 [dict get [loop::sizes] n_ca] m% a% r
    sw tm Stm% -600 $r3 v m% vcm
    cap Cc% -540 [expr {$r3 + 30}] [dict get [loop::sizes] n_cc] m% vcm v
    ilma::sch::label [P [nn Cc%] c1] vcm [expr {$sg < 0 ? "d" : "u"}]
    cap Cb% -460 $r3 [dict get [loop::sizes] n_cb] t1% m% r
    W [nn a%] [P [nn Sta%] b] [P [nn Sva%] a] [P [nn Ca%] c1]
    W [nn m%] [P [nn Ca%] c0] [P [nn Stm%] a] [P [nn Cc%] c0] [P [nn Cb%] c1]
    W [nn t1%] [P [nn Cb%] c0] [pt -430 $r1]

    # second integrator: Cs2 samples o1 in phi1, Cd2 the DAC level in phi2; shared top t2
    sw s2 Ss2% 110 $r1 h o1% s2% 0
    W [nn o1%] [pt 60 $r1] [P [nn Ss2%] a]
    sw v2 Sv2% 170 $r1 v s2% vcm
    cap Cs2% 250 $r1 [units cs2] t2% s2% r
    W [nn s2%] [P [nn Ss2%] b] [P [nn Sv2%] a] [P [nn Cs2%] c1]
    sw t2 St2% 310 $r1 v t2% vicm
    sw u2 Su2% 410 $r1 h t2% g2% 0
    W [nn t2%] [P [nn Cs2%] c0] [P [nn St2%] a] [P [nn Su2%] a]
    sw d2v Sd2v% 110 $r2 u d2% vcm
    sw d2h Sd2h% 180 $r2 u d2% vrefp
    sw d2l Sd2l% 250 $r2 u d2% vrefn
    cap Cd2% 350 $r2 [units cd2] t2% d2% r
    W [nn d2%] [P [nn Sd2v%] a] [P [nn Sd2h%] a] [P [nn Sd2l%] a] [P [nn Cd2%] c1]
    W [nn t2%] [P [nn Cd2%] c0] [pt 380 $r1]
    # summing node g2, Ci2 above
    W [nn g2%] [P [nn Su2%] b] [pt 470 $r1]
    cap Ci2% 620 $r3 [units ci2] g2% o2% l
    inst dsm_nz.sym NZ2% 500 -20 0 0 [dict create model [nn nz_o2%]] {ip g2% op g2%_o}
    W [nn g2%] [pt 470 $r3] [pt 470 -20]
    W [nn g2%] [pt 470 $r3] [P [nn Ci2%] c0]
    W [nn o2%] [pt 780 -20] [pt 780 $r3] [P [nn Ci2%] c1]
    ilma::sch::label [pt 780 $r3] [nn o2%] [expr {$sg < 0 ? "u" : "d"}]
    W [nn o2%] [pt 780 -20] [pt 840 -20]
    # the names of the half's inner nodes
    foreach {net x y d} {in%_s -750 -140 h b1% -535 -140 h t1% -385 -140 h g1% -260 -80 v a% -735 -400 h
                         m% -570 -400 h s2% 195 -140 h t2% 345 -140 h d2% 285 -260 h g2% 470 -80 v} {
        ilma::sch::name [pt $x $y] [nn $net] $d
    }
    ilma::sch::name [expr {$sg < 0 ? {-185 -20} : {-190 0}}] [nn g1%_o] [expr {$sg < 0 ? "h" : "v"}]
    ilma::sch::name [expr {$sg < 0 ? {532 -20} : {535 0}}] [nn g2%_o] [expr {$sg < 0 ? "h" : "v"}]
}

proc dsmx::cell {} {
    variable side; variable sg
    ilma::sch::begin
    ilma::sch::text -900 -620 "dsm: second-order single-bit switched-capacitor delta-sigma modulator, transistor view" 0.5
    ilma::sch::text -900 -585 "drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv and loop/loop_sizes.csv (capacitors in units of [dict get [loop::sizes] cu_side] um cap_cmim squares): do not edit" 0.3
    ilma::sch::text -900 -560 "stand-ins until their cells exist: the comparator (CMP, Verilog-A), the clock generator with the DAC's gating (XCLK, sources on the clock plan)" 0.3
    # the cores on the axis: inputs at x -180 / 540, outputs at 20 / 740
    set pins [dict create vdd vdd vss vss vbp vbp vcp vcp vcn vcn]
    ilma::sch::device ota_core.sym -80 0 0 0 [dict create name xc1] [dict merge $pins {inp g1n_o inn g1p_o outp o1p outn o1n cmfb cmfb1}]
    ilma::sch::device ota_core.sym 640 0 0 0 [dict create name xc2] [dict merge $pins {inp g2n_o inn g2p_o outp o2p outn o2n cmfb cmfb2}]
    foreach c {xc1 xc2} k {1 2} {
        foreach pin {vbp vcp vcn cmfb} { ilma::sch::label [P $c $pin] [expr {$pin eq "cmfb" ? "cmfb$k" : $pin}] l }
        ilma::sch::label [P $c vdd] vdd u
        ilma::sch::label [P $c vss] vss d
    }
    half p
    half n
    set side p; set sg -1
    # the noise sources to the cores: inn straight on, inp around
    W g1p_o [P NZ1p op] [P xc1 inn]
    W g1n_o [P NZ1n op] {-190 20} {-190 -40} [P xc1 inp]
    W g2p_o [P NZ2p op] [P xc2 inn]
    W g2n_o [P NZ2n op] {535 20} {535 -40} [P xc2 inp]
    W o1p [P xc1 outp] {60 -20}
    W o1n [P xc1 outn] {60 20}
    W o2p [P xc2 outp] {780 -20}
    W o2n [P xc2 outn] {780 20}
    # the comparator (stand-in) reads x2 and strobes as phi1 falls
    ilma::sch::device loop/dsm_cmp.sym 900 0 0 0 [dict create name CMP] {inp o2p inn o2n clk phi1 q dout qb doutb vdd vdd vss vss}
    ilma::sch::label [P CMP clk] phi1 d
    ilma::sch::label [P CMP vdd] vdd u
    ilma::sch::label [P CMP vss] vss d
    ilma::sch::label [P CMP qb] doutb r
    W dout [P CMP q] {1060 -20}
    ilma::sch::port opin 1060 -20 dout

    # below the n half: the shared bias, the CMFBs, the clocks and the decoupling
    set yb 700
    ilma::sch::device ota_bias.sym -700 $yb 0 0 [dict create name xbias] {vdd vdd vss vss iref iref vbp vbp vcp vcp vcn vcn vbn vbn}
    ilma::sch::port iopin -840 $yb iref
    W iref {-840 700} [P xbias iref]
    foreach pin {vbp vcp vcn vbn} { ilma::sch::label [P xbias $pin] $pin r }
    ilma::sch::label [P xbias vdd] vdd u
    ilma::sch::label [P xbias vss] vss d
    foreach c {xf1 xf2} k {1 2} x {-380 -60} {
        ilma::sch::device ota_cmfb.sym $x $yb 0 0 [dict create name $c] \
            [dict create vdd vdd vss vss outp o${k}p outn o${k}n cmfb cmfb$k vbn vbn vocm vcm phi1 phi1 phi1b phi1b phi2 phi2 phi2b phi2b]
        foreach pin {cmfb vbn vocm} { ilma::sch::label [P $c $pin] [dict get $ilma::sch::intent $c $pin] l }
        foreach pin {outp outn phi1 phi1b phi2 phi2b} { ilma::sch::label [P $c $pin] [dict get $ilma::sch::intent $c $pin] r }
        ilma::sch::label [P $c vdd] vdd u
        ilma::sch::label [P $c vss] vss d
    }
    # clocks (stand-in): every phase and complement, and the DAC's phases gated by the bit
    ilma::sch::device clk_ideal.sym 500 $yb 0 0 [dict create name XCLK] \
        {clk clk dout dout doutb doutb phi1 phi1 phi1b phi1b phi1e phi1e phi2 phi2 phi2b phi2b phi2e phi2e
         phi2d phi2d phi2db phi2db phi2d_b phi2d_b phi2db_b phi2db_b vdd vdd vss vss}
    ilma::sch::port ipin 340 600 clk
    W clk {340 600} [P XCLK clk]
    foreach pin {dout doutb} { ilma::sch::label [P XCLK $pin] $pin l }
    foreach pin {phi1 phi1b phi1e phi2 phi2b phi2e phi2d phi2db phi2d_b phi2db_b} { ilma::sch::label [P XCLK $pin] $pin r }
    ilma::sch::label [P XCLK vdd] vdd u
    ilma::sch::label [P XCLK vss] vss d
    # decoupling of the references (dsm_sizes.csv n_cu_dec units)
    cap Cdec 1400 $yb [Sizes n_cu_dec] vrefp vrefn v
    ilma::sch::label [P Cdec c0] vrefp u
    ilma::sch::label [P Cdec c1] vrefn d
    # the ports that only labels reach
    set y 880
    foreach {k n} {iopin vdd iopin vss ipin vrefp ipin vrefn ipin vcm ipin vicm} {
        ilma::sch::port $k -880 $y $n
        incr y 40
    }
    ilma::sch::code 200 880 models [models]
    ilma::sch::text -900 1140 "x1 = v(o1p) - v(o1n), x2 = v(o2p) - v(o2n); the p summing node g1p feeds the core's inn, Ci1 closes to outp (as in loop/dsm_beh.sch)" 0.3
    ilma::sch::result
}

proc dsmx::Sizes {k} {
    set f [ilma::root dsm dsm_sizes.csv]
    ilma::csv_columns $f {name value unit why}
    foreach r [ilma::csv_read $f ilma::csv_named_value] {
        if {[dict get $r name] eq $k} { return [dict get $r value] }
    }
    error "$f has no $k"
}

# The stand-ins' model cards and the noise sources' (one file a location, the side's half
# and sign by amplscale, as the behavioural view's two-port sources do).
proc dsmx::models {} {
    set fs {amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true}
    # the comparator's regeneration at half a nanosecond: it decides within t_nov, and
    # the transient need not resolve a faster stand-in's 0.1 ns; its tie (cmp_tie,
    # dsm_sizes.csv) takes the first decision, on an x2 the operating point leaves a few
    # microvolts off zero, to +1 as the behavioural view's takes an exact zero
    set m [list ".model dsm_cmpm dsm_cmp vos=\{cmp_vos\} tie=\{cmp_tie\} tau=0.5e-9"]
    foreach {k p n} {s1 0.5 -0.5 o1 -0.5 0.5 o2 -0.5 0.5} {
        lappend m ".model nz_${k}p filesource (file=\"nz_$k.txt\" amplscale=\[$p\] $fs)"
        lappend m ".model nz_${k}n filesource (file=\"nz_$k.txt\" amplscale=\[$n\] $fs)"
    }
    join $m \n
}

# --- the bench --------------------------------------------------------------------------

proc dsmx::vsrc {name x y value p m} {
    ilma::sch::device vsource.sym $x $y 0 0 [dict create name $name value $value savecurrent false] [dict create p $p m $m]
}

# The records' bench: the modulator, its supplies, references, common modes, clock, the
# reference current and the input sine. The references come through a series R and L
# (the package and the board, parameters ref_r, ref_l) onto the pins; a charge meter
# (F1 into a 1 F capacitor) integrates the current of each supply exactly, step by step.
proc dsmx::bench {} {
    ilma::sch::begin
    ilma::sch::text -560 -340 "dsm_tb_tran: the transistor modulator with supplies, references through the package (ref_r, ref_l), clock and a differential sine" 0.4
    ilma::sch::text -560 -310 "values are parameters written by dsm/dsm_run.tcl; qdd and qref integrate the supply's and the references' current (1 F: 1 V is 1 C)" 0.3
    ilma::sch::device dsm.sym 200 0 0 0 [dict create name xdut] \
        {vdd vdd vss vss inp inp inn inn vrefp vrefp vrefn vrefn vcm vcm iref iref clk clk dout dout vicm vicm}
    set gy 300
    foreach {nm x val net} {Vdd -560 {dc {vdd}} vdd_s Vcm -380 {dc {vcm}} vcm Vclk -220 {pulse({vdd} 0 {beh_clk_td} {beh_clk_tr} {beh_clk_tr} {beh_clk_pw} {t_period})} clk
                            Vicm 60 {dc {vicm}} vicm Vss 340 {dc 0} vss Vrefn 560 {dc {vcm-vref/2}} vrefn_s Vrefp 760 {dc {vcm+vref/2}} vrefp_s} {
        vsrc $nm $x 240 $val $net 0
        W 0 [P $nm m] [list $x $gy]
        ilma::sch::gnd [list $x $gy]
    }
    # supply: the source through its charge meter's sense source
    ilma::sch::device ammeter.sym -560 120 2 0 [dict create name Vmdd] {plus vdd_s minus vdd}
    W vdd_s [P Vdd p] [P Vmdd plus]
    W vdd [P Vmdd minus] {-560 -220} {200 -220} [P xdut vdd]
    # references: package R and L in series, a sense source for the meter
    foreach {s x pin} {p 760 vrefp n 560 vrefn} {
        ilma::sch::device res.sym $x 140 0 0 [dict create name Rref$s value \{ref_r\} m 1] [dict create P ref${s}_l M vref${s}_s]
        ilma::sch::device ind.sym $x 60 0 0 [dict create name Lref$s value \{ref_l\} m 1] [dict create p ref${s}_m m ref${s}_l]
        ilma::sch::device ammeter.sym $x -10 2 0 [dict create name Vm$s] [dict create plus ref${s}_m minus vref$s]
        W vref${s}_s [P Rref$s M] [P Vref$s p]
        W ref${s}_l [P Lref$s m] [P Rref$s P]
        W ref${s}_m [P Vm$s plus] [P Lref$s p]
    }
    W vrefp [P Vmp minus] {760 -60} [P xdut vrefp]
    W vrefn [P Vmn minus] {480 -40} {480 -20} [P xdut vrefn]
    W vss [P xdut vss] {200 160} {340 160} [P Vss p]
    W vicm [P Vicm p] {60 130} {140 130} [P xdut vicm]
    W clk [P Vclk p] {-220 60} [P xdut clk]
    # the input: two sources around vcm, each half the differential sine
    vsrc Vinp -460 -120 "sin(0 {beh_amp/2} {beh_fin} 0 0 0)" inp vcm
    vsrc Vinn -260 -120 "sin(0 {-beh_amp/2} {beh_fin} 0 0 0)" inn vcm
    W inp [P Vinp p] {-460 -180} {-40 -180} {-40 -60} [P xdut inp]
    W inn [P Vinn p] {-260 -160} {-80 -160} {-80 -20} [P xdut inn]
    W vcm [P Vinp m] {-460 20} [P xdut vcm]
    W vcm [P Vinn m] {-260 20}
    W vcm [P Vcm p] {-380 20}
    # the reference current into iref, from the metered supply
    ilma::sch::device isource.sym 440 150 2 0 [dict create name Iref value \{beh_iref\}] {p vdd m iref}
    ilma::sch::label [P Iref p] vdd d
    W iref [P xdut iref] {440 60} [P Iref m]
    ilma::sch::port opin 500 20 dout
    W dout [P xdut dout] {500 20}
    foreach {net x y d} {clk -220 100 v inn -170 -160 h inp -300 -180 h iref 390 60 h vcm -420 20 h
                         vdd -100 -220 h vdd_s -560 180 v vicm 100 130 h vss 270 160 h
                         refn_l 560 100 v refn_m 560 25 v vrefn 410 -20 h vrefn_s 560 190 v
                         refp_l 760 100 v refp_m 760 25 v vrefp 500 -60 h vrefp_s 760 190 v} {
        ilma::sch::name [list $x $y] $net $d
    }
    # the charge meters
    # each meter held at 0 in the operating point (a capacitor alone is no DC path) and
    # let go after time 0
    set t "* charge of the supply and of each reference (1 V = 1 C), exact at every step"
    foreach {q v} {qdd Vmdd qrefp Vmp qrefn Vmn} {
        append t "\nF$q 0 $q $v 1\nC$q $q 0 1\nB$q $q 0 I=(time > 0 ? 0 : 1)*v($q)"
    }
    ilma::sch::code -560 400 meters $t
    ilma::sch::result
}

# The switches' bench: every switch cell between the swept node vx and its own node b_k
# held 1 mV above it (vdelta); the cell's gate on (n: c at vdd; p: c at vss; tg: both), so
# its on-resistance at vx is vdelta over the current (dsm/dsm_ron.tcl).
proc dsmx::bench_ron {} {
    variable sw
    ilma::sch::begin
    ilma::sch::text -300 -300 "dsm_tb_ron: each switch cell's on-resistance over the node voltage vx (.dc of Vx), its far end vdelta above" 0.4
    ilma::sch::text -300 -270 "drawn by dsm/dsm_sch.tcl; run by dsm/dsm_ron.tcl at every corner, against the tables' estimate (dsm/dsm_size.tcl)" 0.3
    set cells [dict create]
    dict for {role r} $sw { dict set cells [cellname $r] $r }
    set x 0
    dict for {c r} $cells {
        set kind [dict get $r kind]
        set nets [dict create a vx b b_$c]
        switch -- $kind {
            n { dict set nets c vdd; dict set nets vss vss }
            p { dict set nets c vss; dict set nets vdd vdd }
            tg { dict set nets c vdd; dict set nets cb vss; dict set nets vdd vdd; dict set nets vss vss }
        }
        ilma::sch::device $c.sym $x 0 0 0 [dict create name X$c] $nets
        foreach pin [dict keys $nets] {
            if {$pin in {a b}} continue
            set p [P X$c $pin]
            ilma::sch::label $p [dict get $nets $pin] [expr {[lindex $p 1] < 0 ? "u" : "d"}]
        }
        ilma::sch::label [P X$c a] vx l
        ilma::sch::device vsource.sym [expr {$x + 80}] 60 0 0 [dict create name Vd_$c value {dc {vdelta}} savecurrent false] [dict create p b_$c m vx]
        W b_$c [P X$c b] [list [expr {$x + 80}] 0] [P Vd_$c p]
        ilma::sch::name [list [expr {$x + 55}] 0] b_$c
        ilma::sch::label [P Vd_$c m] vx d
        incr x 240
    }
    foreach {n v x} {Vx {dc 0} -240 Vdd {dc {vdd}} -360 Vss {dc 0} -480} {
        set net [string tolower $n]
        ilma::sch::device vsource.sym $x 100 0 0 [dict create name $n value $v savecurrent false] [dict create p $net m 0]
        ilma::sch::label [P $n p] $net u
        W 0 [P $n m] [list $x 160]
        ilma::sch::gnd [list $x 160]
    }
    ilma::sch::result
}

# --- writing ----------------------------------------------------------------------------

proc dsmx::write_all {dir svg} {
    variable sw; variable outdir
    set outdir $dir
    file mkdir $dir
    set sw [switches]
    set ilma::sch::symdirs [list $dir [ilma::root loop] [ilma::root ota]]
    set dsmsch::symdir [ilma::root loop]
    set files {}
    # one cell a switch size
    set cells [dict create]
    dict for {role r} $sw { dict set cells [cellname $r] $r }
    dict for {c r} $cells {
        ilma::update [file join $dir $c.sym] [swsym [dict get $r kind]]
        lappend files $c.sym
    }
    ilma::update [file join $dir dsm_nz.sym] [nzsym]
    ilma::update [file join $dir clk_ideal.sym] [clksym]
    ilma::update [file join $dir clk_ideal.sch] [clkcell]
    lappend files clk_ideal.sym clk_ideal.sch
    ilma::update [file join $dir dsm.sym] [dsmsym]
    lappend files dsm_nz.sym dsm.sym
    dict for {c r} $cells {
        ilma::update [file join $dir $c.sch] [swcell $r]
        lappend files $c.sch
    }
    ilma::update [file join $dir dsm.sch] [cell]
    ilma::update [file join $dir dsm_tb_tran.sch] [bench]
    ilma::update [file join $dir dsm_tb_ron.sch] [bench_ron]
    lappend files dsm.sch dsm_tb_tran.sch dsm_tb_ron.sch
    if {$svg} {
        ilma::sch::pictures $dir [file join $dir svg] [concat dsm dsm_tb_tran dsm_tb_ron clk_ideal [dict keys $cells]] \
            [list $dir [ilma::root loop] [ilma::root ota] [ilma::root]] dsm_svg
    }
    return $files
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main dsm_sch.tcl {
        set usage "usage: tclsh dsm/dsm_sch.tcl ?-out DIR? ?-nosvg?"
        set dir [ilma::root dsm]
        set svg 1
        set args $argv
        while {[llength $args]} {
            set args [lassign $args o]
            switch -- $o {
                -out { set args [lassign $args v]; if {$v eq ""} { error "-out needs a folder. $usage" }; set dir [file normalize $v] }
                -nosvg { set svg 0 }
                default { error "unknown option \"$o\". $usage" }
            }
        }
        ilma::kit
        set files [dsmx::write_all $dir $svg]
        puts "wrote [llength $files] files in $dir"
    }
}
