# The behavioural view of the loop (loop/va, loop/dsm_beh.sch, loop/beh_run.tcl) against
# the reference loop (loop::run): the agreement gates and their own boundaries, the
# planted fault, the clock plan, the OTA and comparator models against beh_params.csv,
# the noise generator, the drawing against its intent, the runner's one-line errors.
# CI size: 256-cycle records for the state gate, one 4160-cycle noisy record for SNDR;
# the long form (65536 cycles, an amplitude sweep) is make beh-full (loop/beh.mk).
set here [file dirname [file normalize [info script]]]
source [file join $here .. loop beh_model.tcl]
source [file join $here .. loop dsm_beh_sch.tcl]

set runner [ilma::root loop beh_run.tcl]
set outroot [ilma::root build loop test_beh]

# One behavioural record per name, run once and shared by the cases that need it.
proc beh {name args} {
    global runner outroot beh_done
    set out [file join $outroot $name]
    if {![info exists beh_done($name)]} {
        exec tclsh $runner {*}$args -out $out 2>@1
        set beh_done($name) 1
    }
    return $out
}

# The reference loop on the same files, stimulus and (when the record has them) noise.
proc tcl_ref {dir amp bin n} {
    set S [loop::sizes]; set B [loop::beh_params]
    set N [llength [dict get [loop::beh_read $dir] v]]
    set nz [expr {[file exists $dir/noise.txt] ? [loop::noise_read $dir/noise.txt] : ""}]
    loop::run [loop::beh_tcl_params $S $B] $N [loop::beh_stimulus $S $amp $bin $n] $nz
}

# --- the gates' own boundaries ------------------------------------------------------------
ilma::test "state gate: just inside 1 mV passes, just past fails, a differing bit fails" {
    set S [loop::sizes]; set B [loop::beh_params]
    set a [loop::run [loop::beh_tcl_params $S $B] 40 [loop::beh_stimulus $S -6 13 4096]]
    ilma::expect {[loop::agree_states $a $a 1e-3]} "a run against itself"
    foreach k {x1 x2} {
        foreach d {0.999e-3 -0.999e-3} {
            set b $a; dict set b $k [lreplace [dict get $a $k] 17 17 [expr {[lindex [dict get $a $k] 17] + $d}]]
            ilma::expect {[loop::agree_states $a $b 1e-3]} "$k off by $d V passes"
        }
        foreach d {1.001e-3 -1.001e-3} {
            set b $a; dict set b $k [lreplace [dict get $a $k] 17 17 [expr {[lindex [dict get $a $k] 17] + $d}]]
            ilma::expect {![loop::agree_states $a $b 1e-3]} "$k off by $d V fails"
        }
    }
    set b $a; dict set b v [lreplace [dict get $a v] 30 30 [expr {-[lindex [dict get $a v] 30]}]]
    ilma::expect {![loop::agree_states $a $b 1e-3]} "one bit flipped fails"
    ilma::expect {[dict get [loop::states_diff $a $b] bit] == 30} "the first differing bit is found"
    set b $a; dict set b v [lrange [dict get $a v] 0 end-1]
    ilma::expect {![loop::agree_states $a $b 1e-3]} "a shorter run fails"
    set b $a; dict set b x1 [lreplace [dict get $a x1] 3 3 NaN]
    ilma::expect {![loop::agree_states $a $b 1e-3]} "NaN fails"
}

ilma::test "SNDR gate: just inside 1 dB passes, just past fails, both sides" {
    ilma::expect {[loop::agree_sndr 60.0 61.0 1.0]} "exactly 1 dB passes"
    ilma::expect {[loop::agree_sndr 60.0 60.99 1.0]} "inside, above"
    ilma::expect {[loop::agree_sndr 60.0 59.01 1.0]} "inside, below"
    ilma::expect {![loop::agree_sndr 60.0 61.01 1.0]} "past, above"
    ilma::expect {![loop::agree_sndr 60.0 58.99 1.0]} "past, below"
    ilma::expect {![loop::agree_sndr 60.0 NaN 1.0]} "NaN fails"
}

# --- the modules against the plan and beh_params.csv --------------------------------------

# A small deck with the view's parameters and the compiled modules.
proc module_deck {name body control} {
    set S [loop::sizes]; set B [loop::beh_params]
    set d [ilma::rundir $name]
    ilma::spiceinit $d [loop::beh_osdi]
    set par ""
    dict for {k v} [dict merge [dict filter $S key vdd vcm t_period t_nov t_early] $B [loop::beh_values $S $B]] {
        append par ".param $k=$v\n"
    }
    ilma::write $d/t.cir "* $name\n$par$body\n.control\n$control\n.endc\n.end\n"
    ilma::spice $d t.cir
    return [ilma::results $d/res.txt]
}

ilma::test "clock generator: each phase edge of two cycles at the clock plan within 1 ns" {
    set S [loop::sizes]
    set T [dict get $S t_period]; set tn [dict get $S t_nov]; set te [dict get $S t_early]
    # cycles 1 and 2: the k-th rise or fall (cycle 0 starts at the operating point with
    # phi1 and phi1e high, so their first rise is cycle 1's)
    set plan {}
    foreach c {1 2} {
        set t0 [expr {$c * $T}]
        lappend plan phi1 rise $c $t0  phi1 fall [expr {$c + 1}] [expr {$t0 + $T / 2 - $tn}]
        lappend plan phi1e rise $c $t0  phi1e fall [expr {$c + 1}] [expr {$t0 + $T / 2 - $tn - $te}]
        lappend plan phi2 rise [expr {$c + 1}] [expr {$t0 + $T / 2}]  phi2 fall [expr {$c + 1}] [expr {$t0 + $T - $tn}]
        lappend plan phi2e rise [expr {$c + 1}] [expr {$t0 + $T / 2}]  phi2e fall [expr {$c + 1}] [expr {$t0 + $T - $tn - $te}]
    }
    set half [expr {[dict get $S vdd] / 2.0}]
    set ctl "run\n"
    set i 0
    foreach {ph dir k t} $plan {
        append ctl "meas tran e$i when v($ph)=$half $dir=$k\necho \"e$i \$&e$i\" >> res.txt\n"
        incr i
    }
    set r [module_deck beh_test_clk "Vdd vdd 0 {vdd}
Vclk clk 0 pulse({vdd} 0 {beh_clk_td} {beh_clk_tr} {beh_clk_tr} {beh_clk_pw} {t_period})
N1 clk phi1 phi1e phi2 phi2e vdd 0 clkm
.model clkm dsm_clkgen tnov={t_nov} tearly={t_early}
.tran {t_period/200} {3.2*t_period} 0 {t_period/16}" $ctl]
    set i 0; set worst 0; set what ""
    foreach {ph dir k t} $plan {
        set e [expr {abs([dict get $r e$i] - $t)}]
        if {$e > $worst} { set worst $e; set what "$ph $dir $k" }
        incr i
    }
    puts "  clock edges: largest distance from the plan [format %.3g [expr {$worst * 1e9}]] ns ($what)"
    ilma::expect {$worst <= 1e-9} "an edge [format %.3g [expr {$worst * 1e9}]] ns from the plan ($what)"
}

ilma::test "OTA model: DC gain ota_a0, unity-gain frequency ota_ugf into ota_cl, slew rate ota_sr" {
    set B [loop::beh_params]
    # N1 for the small signal (inputs at vcm), N2 for the slew (a 1 V differential step)
    set r [module_deck beh_test_ota "Vcm vcm 0 {vcm}
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac 0.5 180
N1 ip in op on vcm otam
Cp op vcm {ota_cl}
Cn on vcm {ota_cl}
Vsp sp vcm pulse(-0.5 0.5 1u 1p 1p 1 2)
Vsn sn vcm pulse(0.5 -0.5 1u 1p 1p 1 2)
N2 sp sn sop son vcm otam
Csp sop vcm {ota_cl}
Csn son vcm {ota_cl}
.model otam dsm_ota a0={ota_a0} gm={beh_gm} imax={beh_imax} vsw={beh_vsw} cout={beh_cout} startoff=0" "ac dec 50 1 1G
let g = mag(v(op)-v(on))
meas ac a0 find g at=1
meas ac ugf when g=1
echo \"a0 \$&a0\" >> res.txt
echo \"ugf \$&ugf\" >> res.txt
tran 1n 1.4u 0.9u
let vod = v(sop)-v(son)
meas tran t1 when vod=-1 rise=1
meas tran t2 when vod=1 rise=1
let sr = 2/(t2-t1)
echo \"sr \$&sr\" >> res.txt"]
    foreach {k ref} [list a0 [dict get $B ota_a0] ugf [dict get $B ota_ugf] sr [dict get $B ota_sr]] {
        puts "  OTA $k: model [format %.5g [dict get $r $k]], beh_params.csv [format %.5g $ref]"
        ilma::near [dict get $r $k] $ref 0.01 "OTA $k"
    }
}

ilma::test "comparator: full-scale decisions at +-2 uV, an exact zero decides +1, each bit held for a cycle" {
    # phi1-like clock of period T: the comparator decides at each falling edge the sign
    # of the input then, and holds it until the next falling edge
    set S [loop::sizes]; set T [dict get $S t_period]
    set ins {2e-6 -2e-6 0 -0.5 0.5 -2e-6}
    set want {1 -1 1 -1 1 -1}
    set pwl "0 [lindex $ins 0]"
    set i 0
    foreach v $ins {
        if {$i} { append pwl " [expr {$i * $T + $T * 0.1}] [lindex $ins $i-1] [expr {$i * $T + $T * 0.1 + 1e-9}] $v" }
        incr i
    }
    set ctl "run\n"
    for {set i 0} {$i < [llength $ins]} {incr i} {
        # just after the decision and just before the next one: the bit and its hold
        foreach {tag at} [list a [expr {$i * $T + 0.5 * $T + 5e-9}] b [expr {($i + 1) * $T + 0.45 * $T}]] {
            append ctl "meas tran q$tag$i find v(q) at=$at\necho \"q$tag$i \$&q$tag$i\" >> res.txt\n"
        }
    }
    set r [module_deck beh_test_cmp "Vdd vdd 0 {vdd}
Vclk clk 0 pulse({vdd} 0 {t_period/2} 1n 1n {t_period/2-1n} {t_period})
Vx x 0 pwl($pwl)
N1 x 0 clk q qb vdd 0 cmpm
.model cmpm dsm_cmp vos=0 tie={beh_tie}
.tran {t_period/100} {[llength $ins]*t_period+t_period/2} 0 {t_period/16}" $ctl]
    set vdd [dict get $S vdd]
    for {set i 0} {$i < [llength $ins]} {incr i} {
        foreach tag {a b} {
            set q [dict get $r q$tag$i]
            set w [lindex $want $i]
            ilma::expect {abs($q - ($w > 0 ? $vdd : 0)) < 1e-3 * $vdd} "input [lindex $ins $i] V: q = $q V ($tag), bit $w wanted"
        }
    }
}

# --- the noise generator ------------------------------------------------------------------
ilma::test "noise: kT/C and white OTA noise at their variances, one seed one sequence" {
    set S [loop::sizes]; set B [loop::beh_params]
    set np [loop::noise_params $S $B]
    dict set np vn_1k [dict get $np vn_white]
    set n 20000
    set a [loop::noise_samples 11 $n $np]
    set b [loop::noise_samples 11 $n $np]
    set c [loop::noise_samples 12 $n $np]
    ilma::expect {$a eq $b} "the same seed gives the same samples"
    ilma::expect {[dict get $a s1] ne [dict get $c s1]} "another seed gives others"
    # the typical corner's temperature (27 C in spec/spec.tcl), written out here
    set temp 300.15
    set ow [expr {[dict get $np vn_white] ** 2 * [dict get $np fs] / 2.0}]
    set nvar [dict create s1 [expr {4.0 * $loop::kboltz * $temp / [dict get $S cs1]}] o1 $ow o2 $ow]
    foreach k {s1 o1 o2} {
        set s 0.0
        foreach v [dict get $a $k] { set s [expr {$s + $v * $v}] }
        # the estimate's relative spread is sqrt(2/n) = 1 %
        ilma::near [expr {$s / $n}] [dict get $nvar $k] 0.04 "variance of $k"
    }
}

ilma::test "noise: the 1/f bank's spectrum is kf/f within 0.2 dB from 20 Hz to 50 kHz" {
    set np [loop::noise_params [loop::sizes] [loop::beh_params]]
    set fs [dict get $np fs]
    set kf [loop::flicker_kf $np]
    ilma::expect {$kf > 0} "beh_params.csv gives no 1/f noise (ota_vn_1k <= ota_vn_white)"
    set bank [loop::flicker_bank $fs $kf]
    ilma::expect {abs([lindex $bank 0 0] - 1.0) < 1e-9 && abs([lindex $bank end 0] - $fs / 2) < 1e-3} "corners from 1 Hz to fs/2"
    foreach f {20 50 100 300 1e3 3e3 1e4 3e4 5e4} {
        set d [expr {10.0 * log10([loop::flicker_psd $bank $fs $f] / ($kf / $f))}]
        ilma::expect {abs($d) < 0.2} "at $f Hz the bank is [format %+.3f $d] dB from kf/f"
    }
}

ilma::test "noise: a generated 1/f record's spectrum falls 10 dB a decade at the level kf/f" {
    set np [loop::noise_params [loop::sizes] [loop::beh_params]]
    dict set np vn_white 0.0
    set fs [dict get $np fs]
    set kf [loop::flicker_kf $np]
    set x [dict get [loop::noise_samples 5 65536 $np] o1]
    set psd [loop::psd_welch $x $fs 1024]
    lassign [loop::psd_fit $psd 2e3 1e5 1e4] slope level
    set dl [expr {$level - 10.0 * log10($kf / 1e4)}]
    puts "  1/f record: slope [format %.2f $slope] dB/decade, level at 10 kHz [format %+.2f $dl] dB from kf/f"
    ilma::expect {abs($slope + 10.0) < 1.0} "slope $slope dB a decade"
    ilma::expect {abs($dl) < 1.0} "level $dl dB from kf/f"
    # and the white part alone is flat at its density
    set np2 $np; dict set np2 vn_white [dict get [loop::beh_params] ota_vn_white]; dict set np2 vn_1k [dict get $np2 vn_white]
    set psd [loop::psd_welch [dict get [loop::noise_samples 6 65536 $np2] o1] $fs 1024]
    lassign [loop::psd_fit $psd 2e3 3e5 1e4] slope level
    ilma::expect {abs($slope) < 1.0} "white slope $slope dB a decade"
    ilma::expect {abs($level - 20.0 * log10([dict get $np2 vn_white])) < 1.0} "white level"
}

ilma::test "noise files: the filesource files and noise.txt hold each cycle's sample exactly" {
    set d [file join $outroot files]
    file mkdir $d
    set np [loop::noise_params [loop::sizes] [loop::beh_params]]
    set nz [loop::noise_samples 3 50 $np]
    loop::noise_save $d/noise.txt $nz
    set back [loop::noise_read $d/noise.txt]
    foreach k {s1 o1 o2} {
        foreach a [dict get $back $k] b [dict get $nz $k] { ilma::expect {$a == $b} "noise.txt: $k $a read back for $b" }
    }
    set T [dict get [loop::sizes] t_period]
    loop::noise_write $d $nz $T 50
    foreach k {s1 o1 o2} {
        set rows [split [string trim [ilma::slurp $d/nz_$k.txt]] \n]
        ilma::expect {[llength $rows] == 51} "nz_$k.txt: [llength $rows] lines"
        foreach i {0 17 49} {
            lassign [lindex $rows $i] t a b
            ilma::expect {$t == $i * $T && $a == [lindex [dict get $nz $k] $i] && $b == $a} "nz_$k.txt line $i: [lindex $rows $i]"
        }
    }
}

# --- the drawing --------------------------------------------------------------------------
ilma::test "schematics, symbols and pictures: the committed files are dsm_beh_sch.tcl's output" {
    ilma::kit
    set d [file join $outroot sch]
    file delete -force $d
    exec tclsh [ilma::root loop dsm_beh_sch.tcl] -out $d
    set fs [glob -tails -directory $d *]
    foreach f {dsm_beh.sch dsm_beh.sym loop_tb_beh.sch dsm_beh.svg loop_tb_beh.svg dsm_sw.sym dsm_ota.sym} {
        ilma::expect {$f in $fs} "dsm_beh_sch.tcl wrote no $f"
    }
    foreach f $fs {
        ilma::expect {[file exists [ilma::root loop $f]]} "loop/$f is missing"
        ilma::expect {[ilma::slurp [ilma::root loop $f]] eq [ilma::slurp [file join $d $f]]} "loop/$f differs from a fresh dsm_beh_sch.tcl"
    }
}

# pin points of the instances of a schematic file, label points, wires
# (a port stands alone where its net arrives by name; a net label must touch a pin or a wire)
proc sch_geometry {file} {
    set dsmsch::symdir [ilma::root loop]
    set pts {}; set wires {}; set labels {}
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} { lappend wires [list $x1 $y1 $x2 $y2] }
        if {[regexp {^C \{(\S+)\} (\S+) (\S+) (\d) (\d) } $line -> sym x y rot flip]} {
            if {$sym eq "code_shown.sym"} continue
            dict for {pin p} [dsmsch::sympins $sym] {
                lassign [dsmsch::xf $rot $flip {*}$p] px py
                set q [list [expr {$x + $px}] [expr {$y + $py}]]
                if {$sym eq "lab_pin.sym"} { lappend labels $q } else { lappend pts $q }
            }
        }
    }
    return [list $pts $labels $wires]
}

proc same_pt {a b} { expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-6 && abs([lindex $a 1] - [lindex $b 1]) < 1e-6} }

ilma::test "schematics: every wire ends on a pin or on another wire's end; every label sits on one" {
    foreach f {dsm_beh.sch loop_tb_beh.sch} {
        lassign [sch_geometry [ilma::root loop $f]] pts labels wires
        ilma::expect {[llength $wires] > 20} "$f has [llength $wires] wires"
        set ends {}
        foreach w $wires { lappend ends [lrange $w 0 1] [lrange $w 2 3] }
        set i 0
        foreach w $wires {
            foreach e [list [lrange $w 0 1] [lrange $w 2 3]] {
                set ok 0
                foreach p [concat $pts $labels] { if {[same_pt $p $e]} { set ok 1; break } }
                if {!$ok} {
                    set k 0
                    foreach o $ends { if {$k / 2 != $i && [same_pt $o $e]} { set ok 1; break }; incr k }
                }
                ilma::expect {$ok} "$f: the wire $w ends at $e, on no pin and no other wire's end"
            }
            incr i
        }
        foreach l $labels {
            set ok 0
            foreach p [concat $pts $ends] { if {[same_pt $p $l]} { set ok 1; break } }
            ilma::expect {$ok} "$f: a label at $l on no pin and no wire's end"
        }
    }
}

# xschem's netlist of a drawing: instance -> the nets of its pins in the symbol's order;
# the cell's own lines (inside .subckt dsm_beh) or the bench's (outside every .subckt)
proc netlist_nets {spice what} {
    set r [dict create]
    set in ""
    foreach line [split [ilma::slurp $spice] \n] {
        if {[regexp {^\.subckt (\S+)} $line -> in]} continue
        if {[regexp {^\.ends} $line]} { set in ""; continue }
        if {($what eq "cell") != ($in eq "dsm_beh")} continue
        set f [regexp -all -inline {\S+} $line]
        if {![llength $f] || [string index $line 0] in {* . +}} continue
        set name [lindex $f 0]
        if {[string match A* $name]} {
            regexp {\[(.*)\]} $line -> nodes
            set nodes [regexp -all -inline {\S+} $nodes]
        } elseif {[string match {[NXx]*} $name]} {
            set nodes [lrange $f 1 end-1]
        } else {
            set nodes [lrange $f 1 2]
        }
        dict set r $name $nodes
    }
    return $r
}

# Compares a drawing's netlist with the intent the script placed it with: the pins that
# share an intended net share a netlist node and no others do; named nets keep their names.
proc check_intent {intent spice prefix what} {
    set got [netlist_nets $spice $what]
    set map [dict create]; set back [dict create]
    set seen 0
    dict for {inst pins} $intent {
        if {[Symof $inst] eq "gnd.sym"} continue
        incr seen
        # the netlist's instance name: the spice prefix (N, A) and xschem's name
        set cand [list $inst N$inst A$inst]
        set nm ""
        foreach c $cand { if {[dict exists $got $c]} { set nm $c; break } }
        ilma::expect {$nm ne ""} "$prefix: instance $inst is not in xschem's netlist"
        set order [dict keys [dsmsch::sympins [Symof $inst]]]
        if {[string match A* $nm]} { set order {op ip on in} }
        set nodes [dict get $got $nm]
        ilma::expect {[llength $nodes] == [llength $order]} "$prefix: $nm has [llength $nodes] nodes, [llength $order] pins"
        foreach pin $order node $nodes {
            set net [dict get $pins $pin]
            if {[dict exists $map $net]} {
                ilma::expect {[dict get $map $net] eq $node} "$prefix: $inst.$pin is on [dict get $map $net]'s net in the intent but on $node in the drawing"
            } else {
                dict set map $net $node
            }
            if {[dict exists $back $node]} {
                ilma::expect {[dict get $back $node] eq $net} "$prefix: nets $net and [dict get $back $node] are joined in the drawing ($node)"
            } else {
                dict set back $node $net
            }
        }
    }
    ilma::expect {[dict size $got] == $seen} "$prefix: the netlist has [dict size $got] instances, the intent $seen"
    return $map
}

proc Symof {inst} {
    global symof
    return $symof($inst)
}

# instance -> symbol, from a schematic's text
proc symbols_of {text} {
    global symof
    array unset symof
    foreach line [split $text \n] {
        if {[regexp {^C \{(\S+)\} \S+ \S+ \d \d \{name=(\S+)} $line -> sym nm]} { set symof($nm) $sym }
    }
}

ilma::test "schematics: xschem's netlists of the drawings join the pins the script meant, no symbol missing" {
    ilma::kit
    foreach {what sch kind} {cell dsm_beh spice bench loop_tb_beh bench} {
        symbols_of [dsmsch::$what]
        set intent $dsmsch::intent
        set spice [ilma::xschem [ilma::root loop $sch.sch] [file join $outroot net_$what] $kind]
        set map [check_intent $intent $spice $sch $what]
        foreach net {vdd vss inp inn vrefp vrefn vcm iref clk dout} {
            if {[dict exists $map $net]} {
                ilma::expect {[dict get $map $net] eq $net} "$sch: the net $net is named [dict get $map $net]"
            }
        }
        if {$what eq "cell"} {
            foreach net {o1p o1n o2p o2n phi1 phi1e phi2 phi2e phi2d phi2db} {
                ilma::expect {[dict get $map $net] eq $net} "$sch: the net $net is named [dict get $map $net] (the runner and the labels use the name)"
            }
        }
    }
}

ilma::test "schematics: the intent check catches a missing wire and a wire to the wrong pin" {
    ilma::kit
    symbols_of [dsmsch::cell]
    set intent $dsmsch::intent
    set text [ilma::slurp [ilma::root loop dsm_beh.sch]]
    # Cs1p's bottom plate to the input switch (the wire ending on Cs1p's m pin), then the
    # same wire moved onto the top plate
    set cs [dict get $dsmsch::pins Cs1p m]
    set wire ""
    foreach line [split $text \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2] && $x2 == [lindex $cs 0] && $y2 == [lindex $cs 1]} { set wire $line }
    }
    ilma::expect {$wire ne ""} "no wire ends on Cs1p's bottom plate"
    set d [file join $outroot sch_fault]
    file delete -force $d
    file mkdir $d
    foreach f [glob [ilma::root loop *.sym]] { file copy $f $d }
    set p [dict get $dsmsch::pins Cs1p p]
    foreach {tag bad} [list open [string map [list "$wire\n" ""] $text] \
                            moved [string map [list $wire "N [lindex $wire 1] [lindex $wire 2] [lindex $p 0] [lindex $p 1] {}"] $text]] {
        ilma::write $d/dsm_beh.sch $bad
        set spice [ilma::xschem $d/dsm_beh.sch [file join $d net_$tag] spice]
        ilma::expect {[catch {check_intent $intent $spice $tag cell}]} "the $tag wire passed the intent check"
    }
}

# --- the runner ---------------------------------------------------------------------------
ilma::test "runner: a user's mistake is one line on stderr and exit code 1" {
    global runner
    set ok {-cycles 8 -amp -6 -bin 13 -n 4096 -noiseless}
    foreach {args what} [list \
        [concat $ok -out x -frobnicate 1] "unknown option" \
        {-cycles 8 -amp -6 -bin 13 -n 4096 -noiseless} "-out is missing" \
        [concat $ok -seed 1 -out x] "one of -seed S and -noiseless" \
        {-cycles eight -amp -6 -bin 13 -n 4096 -noiseless -out x} "not a count" \
        [concat $ok -out x -noisescale abc] "not a number" \
        [concat $ok -out x -sizes /nonexistent/loop_sizes.csv] "no such file" \
        [concat $ok -out x -noisescale] "needs a value" \
        [concat $ok -out x -gain1 1.1] "unknown option" \
        [concat $ok -out x -view sch -fault cint] "unknown option" \
        {-compare /nonexistent/run} "no run.txt"] {
        set rc [catch {exec tclsh $runner {*}$args} out opts]
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        set lines [split [string trim $out] \n]
        ilma::expect {$code == 1} "$args: exit code $code, 1 wanted ($out)"
        ilma::expect {[llength $lines] == 1} "$args: [llength $lines] lines: $out"
        ilma::expect {[string match "beh_run.tcl: *" $out] && [string match "*$what*" $out]} "$args: \"$out\" does not say $what"
    }
}

# --- the acceptance gates -----------------------------------------------------------------
set G1 {-cycles 256 -amp -6 -bin 13 -n 4096}

ilma::test "gate (1): noiseless, -6 dBFS, 256 cycles: the same bitstream as loop::run and states within 1 mV" {
    ilma::kit
    set d [beh tb_nominal {*}$G1 -noiseless]
    set b [loop::beh_read $d]
    ilma::expect {[llength [dict get $b v]] == 256 && [llength [dict get $b x2]] == 256} "256 bits and states"
    foreach v [dict get $b v] { ilma::expect {$v in {1 -1}} "a bit $v" }
    set r [tcl_ref $d -6 13 4096]
    puts "  nominal: [loop::states_report $r $b]"
    ilma::expect {[loop::agree_states $r $b 1e-3]} "[loop::states_report $r $b]"
}

ilma::test "gate (1) with noise: the same kT/C and OTA samples in both give the same bits and states within 1 mV" {
    # the noise scaled 30 x, so that each source moves the states by millivolts: a sign or
    # a factor wrong on any of s1, o1, o2 shows at once
    ilma::kit
    set d [beh tb_noisy256 {*}$G1 -seed 3 -noisescale 30]
    set b [loop::beh_read $d]
    set r [tcl_ref $d -6 13 4096]
    puts "  noisy: [loop::states_report $r $b]"
    ilma::expect {[loop::agree_states $r $b 1e-3]} "[loop::states_report $r $b]"
}

ilma::test "gate (2): the planted fault, first-integrator gain 10 % high (tests/cases/faults/beh_gain1.patch), fails gate (1)" {
    ilma::kit
    # the patch on a copy of the sources, whose own runner makes the record
    set tree [ilma::plant::patched beh_gain1 test_beh_gain1]
    set d [file join $outroot tb_gain1]
    exec tclsh [file join $tree loop beh_run.tcl] {*}$G1 -noiseless -out $d 2>@1
    set net [ilma::slurp [dict get [ilma::results $d/run.txt] rundir]/loop_tb_beh.spice]
    ilma::expect {[regexp -all {cs1\*1\.1} $net] == 2} "the record's netlist has not both Cs1 at cs1*1.1"
    set b [loop::beh_read $d]
    set r [tcl_ref $d -6 13 4096]
    puts "  fault: [loop::states_report $r $b]"
    ilma::expect {![loop::agree_states $r $b 1e-3]} "the fault passed: [loop::states_report $r $b]"
}

# SNDR of two records that see the same noise, scaled 30 x: kT/C and the OTAs' noise then
# set an SNDR near 55 dB at -6 dBFS, some 18 dB above the quantization noise. Once a
# single bit differs, the two loops' quantization noise goes its own way; at the true
# noise level (SNDR near the ideal loop's 73 dB) that difference alone moves a 4096-point
# SNDR by up to 3 dB (loop::run against itself with 0.3 mV more offset: -0.6 to +2.7 dB
# over three seeds; 30 x: within 0.4 dB). With the noise on top, the SNDR measures the
# noise paths, which the two models share sample by sample.
ilma::test "gate (3): noisy 4096-cycle records (the same samples in both): SNDRs within 1 dB" {
    ilma::kit
    set n 4096; set skip 64
    set d [beh tb_sndr -cycles [expr {$n + $skip}] -amp -6 -bin 13 -n $n -seed 1 -noisescale 30]
    set r [tcl_ref $d -6 13 $n]
    loop::write_bits $d/tcl_bits.txt $r
    set sb [dict get [loop::sndr $d/bits.txt $n 13 $skip] sndr]
    set st [dict get [loop::sndr $d/tcl_bits.txt $n 13 $skip] sndr]
    set run [ilma::results $d/run.txt]
    puts "  SNDR behavioural $sb dB, Tcl $st dB ([dict get $run seconds] s for [dict get $run cycles] cycles)"
    ilma::expect {[loop::agree_sndr $sb $st 1.0]} "SNDR $sb vs $st dB"
}

# --- the model through benches of its own kind --------------------------------------------
# Both views read beh_params.csv, so the agreement gates above cannot see a parameter that
# the model does not honour: these benches measure the model itself. The OTA runs the
# transistor OTA's own benches (ota/ota_bench.tcl, view beh), each figure held against its
# parameter and its source record (loop::beh::ota_items); planted models run the same
# benches in a copy of the sources whose beh_params.csv has one value changed
# (ilma::plant::edited), and are held against the committed file and records, as a model
# that ignores its parameter would be.
source [ilma::root loop beh_params.tcl]
set resdir [ilma::root build ota res]

# Runs the behavioural OTA on one bench under a tag (bchar: this test's runs), in the
# repository or, for a planted model, in its copy of the sources (tree). Each run once.
# Returns the folder of its record.
proc beh_bench {bench tag {tree ""}} {
    global beh_bench_done
    set root [expr {$tree eq "" ? [ilma::root] : $tree}]
    if {![info exists beh_bench_done($bench,$tag)]} {
        exec env ILMA_TAG=$tag tclsh [file join $root ota ota_bench.tcl] $bench tt beh 2>@1
        set beh_bench_done($bench,$tag) 1
    }
    file join $root build ota res
}

# A planted model: a copy of the sources whose loop/beh_params.csv has row name's value
# through how (a lambda of the value). Returns the copy's root.
proc beh_params_copy {tag name how} {
    ilma::plant::edited test_beh_$tag "loop/beh_params.csv: $name through $how" [list apply {{name how root} {
        set f [file join $root loop beh_params.csv]
        set rows {}
        foreach r [ilma::csv_read $f] {
            if {[dict get $r name] eq $name} { dict set r value [apply [list v $how] [dict get $r value]] }
            lappend rows $r
        }
        ilma::csv_write $f {name value unit source why} $rows
    }} $name $how]
}

# A value just past (k 1.001) or just inside (0.999) a tolerance on side s (+1 or -1)
# of want, as ilma::agree judges it (rel: relative to the larger magnitude).
proc edge {want tol mode s k} {
    if {$mode eq "abs"} { return [expr {$want + $s * $k * $tol}] }
    if {$s > 0} { return [expr {$want / (1.0 - $k * $tol)}] }
    return [expr {$want * (1.0 - $k * $tol)}]
}

ilma::test "behavioural OTA on the OTA's benches: gain over the swing, output limit, UGF, slew rate at their parameters and records" {
    ilma::kit
    foreach b {swing ac slew} { beh_bench $b bchar }
    set items [loop::beh::ota_items $::resdir _bchar]
    foreach it $items {
        lassign $it k against v want tol mode
        puts [format "  %-8s %.6g against %s %.6g (%+.3g%s)" $k $v $against $want \
            [expr {$mode eq "rel" ? 100.0 * ($v / $want - 1) : $v - $want}] [expr {$mode eq "rel" ? " %" : ""}]]
    }
    set p [loop::beh::judge $items]
    ilma::expect {![llength $p]} [join $p "; "]
}

ilma::test "behavioural OTA gate: one item just past its tolerance fails, each side, every item; just inside passes" {
    ilma::kit
    foreach b {swing ac slew} { beh_bench $b bchar }
    set items [loop::beh::ota_items $::resdir _bchar]
    ilma::expect {[llength $items] == 8} "[llength $items] items"
    set i 0
    foreach it $items {
        lassign $it k against v want tol mode
        foreach s {1 -1} {
            set past [lreplace $items $i $i [lreplace $it 2 2 [edge $want $tol $mode $s 1.001]]]
            set p [loop::beh::judge $past]
            ilma::expect {[llength $p] == 1 && [string match "$k: *$against*" [lindex $p 0]]} "$k against $against, side $s just past: $p"
            set in [lreplace $items $i $i [lreplace $it 2 2 [edge $want $tol $mode $s 0.999]]]
            ilma::expect {![llength [loop::beh::judge $in]]} "$k against $against, side $s just inside: [loop::beh::judge $in]"
        }
        set p [loop::beh::judge [lreplace $items $i $i [lreplace $it 2 2 NaN]]]
        ilma::expect {[llength $p] == 1 && [string match "$k: *NaN*" [lindex $p 0]]} "$k against $against, NaN: $p"
        incr i
    }
}

# The reviewer's planted models: the output limit halved, the slew 1.5 times and 1/1.5
# times its value. Each must fail both of its items (against the committed parameter
# and against its record) and leave the other benches' items passing (the limit halved
# also cuts into the swing the gain is held over, so the swing bench's gain fails with
# it); against the planted file itself its parameter items pass (the model does what its
# file says, in the right sense).
ilma::test "behavioural OTA: planted output limit halved and slew rate 1.5 x and 1/1.5 x are caught" {
    ilma::kit
    foreach b {swing ac slew} { beh_bench $b bchar }
    foreach {tag name how bench k} {
        bchar_swing_half ota_swing {expr {$v / 2.0}} swing vod_lim
        bchar_sr_up ota_sr {expr {$v * 1.5}} slew sr
        bchar_sr_down ota_sr {expr {$v / 1.5}} slew sr
    } {
        set tree [beh_params_copy $tag $name $how]
        set f [file join $tree loop beh_params.csv]
        set rd [beh_bench $bench $tag $tree]
        set tags [dict create swing _bchar ac _bchar slew _bchar $bench [list $rd _$tag]]
        set items [loop::beh::ota_items $::resdir $tags]
        set p [loop::beh::judge $items]
        puts "  $tag: [join $p {; }]"
        ilma::expect {[llength [lsearch -all -glob $p "$k: *"]] == 2} "$tag: [join $p {; }]"
        set others [lsearch -all -inline -index 0 -not -regexp $items [expr {$bench eq "swing" ? {^(a_min_db|vod_lim)$} : "^$k\$"}]]
        set q [loop::beh::judge $others]
        ilma::expect {![llength $q]} "$tag: the other benches fail too: [join $q {; }]"
        # its item against the parameter (not the record: no "@" in what it names)
        set own [lsearch -all -inline -index 0 -exact [loop::beh::ota_items $::resdir $tags $f] $k]
        set own [loop::beh::judge [lsearch -all -inline -index 1 -not -glob $own "*@*"]]
        ilma::expect {![llength $own]} "$tag against its own file: [join $own {; }]"
    }
}

ilma::test "behavioural OTA bench: a bench or corner it does not take is one line, exit code 1" {
    ilma::kit
    foreach {ev args what} [list {} {noise tt beh} "view beh runs the benches swing, ac, slew only" \
                                  {} {swing ss_hot beh} "corner tt only"] {
        set rc [catch {exec env {*}$ev tclsh [ilma::root ota ota_bench.tcl] {*}$args} out opts]
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        ilma::expect {$code == 1 && [llength [split [string trim $out] \n]] == 1 && [string match "ota_bench.tcl: *$what*" $out]} "$args: exit $code: $out"
    }
}

# The comparator by its static decision bench (loop::beh_cmp_trip, the loop's card): the
# input at which it turns +1 is -cmp_vos. Planted: cmp_vos 1 mV up and down in a copy of
# beh_params.csv; each fails against the committed file and passes against its own (the
# offset's sense: the reference loop decides sign(x2 + vos)).
ilma::test "behavioural comparator: the static decision bench reads cmp_vos within 0.1 mV; 1 mV up or down is caught" {
    ilma::kit
    set r [loop::beh_cmp_trip bchar_cmp]
    set want [dict get [loop::beh_params] cmp_vos]
    puts [format "  comparator: trip point %.4g mV (+-%.2g uV, %d static decisions), cmp_vos %.4g mV" \
        [expr {1e3 * [dict get $r trip]}] [expr {1e6 * [dict get $r res]}] [dict get $r cycles] [expr {1e3 * $want}]]
    set p [loop::beh::judge [loop::beh::cmp_items [dict get $r vos]]]
    ilma::expect {![llength $p]} [join $p "; "]
    foreach {tag d} {up 1e-3 down -1e-3} {
        set f [file join [beh_params_copy cmp_$tag cmp_vos "expr {\$v + $d}"] loop beh_params.csv]
        set q [loop::beh_cmp_trip bchar_cmp_$tag $f]
        set p [loop::beh::judge [loop::beh::cmp_items [dict get $q vos]]]
        ilma::expect {[llength $p] == 1} "cmp_vos $d V off passed: vos [dict get $q vos]"
        set p [loop::beh::judge [loop::beh::cmp_items [dict get $q vos] $f]]
        ilma::expect {![llength $p]} "against its own file: [join $p {; }]"
    }
}

ilma::test "behavioural comparator bench: an offset beyond its +-0.5 V search is one line naming the side" {
    ilma::kit
    foreach {tag v what} {far_up 0.6 "above 0.5 V" far_down -0.6 "below -0.5 V"} {
        set f [file join [beh_params_copy cmp_$tag cmp_vos "expr {$v}"] loop beh_params.csv]
        set rc [catch {loop::beh_cmp_trip bchar_cmp_$tag $f} msg]
        ilma::expect {$rc && [llength [split $msg \n]] == 1 && [string match "*offset (cmp_vos) is $what" $msg]} "cmp_vos $v: $msg"
    }
}

ilma::test "behavioural comparator gate: just past 0.1 mV fails on each side, just inside passes" {
    set want [dict get [loop::beh_params] cmp_vos]
    foreach s {1 -1} {
        set p [loop::beh::judge [loop::beh::cmp_items [edge $want $loop::beh::cmp_tol abs $s 1.001]]]
        ilma::expect {[llength $p] == 1} "side $s just past: $p"
        set p [loop::beh::judge [loop::beh::cmp_items [edge $want $loop::beh::cmp_tol abs $s 0.999]]]
        ilma::expect {![llength $p]} "side $s just inside: $p"
    }
}

# The phase margin is not a parameter: the model has one pole (90 degrees; the transistor
# 74 to 75 at tt). What a second pole would change in the loop is the settling residual
# left at the end of phi2, and in both views that residual is far below anything the loop
# sees: at most 1e-5 of the step (5 uV on the largest, 0.5 V, against the state gate's
# 1 mV and the finite gain's 1/ota_a0, 3.4e-4 of each state). The transistor's residual
# is the slew bench's err_tsettle (at t_settle, the integrator's own step); the model's
# is exp(-t / tau) of both integrators (loop::beh_settling).
proc settling_negligible {items} {
    set bad {}
    foreach {what v} $items { if {!($v <= 1e-5)} { lappend bad "$what: settling residual $v of the step" } }
    return $bad
}
ilma::test "phase margin not held: the settling residual at the end of phi2 is under 1e-5 of the step in both views" {
    ilma::kit
    beh_bench ac bchar
    set pm_beh [dict get [ilma::results [file join $::resdir ota_ac_tt_beh_bchar.txt]] pm]
    set tr [ilma::results [file join $::resdir ota_slew_tt_sch.txt]]
    set p [loop::beh_tcl_params [loop::sizes] [loop::beh_params]]
    set items [list "transistor (ota_slew@tt/sch err_tsettle)" [dict get $tr err_tsettle] \
        "model, first integrator (eps1)" [dict get $p eps1] "model, second integrator (eps2)" [dict get $p eps2]]
    puts [format "  phase margin: model %.1f deg, transistor %.1f deg; residuals: %s" $pm_beh \
        [dict get [ilma::results [file join $::resdir ota_ac_tt_sch.txt]] pm] [join [lmap {a b} $items {format "%s %.3g" $a $b}] ", "]]
    ilma::expect {abs($pm_beh - 90.0) < 1.0} "the model's phase margin $pm_beh deg: not one pole"
    set bad [settling_negligible $items]
    ilma::expect {![llength $bad]} [join $bad "; "]
    # the gate's edges: one residual just past, each of the three; just inside passes
    for {set i 1} {$i < [llength $items]} {incr i 2} {
        ilma::expect {[llength [settling_negligible [lreplace $items $i $i 1.001e-5]]] == 1} "item [expr {$i / 2}] just past"
        ilma::expect {![llength [settling_negligible [lreplace $items $i $i 0.999e-5]]]} "item [expr {$i / 2}] just inside"
    }
}
