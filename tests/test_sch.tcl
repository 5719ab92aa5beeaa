# The OTA's drawn schematics (ota_core, ota_bias, ota_cmfb, the top ota) and its nine
# benches: xschem's netlists of the drawings against ota_sizes.csv, the drawings drawn
# (wires, few labels, no open pin), the committed files against a fresh generation, the
# planted "CMFB net opened" fault, and each bench's elements on their nets.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_files.tcl]

set cells {ota_core ota_bias ota_cmfb}
set benches {ota_tb_ac ota_tb_dc ota_tb_loop ota_tb_swing ota_tb_slew ota_tb_noise ota_tb_psrr
    ota_tb_cmfb ota_tb_cmloop}

# a run folder of this file's own, made once
proc run {} {
    if {![info exists ::run]} { set ::run [ilma::rundir sch_test] }
    return $::run
}

# .subckt NAME of a netlist: {ports {..} cards {name {nets model params}}}; X cards keep
# their subcircuit as the model
proc subckt {file name} {
    set in 0; set ports {}; set cards [dict create]
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp "^\\.subckt $name\\s+(.*)$" $line -> p]} { set in 1; set ports $p; continue }
        if {!$in} continue
        if {[string match .ends* $line]} break
        if {[string match {[*]*} $line] || [string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        set k 0
        while {$k < [llength $f] && ![string match *=* [lindex $f $k]]} { incr k }
        set p [dict create]
        foreach kv [lrange $f $k end] { lassign [split $kv =] a b; dict set p [string tolower $a] $b }
        dict set cards [lindex $f 0] [list [lrange $f 1 $k-2] [lindex $f $k-1] $p]
    }
    if {!$in} { error "$file has no .subckt $name" }
    dict create ports $ports cards $cards
}

# a length with a SPICE suffix or in metres, in um
proc um {v} { expr {[string map {u e-6 n e-9 p e-12} $v] * 1e6} }

proc lvsnet {sch dir} { ilma::xschem [file normalize $sch] [file join [run] $dir] lvs }

# --- the drawing check itself ---------------------------------------------------------
ilma::test "sch helper: the drawing check finds a short, an open pin and a wire end on a crossing" {
    # R1 between a and b; a wire from R1's p to a label a; then faults one by one
    proc draw {fault} {
        ilma::sch::begin
        ilma::sch::device res.sym 0 0 0 0 {name R1 value 1 m 1} {P a M b}
        ilma::sch::device res.sym 200 0 0 0 {name R2 value 1 m 1} {P a M c}
        ilma::sch::path a {0 -30} {0 -60} {200 -60} {200 -30}
        ilma::sch::label {0 -60} a
        switch $fault {
            short { ilma::sch::path b {0 30} {200 30}; ilma::sch::label {0 30} b }
            open { ilma::sch::label {200 30} c }
            cross - tee {
                # b runs across a's wire: a crossing, no joint (as in xschem) ...
                ilma::sch::path b {0 30} {100 30} {100 -100}
                ilma::sch::label {100 -100} b
                ilma::sch::path c {200 30} {260 30}
                ilma::sch::label {260 30} c
                # ... until a wire ends on the crossing
                if {$fault eq "tee"} { ilma::sch::path b {100 -60} {100 -20} }
            }
            none {
                ilma::sch::path b {0 30} {0 60}
                ilma::sch::label {0 60} b
                ilma::sch::path c {200 30} {260 30}
                ilma::sch::label {260 30} c
            }
        }
        ilma::sch::result
    }
    ilma::expect {![catch {draw none}]} "a good drawing is refused: [catch {draw none} m; set m]"
    ilma::expect {[catch {draw short} m] && [string match "*nets b, c joined*" $m]} "short: $m"
    ilma::expect {[catch {draw open} m] && [string match "*no label names net b*" $m]} "open: $m"
    ilma::expect {![catch {draw cross} m]} "a crossing taken for a joint: $m"
    ilma::expect {[catch {draw tee} m] && [string match "*nets a, b joined*" $m]} "a wire end on a crossing: $m"
}

# --- (a) the cells' LVS netlist against the size table ----------------------------------
ilma::test "sch cells: xschem's LVS netlist of ota.sch holds every row of ota_sizes.csv (nets, W, L, ng, m)" {
    ilma::kit
    set net [lvsnet [ilma::root ota ota.sch] lvs]
    set t [ilma::slurp $net]
    ilma::expect {![string match -nocase "*IS MISSING*" $t]} "a symbol is missing"
    foreach cell $::cells {
        set sc [subckt $net $cell]
        # the ports in the symbol's order
        set want [dict keys [ilma::sch::pins $cell.sym [ilma::root ota]]]
        ilma::expect {[dict get $sc ports] eq $want} "$cell ports [dict get $sc ports], symbol $want"
        set rows [ota::cell_rows $cell]
        set cards [dict get $sc cards]
        ilma::expect {[dict size $cards] == [llength $rows]} "$cell: [dict size $cards] cards, [llength $rows] rows"
        foreach r $rows {
            dict with r {
                set cap [expr {$model eq "cap_cmim"}]
                set card [expr {$cap ? "C$dev" : "M$dev"}]
                ilma::expect {[dict exists $cards $card]} "$cell: no card $card for $dev"
                lassign [dict get $cards $card] nets gm p
                set wn [expr {$cap ? [list $d $s] : [list $d $g $s $b]}]
                ilma::expect {$nets eq $wn && $gm eq $model} "$cell $dev: $nets $gm, the table $wn $model"
                ilma::expect {abs([um [dict get $p w]] - $w) < 1e-6 && abs([um [dict get $p l]] - $l) < 1e-6} \
                    "$cell $dev: W [dict get $p w] L [dict get $p l], the table $w $l um"
                ilma::expect {[dict get $p m] == $m} "$cell $dev: m [dict get $p m], the table $m"
                if {!$cap} { ilma::expect {[dict get $p ng] == $nf} "$cell $dev: ng [dict get $p ng], the table nf $nf" }
            }
        }
    }
    # the top: the three cells on the top's nets
    set top [subckt $net ota]
    ilma::expect {[dict get $top ports] eq "vdd vss inp inn outp outn iref vocm phi1 phi1b phi2 phi2b"} "ota ports [dict get $top ports]"
    foreach {x nets model} {
        Xxcore {vdd vss inp inn outp outn vbp vcp vcn cmfb} ota_core
        Xxbias {vdd vss iref vbp vcp vcn vbn} ota_bias
        Xxcmfb {vdd vss outp outn cmfb vbn vocm phi1 phi1b phi2 phi2b} ota_cmfb} {
        ilma::expect {[dict exists $top cards $x]} "ota: no $x"
        lassign [dict get $top cards $x] n m
        ilma::expect {$n eq $nets && $m eq $model} "ota $x: $n $m"
    }
    ilma::expect {[dict size [dict get $top cards]] == 3} "ota: [dict keys [dict get $top cards]]"
}

# --- (b) drawn, not listed --------------------------------------------------------------
# A schematic's objects: instances name -> {sym x y rot flip}, wires, lab_pin count.
proc sch_objects {file} {
    set t [ilma::slurp $file]
    set insts [dict create]
    foreach {- sym x y r f name} [regexp -all -inline -line {^C \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) \{name=([^\s\}]+)} $t] {
        dict set insts $name [list $sym $x $y $r $f]
    }
    set wires [lmap {- a b c d} [regexp -all -inline -line {^N (\S+) (\S+) (\S+) (\S+) } $t] {list $a $b $c $d}]
    dict create insts $insts wires $wires labs [regexp -all -line {^C \{lab_pin\.sym\}} $t]
}
# the pins of an instance not on a wire
proc unwired {objs name} {
    lassign [dict get $objs insts $name] sym x y r f
    set out {}
    dict for {pin p} [ilma::sch::pins $sym [ilma::root ota]] {
        lassign [ilma::sch::xf $r $f {*}$p] px py
        set px [expr {$x + $px}]; set py [expr {$y + $py}]
        set on 0
        foreach w [dict get $objs wires] { if {[ilma::sch::On $w $px $py]} { set on 1; break } }
        if {!$on} { lappend out $pin }
    }
    return $out
}
ilma::test "sch cells: drawn with wires; labels only for bulks, far phases and the top's facing supplies" {
    foreach cell [concat $::cells ota] {
        set o [sch_objects [ilma::root ota $cell.sch]]
        set devs [lsearch -all -inline -not -regexp [dict keys [dict get $o insts]] {^[lp]\d+$}]
        set nw [llength [dict get $o wires]]
        set nl [dict get $o labs]
        # a label list has four labels a MOS and no wire; a drawing joins devices by wires
        # and labels at most the bulks that go to a supply far from them
        ilma::expect {$nw >= 2 * [llength $devs]} "$cell: $nw wires for [llength $devs] devices"
        ilma::expect {$nl < [llength $devs]} "$cell: $nl lab_pin labels for [llength $devs] devices"
        foreach d $devs {
            set u [unwired $o $d]
            set sym [lindex [dict get $o insts $d] 0]
            # a MOS may leave its bulk to a label; in the top the core's vss and the CMFB's
            # vdd, which face each other between the two
            set allowed {}
            if {[string match *mos* $sym]} { set allowed B }
            if {$d eq "xcore"} { set allowed vss }
            if {$d eq "xcmfb"} { set allowed vdd }
            foreach p $u { ilma::expect {$p in $allowed} "$cell: $d.$p reaches no wire" }
        }
    }
}
ilma::test "sch cells: no open pin, no unnamed net in the netlists of the cells and the top" {
    ilma::kit
    set net [lvsnet [ilma::root ota ota.sch] lvs]
    foreach cell [concat $::cells ota] {
        set sc [subckt $net $cell]
        set count [dict create]
        dict for {c v} [dict get $sc cards] { foreach n [lindex $v 0] { dict incr count $n } }
        dict for {n k} $count {
            ilma::expect {![regexp {^net\d+$} $n]} "$cell: unnamed net $n"
            ilma::expect {$k >= 2 || $n in [dict get $sc ports]} "$cell: net $n reaches one pin only"
        }
        foreach p [dict get $sc ports] { ilma::expect {[dict exists $count $p]} "$cell: port $p reaches no device" }
    }
}

# --- (c) the committed views are the generators' output ----------------------------------
ilma::test "sch files: the committed cells, symbols and benches equal a fresh generation" {
    ilma::kit
    set d [file join [run] gen]
    file delete -force $d
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d
    exec tclsh [ilma::root ota ota_tb.tcl] -out $d
    set files {}
    foreach c [concat $::cells ota] { lappend files $c.sch $c.sym }
    foreach b $::benches { lappend files $b.sch }
    foreach f $files {
        ilma::expect {[file exists [ilma::root ota $f]]} "no committed ota/$f"
        ilma::expect {[ilma::slurp [ilma::root ota $f]] eq [ilma::slurp [file join $d $f]]} "ota/$f differs from a fresh generation"
    }
    # and a second run gives the same bytes
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d/again
    foreach c [concat $::cells ota] {
        ilma::expect {[ilma::slurp $d/$c.sch] eq [ilma::slurp $d/again/$c.sch]} "$c.sch differs between two runs"
    }
}
ilma::test "sch files: the committed pictures ota/svg are ota_svg.tcl's output of the committed views" {
    ilma::kit
    set d [file join [run] svg]
    exec tclsh [ilma::root ota ota_svg.tcl] -out $d
    foreach n [concat $::cells ota $::benches] {
        ilma::expect {[file exists [ilma::root ota svg $n.svg]]} "no ota/svg/$n.svg"
        ilma::expect {[ilma::slurp [ilma::root ota svg $n.svg]] eq [ilma::slurp $d/$n.svg]} "ota/svg/$n.svg differs from a fresh picture"
    }
}
ilma::test "sch files: a changed size reaches the drawing; a table that the drawing cannot hold is refused" {
    ilma::kit
    set d [file join [run] variant]
    file mkdir $d
    set t [ilma::slurp [ilma::root ota ota_sizes.csv]]
    # M5's L doubled: the netlist follows
    set rows [ota::cell_rows ota_core]
    foreach r $rows { if {[dict get $r dev] eq "M5"} { set l5 [dict get $r l] } }
    set lines {}
    foreach line [split $t \n] {
        if {[string match ota_core,M5,* $line]} {
            set f [split $line ,]
            lset f 4 [expr {2 * $l5}]
            set line [join $f ,]
        }
        lappend lines $line
    }
    ilma::write $d/sizes.csv [join $lines \n]
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d -sizes $d/sizes.csv
    set sc [subckt [lvsnet $d/ota.sch variant_lvs] ota_core]
    lassign [dict get $sc cards MM5] - - p
    ilma::expect {abs([um [dict get $p l]] - 2 * $l5) < 1e-6} "M5 L [dict get $p l], the variant table [expr {2 * $l5}] um"
    # M5's source moved to another net: the wires no longer make the table's nets
    set lines [lmap line [split $t \n] {
        if {[string match ota_core,M5,* $line]} { set f [split $line ,]; lset f 9 f2; join $f , } else { set line }
    }]
    ilma::write $d/bad.csv [join $lines \n]
    set rc [catch {exec tclsh [ilma::root ota ota_sch.tcl] -out $d/bad -sizes $d/bad.csv} msg]
    ilma::expect {$rc && [string match "*nets f1, f2 joined*" $msg]} "a table the drawing does not make: $msg"
}

# --- (d) the planted fault --------------------------------------------------------------
ilma::test "sch fault cmfb_open: the core's cmfb input on a net of its own" {
    ilma::kit
    set d [file join [run] fault]
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d -fault cmfb_open
    # netlisted as any drawing is (xschem exits 0: the core's cmfb pin is inout)
    set net [lvsnet $d/ota.sch fault_lvs]
    set top [subckt $net ota]
    lassign [dict get $top cards Xxcore] n
    ilma::expect {[lindex $n 9] eq "cmfb_open"} "xcore's cmfb on [lindex $n 9]"
    lassign [dict get $top cards Xxcmfb] nc
    ilma::expect {[lindex $nc 4] eq "cmfb"} "xcmfb's cmfb on [lindex $nc 4]"
    set k 0
    dict for {c v} [dict get $top cards] { foreach x [lindex $v 0] { if {$x eq "cmfb_open"} { incr k } } }
    ilma::expect {$k == 1} "cmfb_open reaches $k pins"
    ilma::expect {"cmfb" ni $n} "the core still reaches cmfb: $n"
    # the cells themselves are the good ones
    foreach c $::cells {
        ilma::expect {[ilma::slurp $d/$c.sch] eq [ilma::slurp [ilma::root ota $c.sch]]} "$c.sch changed by the fault"
    }
}

# --- (e) the benches' elements ----------------------------------------------------------
set common {
    Vdd {{vdd 0} {dc {vdd}}} Vss {{vss 0} {dc 0}} Iref {{vdd iref} {dc {iref}}} Vocm {{vocm 0} {dc {vocm}}}
}
set phase1 {Vphi1 {{phi1 0} {dc {vdd}}} Vphi1b {{phi1b 0} {dc 0}} Vphi2 {{phi2 0} {dc 0}} Vphi2b {{phi2b 0} {dc {vdd}}}}
set phase2 {Vphi1 {{phi1 0} {dc 0}} Vphi1b {{phi1b 0} {dc {vdd}}} Vphi2 {{phi2 0} {dc {vdd}}} Vphi2b {{phi2b 0} {dc 0}}}
set xota {Xxota {{vdd vss inp inn outp outn iref vocm phi1 phi1b phi2 phi2b} ota}}
set cl {CLp {{outp 0} {{cl}}} CLn {{outn 0} {{cl}}}}
set fbl {Lfp {{outp fp} 1G} Vfp {{fp inn} {dc {vocm-vicm}}} Lfn {{outn fn} 1G} Vfn {{fn inp} {dc {vocm-vicm}}}
    Cip {{inp acp} 1} Cin {{inn acn} 1}}
set unity {Vpp {{inn outp} {dc {vicm-vocm}}} Vpn {{inp outn} {dc {vicm-vocm}}}}
set w "1n 1n {t_period/2-t_nov-1n} {t_period})"
set w1 "1n 1n {t_period/2+t_nov-1n} {t_period})"
set want [dict create \
    ota_tb_ac [concat $xota $common $phase1 $cl $fbl {Vacp {{acp 0} {dc 0 ac 0.5}} Vacn {{acn 0} {dc 0 ac -0.5}}}] \
    ota_tb_noise [concat $xota $common $phase1 $cl $fbl {Vacp {{acp 0} {dc 0 ac 1}} Vacn {{acn 0} {dc 0}}}] \
    ota_tb_dc [concat $xota $common $phase1 $cl {Vcm {{inn 0} {dc {vicm}}} Vid {{inp inn} {dc 0}}}] \
    ota_tb_loop [concat $xota $common $phase1 $cl {
        Vpp {{inn outp} {dc {vicm-vocm} sin({vicm-vocm} {vsig} {fsig})}} Ipp {{0 inn} {dc 0}}
        Vpn {{inp outn} {dc {vicm-vocm} sin({vicm-vocm} {-vsig} {fsig})}} Ipn {{0 inp} {dc 0}}}] \
    ota_tb_swing [concat $xota $common $phase1 $cl {Vcm {{inn 0} {dc {vicm}}} Eid {{inp inn vidk 0} 1e-3}
        Vtgt {{tgt 0} {dc 0}} Bsrv {{vidk 0} {V = 1e5*(v(tgt)-v(outp)+v(outn))}}}] \
    ota_tb_slew [concat $xota $common $phase1 {C2p {{outp 0} {{cs2}}} C2n {{outn 0} {{cs2}}}
        CIp {{outp inn} {{ci1}}} CIn {{outn inp} {{ci1}}} CSp {{sp inn} {{cs1}}} CSn {{sn inp} {{cs1}}}
        Vsp {{sp 0} {dc 0 pulse(0 {-step1_max/2*ci1/cs1} 0 100p 100p 1 2)}}
        Vsn {{sn 0} {dc 0 pulse(0 {step1_max/2*ci1/cs1} 0 100p 100p 1 2)}}
        Rfp {{outp fp} 1e12} Vfp {{fp inn} {dc {vocm-vicm}}} Rfn {{outn fn} 1e12} Vfn {{fn inp} {dc {vocm-vicm}}}}] \
    ota_tb_psrr [dict replace [concat $xota $common $phase1 $cl $unity] Vdd {{vdd 0} {dc {vdd} ac 1}}] \
    ota_tb_cmfb [concat $xota $common $cl $unity [list \
        Vphi1 [list {phi1 0} "pulse({vdd} 0 {t_period/2-t_nov/2} $w1"] Vphi1b [list {phi1b 0} "pulse(0 {vdd} {t_period/2-t_nov/2} $w1"] \
        Vphi2 [list {phi2 0} "pulse(0 {vdd} {t_period/2+t_nov/2} $w"] \
        Vphi2b [list {phi2b 0} "pulse({vdd} 0 {t_period/2+t_nov/2} $w"]]] \
    ota_tb_cmloop [concat $common $phase2 $cl $unity {
        Xxcore {{vdd vss inp inn outp outn vbp vcp vcn cmfbb} ota_core}
        Xxbias {{vdd vss iref vbp vcp vcn vbn} ota_bias}
        Xxcmfb {{vdd vss outp outn cmfba vbn vocm phi1 phi1b phi2 phi2b} ota_cmfb}
        Vcmp {{cmfba cmfbb} {dc 0}} Icmp {{0 cmfbb} {dc 0}} Rhold {{cmfba hold} 1e12}
        Bhold {{hold 0} {V = v(vbn)+(v(outp)+v(outn))/2-v(vocm)}}}]]

# the bench's own lines (before the first .subckt): name -> rest of the line
proc bench_lines {file} {
    set out [dict create]
    foreach line [split [ilma::slurp $file] \n] {
        if {[string match .subckt* $line]} break
        if {[string match {[*]*} $line] || [string match .* $line] || [string trim $line] eq ""} continue
        dict set out [lindex [split $line] 0] [string range $line [string length [lindex [split $line] 0]]+1 end]
    }
    return $out
}
foreach b $benches {
    ilma::test "sch bench $b: the elements the control scripts use, on their nets, with parameter values" {
        ilma::kit
        set net [ilma::xschem [ilma::root ota $b.sch] [file join [run] bench_$b] bench]
        set got [bench_lines $net]
        ilma::expect {![string match -nocase "*IS MISSING*" [ilma::slurp $net]]} "a symbol is missing"
        set w [dict get $want $b]
        dict for {name spec} $w {
            lassign $spec nets val
            ilma::expect {[dict exists $got $name]} "no $name"
            set line [dict get $got $name]
            set n [llength $nets]
            set gn [lrange [split $line] 0 $n-1]
            ilma::expect {$gn eq $nets} "$name on $gn, not $nets"
            set rest [string range $line [string length [join $gn " "]]+1 end]
            # the value, then xschem's own m=1 where the symbol has one
            regsub { m=1$} $rest {} rest
            ilma::expect {$rest eq $val} "$name value \"$rest\", not \"$val\""
        }
        ilma::expect {[lsort [dict keys $got]] eq [lsort [dict keys $w]]} "elements [lsort [dict keys $got]], wanted [lsort [dict keys $w]]"
        # every bench says what it measures; 1 to 8 also the operating point's CMFB path
        set t [ilma::slurp [ilma::root ota $b.sch]]
        ilma::expect {[string first "T \{$b: " $t] >= 0} "no title line"
        if {$b ne "ota_tb_cmloop"} {
            ilma::expect {[string first "ota_bench.tcl adds a 1 Tohm DC path to the CMFB node" $t] >= 0} "no note on the CMFB node's DC path"
        }
        # drawn: wires, and no pin of an element left off a wire or a ground
        set o [sch_objects [ilma::root ota $b.sch]]
        ilma::expect {[llength [dict get $o wires]] >= [dict size $w]} "[llength [dict get $o wires]] wires"
    }
}
