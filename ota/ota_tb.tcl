#!/usr/bin/env tclsh
# Writes the OTA's xschem benches (ota_tb_*.sch), drawn with wires (tcl/ilma/sch.tcl).
# Values are .param names that ota_bench.tcl sets per run (vdd vicm vocm iref cl ...),
# so the drawings hold no number that the sizing owns.
#   tclsh ota/ota_tb.tcl ?-out DIR?   (default ota/, the committed copies)
#
# Every bench but ota_tb_cmloop holds the top cell ota as xota with the same frame:
# inside the feedback loops above the cell the supply Vdd and the reference current
# Iref; under it the sources of vocm and the four phases (Vocm, Vphi1 ... Vphi2b) and
# Vss; the loads on the outputs at the right. Feedback runs over the top, outn to inp
# inside, outp to inn outside; input drives hang from the inputs at the left.
# ota_tb_cmloop holds the three cells, the CMFB's output reaching the sinks through a
# Middlebrook probe.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] ota_sch.tcl]

namespace eval otatb {
    variable note "ota_bench.tcl adds a 1 Tohm DC path to the CMFB node for the operating point (the state the clocked CMFB keeps)"
    # phases held in phase 1: the CMFB's switched caps away from the outputs
    variable phase1 {phi1 {dc {vdd}} phi1b {dc 0} phi2 {dc 0} phi2b {dc {vdd}}}
    variable phase2 {phi1 {dc 0} phi1b {dc {vdd}} phi2 {dc {vdd}} phi2b {dc 0}}
}

proc otatb::P {inst pin} { ilma::sch::pin $inst $pin }
proc otatb::W {net args} { ilma::sch::path $net {*}$args }
proc otatb::X {p} { lindex $p 0 }
proc otatb::Y {p} { lindex $p 1 }

# A two-pin element (vsource, isource, capa, ind, res, bsource) at x y; side: where its
# first pin points (u d l r); nets: the first pin's net, then the second's.
# tside: where its texts go: r for an upright one, u for one lying down, unless given.
proc otatb::two {sym name x y side props n1 n2 {tside {}}} {
    lassign [dict keys [ilma::sch::pins $sym]] a b
    if {$tside eq ""} { set tside [expr {$side in {u d} ? "r" : "u"}] }
    lassign [ilma::sch::orient $sym [list $a $side +x $tside]] rot flip
    ilma::sch::device $sym $x $y $rot $flip [dict merge [dict create name $name] $props] \
        [dict create $a $n1 $b $n2]
}
proc otatb::V {name x y side value p m {t {}}} { two vsource.sym $name $x $y $side [dict create value $value savecurrent false] $p $m $t }
proc otatb::I {name x y side value p m {t {}}} { two isource.sym $name $x $y $side [dict create value $value] $p $m $t }
proc otatb::C {name x y side value p m {t {}}} { two capa.sym $name $x $y $side [dict create value $value m 1] $p $m $t }
proc otatb::L {name x y side value p m {t {}}} { two ind.sym $name $x $y $side [dict create value $value m 1] $p $m $t }
proc otatb::R {name x y side value p m {t {}}} { two res.sym $name $x $y $side [dict create value $value m 1] $p $m $t }
proc otatb::B {name x y side func p m {t {}}} { two bsource.sym $name $x $y $side [dict create VAR V FUNC $func m 1] $p $m $t }

# the pin of a two-pin element on the given net
proc otatb::on {inst net} {
    dict for {pin n} [dict get $ilma::sch::intent $inst] { if {$n eq $net} { return [P $inst $pin] } }
    error "$inst has no pin on $net"
}
proc otatb::gnd {inst} { ilma::sch::gnd [on $inst 0] }

# the title and the note go over the drawing when it is saved
proc otatb::head {title {note 1}} {
    variable head [list $title $note]
    ilma::sch::begin
}

# The frame: xota, Vdd and Iref above it, the vocm and phase sources and Vss below,
# the output lines out to x = 300 (outp) and 200 (outn). vddval: Vdd's value; phases:
# phase -> value; load: CLp/CLn names and value, or {} for none.
proc otatb::frame {vddval phases {loads {CLp CLn {{cl}}}}} {
    ilma::sch::device ota.sym 0 0 0 0 [dict create name xota] \
        [dict create vdd vdd vss vss inp inp inn inn outp outp outn outn iref iref vocm vocm \
             phi1 phi1 phi1b phi1b phi2 phi2 phi2b phi2b]
    # supply and reference current, inside the loops over the cell
    V Vdd 100 -230 u $vddval vdd 0
    gnd Vdd
    W vdd {-40 -260} {100 -260}
    W vdd [P xota vdd] {0 -260}
    ilma::sch::name {50 -260} vdd
    ilma::sch::device isource.sym -40 -210 0 1 [dict create name Iref value {dc {iref}}] \
        [dict create p vdd m iref]
    W vdd {-40 -260} [P Iref p]
    W iref [P Iref m] [P xota iref]
    ilma::sch::name {-40 -170} iref v
    # vocm and the phases: sources in a row below, each wired up to its pin, the leftmost
    # source to the leftmost pin on the highest level, so that no two wires cross
    set k 0
    foreach net {vocm phi1 phi1b phi2 phi2b} {
        set x [expr {-500 + 80 * $k}]
        set lvl [expr {300 + 20 * $k}]
        set src [dict get {vocm Vocm phi1 Vphi1 phi1b Vphi1b phi2 Vphi2 phi2b Vphi2b} $net]
        set val [expr {$net eq "vocm" ? {dc {vocm}} : [dict get $phases $net]}]
        V $src $x 500 u $val $net 0
        gnd $src
        set pin [P xota $net]
        W $net [P $src p] [list $x $lvl] [list [X $pin] $lvl] $pin
        ilma::sch::name [list [expr {$x + 40}] $lvl] $net
        incr k
    }
    V Vss 100 230 u {dc 0} vss 0
    gnd Vss
    W vss [P Vss p] [P xota vss]
    ilma::sch::name {100 180} vss v
    # output lines out to their loads; feedback goes on from there
    W outn [P xota outn] {180 -80}
    W outp [P xota outp] {340 80}
    ilma::sch::name {160 -80} outn
    ilma::sch::name {300 80} outp
    # the input lines, drawn by each bench, pass x = -160
    ilma::sch::name [list -160 [Y [P xota inp]]] inp
    ilma::sch::name [list -160 [Y [P xota inn]]] inn
    if {[llength $loads]} {
        lassign $loads lp ln val
        C $ln 180 -50 u $val outn 0
        gnd $ln
        C $lp 340 110 u $val outp 0
        gnd $lp
    }
}

# Feedback over the top from an output line (right, from x0 on to xr at yr) to an input (left,
# at xl down to yl and on to the pin). levels: {y {element ...}} each, elements as
# {kind name value} placed from right to left, the first on the output's net, the last
# on the input's; between them the nets given in mids (one per gap, in order).
proc otatb::feedback {x0 xr yr xl pin out in levels mids} {
    set top [tcl::mathfunc::min {*}[lmap {y e} $levels {set y}]]
    W $out [list $x0 $yr] [list $xr $yr] [list $xr $top]
    W $in [list $xl $top] [list $xl [Y $pin]] $pin
    set mi 0
    foreach {y els} $levels {
        set n [llength $els]
        # centres evenly spaced on the 10 grid
        set step [expr {round(($xr - $xl) / ($n + 1.0) / 10) * 10}]
        set prev [list $xr $y]
        set net $out
        for {set i 0} {$i < $n} {incr i} {
            # pside: where the element's first pin (p, P) points, r (default) to the
            # output; tside: its texts above (u, default) or below (d) the line
            lassign [lindex $els $i] kind name value pside tside
            set x [expr {$xr - $step * ($i + 1)}]
            set next [expr {$i == $n - 1 ? $in : [lindex $mids $mi]}]
            if {$tside eq ""} { set tside u }
            if {$pside in {"" r}} { $kind $name $x $y r $value $net $next $tside } else { $kind $name $x $y l $value $next $net $tside }
            W $net $prev [on $name $net]
            if {$i < $n - 1} {
                ilma::sch::name [list [expr {$x - $step / 2}] $y] $next
                incr mi
            }
            set prev [on $name $next]
            set net $next
        }
        W $in $prev [list $xl $y]
    }
}

# a chain from an input line down to ground: elements {kind name value pside net_below}
# from the top, x the column, y0 the input line
proc otatb::chain {x y0 net els} {
    set y [expr {$y0 + 30}]
    set prev [list $x $y0]
    foreach e $els {
        lassign $e kind name value pside below
        set y [expr {$y0 + 30}]
        if {$pside eq "u"} { $kind $name $x $y u $value $net $below } else { $kind $name $x $y d $value $below $net }
        W $net $prev [on $name $net]
        if {$below ne "0"} { ilma::sch::name [list $x [expr {$y + 30}]] $below }
        set prev [on $name $below]
        set net $below
        set y0 [expr {$y0 + 60}]
    }
    ilma::sch::gnd $prev
}

# the input lines with no feedback: inp from the pin left to x, inn likewise
proc otatb::inputs {xp xn} {
    W inp [P xota inp] [list $xp [Y [P xota inp]]]
    W inn [P xota inn] [list $xn [Y [P xota inn]]]
}

proc otatb::save {dir name} {
    variable head
    variable note
    lassign $head title withnote
    set top 0
    foreach w $ilma::sch::wires { set top [expr {min($top, [lindex $w 1], [lindex $w 3])}] }
    set y [expr {$top - 160}]
    ilma::sch::text -640 $y $title
    if {$withnote} { ilma::sch::text -640 [expr {$y + 40}] $note 0.3 }
    ilma::update [file join $dir $name.sch] [ilma::sch::result]
    return $name.sch
}

# --- the benches ------------------------------------------------------------------------

proc otatb::ac {dir {kind ac}} {
    variable phase1
    if {$kind eq "ac"} {
        head "ota_tb_ac: open-loop differential AC into CL; DC loop through Lfp/Lfn (1 GH) holds the operating point"
        set ap {dc 0 ac 0.5}; set an {dc 0 ac -0.5}
    } else {
        head "ota_tb_noise: output noise with the inputs' DC loop through Lfp/Lfn; AC drive into inp for the input-referred gain"
        set ap {dc 0 ac 1}; set an {dc 0}
    }
    frame {dc {vdd}} $phase1
    feedback 180 220 -80 -220 [P xota inp] outn inp {-380 {{L Lfn 1G r d} {V Vfn {dc {vocm-vicm}} r d}}} fn
    feedback 260 260 80 -260 [P xota inn] outp inn {-460 {{L Lfp 1G} {V Vfp {dc {vocm-vicm}}}}} fp
    chain -200 -80 inp [list {C Cip 1 u acp} [list V Vacp $ap u 0]]
    chain -200 80 inn [list {C Cin 1 u acn} [list V Vacn $an u 0]]
    save $dir ota_tb_$kind
}

proc otatb::dc {dir} {
    variable phase1
    head "ota_tb_dc: open-loop DC transfer, Vid swept (inp - inn), Vcm sets the input common mode"
    frame {dc {vdd}} $phase1
    inputs -200 -260
    V Vid -200 0 u {dc 0} inp inn
    W inp {-200 -80} [on Vid inp]
    W inn [on Vid inn] {-200 80}
    chain -260 80 inn {{V Vcm {dc {vicm}} u 0}}
    save $dir ota_tb_dc
}

proc otatb::loop {dir {kind loop}} {
    variable phase1
    switch $kind {
        loop {
            head "ota_tb_loop: unity feedback, a Middlebrook probe in each path (Vpp/Ipp, Vpn/Ipn); the sine averages the supply current"
            set vp {dc {vicm-vocm} sin({vicm-vocm} {vsig} {fsig})}
            set vn {dc {vicm-vocm} sin({vicm-vocm} {-vsig} {fsig})}
            set vdd {dc {vdd}}; set ph $phase1
        }
        psrr {
            head "ota_tb_psrr: unity feedback, AC on the supply: the outputs' response to vdd"
            set vp {dc {vicm-vocm}}; set vn $vp
            set vdd {dc {vdd} ac 1}; set ph $phase1
        }
        cmfb {
            head "ota_tb_cmfb: unity feedback with the phases running: the clocked CMFB sets the output common mode"
            set vp {dc {vicm-vocm}}; set vn $vp
            set vdd {dc {vdd}}
            # phase 1 is on from t = 0 so that no switched plate floats in the operating
            # point (every switch open there left ngspice no DC path to them)
            set w1 "1n 1n {t_period/2+t_nov-1n} {t_period})"
            set w2 "1n 1n {t_period/2-t_nov-1n} {t_period})"
            set ph [dict create phi1 "pulse({vdd} 0 {t_period/2-t_nov/2} $w1" phi1b "pulse(0 {vdd} {t_period/2-t_nov/2} $w1" \
                        phi2 "pulse(0 {vdd} {t_period/2+t_nov/2} $w2" phi2b "pulse({vdd} 0 {t_period/2+t_nov/2} $w2"]
        }
    }
    frame $vdd $ph
    # Vpn/Vpp: p on the input, the output on the right
    # the inner path's texts hang down into the room left for them over the supply
    feedback 180 220 -80 -220 [P xota inp] outn inp [list -480 [list [list V Vpn $vn l d]]] {}
    feedback 260 260 80 -260 [P xota inn] outp inn [list -560 [list [list V Vpp $vp l]]] {}
    if {$kind eq "loop"} {
        chain -200 -80 inp {{I Ipn {dc 0} d 0}}
        chain -200 80 inn {{I Ipp {dc 0} d 0}}
    }
    save $dir ota_tb_$kind
}

proc otatb::swing {dir} {
    variable phase1
    head "ota_tb_swing: a DC servo (Bsrv) holds vod at the swept target Vtgt; the gain is dvod/dvid"
    frame {dc {vdd}} $phase1
    inputs -200 -260
    # Eid: vid = vidk / 1000, between the inputs; its control from the servo at the left
    ilma::sch::device vcvs.sym -200 0 0 0 [dict create name Eid value 1e-3] \
        [dict create p inp m inn cp vidk cm 0]
    W inp {-200 -80} [P Eid p]
    W inn [P Eid m] {-200 80}
    ilma::sch::gnd [P Eid cm]
    B Bsrv -360 10 u {1e5*(v(tgt)-v(outp)+v(outn))} vidk 0
    gnd Bsrv
    W vidk [P Eid cp] [P Bsrv p]
    ilma::sch::name {-300 -20} vidk
    V Vtgt -560 10 u {dc 0} tgt 0
    gnd Vtgt
    W tgt [P Vtgt p] {-560 -60}
    ilma::sch::name {-560 -40} tgt v
    chain -260 80 inn {{V Vcm {dc {vicm}} u 0}}
    save $dir ota_tb_swing
}

proc otatb::slew {dir} {
    variable phase1
    head "ota_tb_slew: the first integrator (cs1, ci1, cs2 load); Vsp/Vsn step at t=0 dump the loop's largest charge"
    frame {dc {vdd}} $phase1 {C2p C2n {{cs2}}}
    # each path: ci1 on the inner level, the 1 Tohm DC path (Rf, Vf) on the outer
    feedback 180 220 -80 -220 [P xota inp] outn inp {-340 {{C CIn {{ci1}} r d}} -440 {{R Rfn 1e12 r d} {V Vfn {dc {vocm-vicm}} r d}}} fn
    feedback 260 260 80 -260 [P xota inn] outp inn {-540 {{C CIp {{ci1}}}} -640 {{R Rfp 1e12} {V Vfp {dc {vocm-vicm}}}}} fp
    chain -200 -80 inp [list {C CSn {{cs1}} d sn} {V Vsn {dc 0 pulse(0 {step1_max/2*ci1/cs1} 0 100p 100p 1 2)} u 0}]
    chain -200 80 inn [list {C CSp {{cs1}} d sp} {V Vsp {dc 0 pulse(0 {-step1_max/2*ci1/cs1} 0 100p 100p 1 2)} u 0}]
    save $dir ota_tb_slew
}

# The CMFB loop broken between the CMFB's output (cmfba) and the sinks' gates (cmfbb):
# Vcmp in series, Icmp into the sinks' side. Rhold and Bhold give the switched
# capacitors' node the DC level the clocked loop keeps. Phases held in phase 2 (the
# switched caps across the hold caps).
proc otatb::cmloop {dir} {
    variable phase2
    head "ota_tb_cmloop: the CMFB loop gain, a Middlebrook probe (Vcmp/Icmp) between the CMFB's output and the sinks; phase 2 held" 0
    set yc 500
    otasch::top_cells probe $yc
    # supplies and the reference current
    W vdd {-700 -160} {-460 -160}
    V Vdd -700 -130 u {dc {vdd}} vdd 0
    gnd Vdd
    ilma::sch::device isource.sym -540 -60 0 1 [dict create name Iref value {dc {iref}}] \
        [dict create p vdd m iref]
    W vdd [P Iref p] {-540 -160}
    W iref [P Iref m] [P xbias iref]
    ilma::sch::name {-540 -15} iref v
    ilma::sch::name {-230 -160} vdd
    ilma::sch::name [list -230 [expr {$yc + 180}]] vss
    W vss [list -700 [expr {$yc + 180}]] [list -460 [expr {$yc + 180}]]
    V Vss -700 [expr {$yc + 210}] u {dc 0} vss 0
    gnd Vss
    # the probe on the return path at x = -200: Vcmp in series, Icmp at the sinks' side
    V Vcmp -200 110 d {dc 0} cmfba cmfbb
    I Icmp -140 90 d {dc 0} 0 cmfbb
    gnd Icmp
    # the switched caps' DC level, hanging from the CMFB's side
    W cmfba {-200 220} {-150 220}
    R Rhold -150 250 u 1e12 cmfba hold
    B Bhold -150 340 u {v(vbn)+(v(outp)+v(outn))/2-v(vocm)} hold 0
    gnd Bhold
    W hold [P Rhold M] [P Bhold p]
    ilma::sch::name {-150 295} hold v
    # vocm and the phases
    V Vocm -200 [expr {$yc + 70}] u {dc {vocm}} vocm 0
    gnd Vocm
    W vocm [P xcmfb vocm] [P Vocm p]
    ilma::sch::name [list -150 [Y [P Vocm p]]] vocm
    set k 0
    foreach net {phi2b phi2 phi1b phi1} {
        set p [P xcmfb $net]
        set x [expr {200 + 80 * $k}]
        set src [dict get {phi1 Vphi1 phi1b Vphi1b phi2 Vphi2 phi2b Vphi2b} $net]
        V $src $x [expr {$yc + 150}] u [dict get $phase2 $net] $net 0
        gnd $src
        W $net [P $src p] [list $x [Y $p]] $p
        ilma::sch::name [list 150 [Y $p]] $net
        incr k
    }
    # unity feedback: the outputs' far ends of Vpp/Vpn meet the inputs by name
    W outp {320 -20} {560 -20}
    ilma::sch::name {220 -20} outp
    C CLp 440 10 u {{cl}} outp 0
    gnd CLp
    V Vpp 560 10 d {dc {vicm-vocm}} inn outp
    ilma::sch::label [P Vpp p] inn d
    W outn {140 20} {240 20}
    ilma::sch::name {170 20} outn
    C CLn 240 50 u {{cl}} outn 0
    gnd CLn
    V Vpn 200 130 d {dc {vicm-vocm}} inp outn
    W outn {200 20} [P Vpn m]
    ilma::sch::label [P Vpn p] inp d
    foreach net {inp inn} {
        set p [P xcore $net]
        W $net $p [list -200 [Y $p]]
        ilma::sch::label [list -200 [Y $p]] $net l
    }
    save $dir ota_tb_cmloop
}

proc otatb::write_all {dir} {
    file mkdir $dir
    set ilma::sch::symdirs [list $dir]
    set out {}
    lappend out [ac $dir ac] [dc $dir] [loop $dir loop] [swing $dir] [slew $dir] [ac $dir noise] \
        [loop $dir psrr] [loop $dir cmfb] [cmloop $dir]
    return $out
}

ilma::main ota_tb.tcl {
    set outdir [ilma::root ota]
    if {[llength $argv] && ([lindex $argv 0] ne "-out" || [llength $argv] != 2)} {
        error "usage: tclsh ota/ota_tb.tcl ?-out DIR? (got: $argv)"
    }
    if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]] }
    # the benches' symbols are the cells' (ota_sch.tcl writes them); a fresh folder gets
    # them too, so that it can be netlisted on its own
    if {$outdir ne [file normalize [ilma::root ota]]} {
        dict for {f t} [otasch::symbols] { ilma::update [file join $outdir $f] $t }
    }
    puts "wrote [join [otatb::write_all $outdir] { }] in $outdir"
}
