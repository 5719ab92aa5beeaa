# The modulator at transistor level (dsm/): the drawing against the sizes it must hold,
# the switches' sizing against simulation, the records of the flow (make dsm-records,
# dsm-agree, dsm-fault) and their figures against independent measurements, the
# agreement gates and the planted fault, their edges, the runner's one-line errors.
set here [file dirname [file normalize [info script]]]
source [file join $here .. dsm dsm_sch.tcl]
source [file join $here .. dsm dsm_ron.tcl]
source [file join $here .. dsm dsm_agree.tcl]
ilma::spec::load

set work [ilma::root build test dsm]
file delete -force $work
file mkdir $work
set runner [ilma::root loop beh_run.tcl]
set dsmdir [ilma::root build dsm]
# the flow's corners (make test: the short form)
set corners [ilma::spec::corners short]

# xschem's netlist of the records' bench, once
proc bench_netlist {} {
    global work
    if {![file exists $work/net/dsm_tb_tran.spice]} { ilma::xschem [ilma::root dsm dsm_tb_tran.sch] $work/net bench }
    ilma::slurp $work/net/dsm_tb_tran.spice
}
# the lines of one .subckt of a netlist
proc subckt {net name} {
    set out {}; set in 0
    foreach l [split $net \n] {
        if {[regexp "^\\.subckt $name\\s" $l]} { set in 1; continue }
        if {$in && [string match .ends* $l]} break
        if {$in && ![string match {\**} $l] && [string trim $l] ne ""} { lappend out $l }
    }
    if {!$in} { error "the netlist has no .subckt $name" }
    return $out
}
proc inst {lines name} {
    foreach l $lines { if {[lindex $l 0] eq $name} { return $l } }
    error "no instance $name (it has [join [lmap l $lines {lindex $l 0}] { }])"
}

# --- the drawing ------------------------------------------------------------------------

ilma::test "dsm sch: the committed drawings are the script's, from the committed sizes" {
    set out $work/fresh
    file delete -force $out
    exec tclsh [ilma::root dsm dsm_sch.tcl] -out $out -nosvg 2>@1
    set n 0
    foreach f [glob -directory $out -tails *.sch *.sym] {
        ilma::expect {[ilma::slurp $out/$f] eq [ilma::slurp [ilma::root dsm $f]]} "dsm/$f differs from a fresh run (make regen rewrites it)"
        incr n
    }
    ilma::expect {$n >= 10} "only $n views written"
}

ilma::test "dsm sch: pins are the behavioural view's and vicm, in its order" {
    set beh [dict keys [ilma::sch::pins loop/dsm_beh.sym]]
    set sch [dict keys [ilma::sch::pins dsm/dsm.sym]]
    ilma::expect {$beh eq $sch} "dsm.sym $sch against dsm_beh.sym $beh"
    ilma::expect {"vicm" in $sch} "no vicm pin"
    set hdr [lindex [regexp -inline -line {^\.subckt dsm .*$} [bench_netlist]] 0]
    ilma::expect {[lrange $hdr 2 end] eq $sch} "the netlist's subckt $hdr"
}

ilma::test "dsm sch: the netlist holds two OTA cores, their CMFBs and one shared bias" {
    set d [subckt [bench_netlist] dsm]
    foreach {cell n} {ota_core 2 ota_cmfb 2 ota_bias 1} {
        set k [llength [lsearch -all -exact [lmap l $d {lindex $l end}] $cell]]
        ilma::expect {$k == $n} "$k instances of $cell, $n wanted"
    }
    # the cores' inputs through their noise sources from the summing nodes, the CMFBs on
    # the cores' outputs and cmfb nodes, one bias line set for all
    ilma::expect {[lrange [inst $d Xxc1] 1 end-1] eq {vdd vss g1n_o g1p_o o1p o1n vbp vcp vcn cmfb1}} [inst $d Xxc1]
    ilma::expect {[lrange [inst $d Xxc2] 1 end-1] eq {vdd vss g2n_o g2p_o o2p o2n vbp vcp vcn cmfb2}} [inst $d Xxc2]
    ilma::expect {[lrange [inst $d Xxf1] 1 5] eq {vdd vss o1p o1n cmfb1}} [inst $d Xxf1]
    ilma::expect {[lrange [inst $d Xxf2] 1 5] eq {vdd vss o2p o2n cmfb2}} [inst $d Xxf2]
    ilma::expect {[lrange [inst $d Xxbias] 1 end-1] eq {vdd vss iref vbp vcp vcn vbn}} [inst $d Xxbias]
}

ilma::test "dsm sch: every capacitor is its count of the loop's unit squares, top plate on the summing side" {
    set d [subckt [bench_netlist] dsm]
    set S [loop::sizes]
    set cu [dict get $S cu_side]e-6
    foreach side {p n} {
        foreach {c k top bot} [list Cs1 cs1 t1$side b1$side Ci1 ci1 g1$side o1$side Cs2 cs2 t2$side s2$side Cd2 cd2 t2$side d2$side \
                                    Ci2 ci2 g2$side o2$side Ca ca m$side a[expr {$side eq "p" ? "p" : "n"}] Cc cc m$side vcm Cb cb t1$side m$side] {
            set l [inst $d X$c$side]
            ilma::expect {[lrange $l 1 3] eq [list $top $bot cap_cmim]} "$l: top plate (c0) on $top"
            ilma::expect {[string match "*w=$cu l=$cu m=[dict get $S n_$k]" $l]} "$l: [dict get $S n_$k] units of $cu"
        }
    }
    set l [inst $d XCdec]
    ilma::expect {[lrange $l 1 2] eq {vrefp vrefn} && [string match "*m=[dsmx::Sizes n_cu_dec]" $l]} $l
}

ilma::test "dsm sch: each switch is its role's cell, sized as dsm_switches.csv, on its nets and phases" {
    set net [bench_netlist]
    set d [subckt $net dsm]
    set sw [dsmx::switches]
    # role -> {node far phase} on the p half; the n half mirrors p and n
    set want {in {inp_s b1p phi1} t1 {t1p vicm phi1e} dh {b1p vrefp phi2d_b} dl {b1p vrefn phi2db} u1 {t1p g1p phi2e}
              ta {o2n ap phi1} va {ap vcm phi2} tm {mp vcm phi1e} s2 {o1p s2p phi1} v2 {s2p vcm phi2}
              t2 {t2p vicm phi1e} u2 {t2p g2p phi2e} d2v {d2p vcm phi1} d2h {d2p vrefp phi2d_b} d2l {d2p vrefn phi2db}}
    set names {in Sin t1 St1 dh Sdh dl Sdl u1 Su1 ta Sta va Sva tm Stm s2 Ss2 v2 Sv2 t2 St2 u2 Su2 d2v Sd2v d2h Sd2h d2l Sd2l}
    ilma::expect {[lsort [dict keys $want]] eq [lsort [dict keys $sw]]} "roles [dict keys $sw]"
    foreach side {p n} {
        dict for {role w} $want {
            set r [dict get $sw $role]
            set l [inst $d X[dict get $names $role]$side]
            lassign $w a b ph
            if {$side eq "n"} {
                set a [string map {inp_s inn_s b1p b1n t1p t1n g1p g1n o2n o2p ap an mp mn o1p o1n s2p s2n t2p t2n g2p g2n d2p d2n} $a]
                set b [string map {b1p b1n t1p t1n g1p g1n ap an s2p s2n g2p g2n} $b]
                # the n half's DAC closes on the other bit
                set ph [string map {phi2d_b phi2db_b phi2db phi2d} $ph]
            }
            set cell [dsmx::cellname $r]
            ilma::expect {[lindex $l end] eq $cell} "$l: cell $cell"
            ilma::expect {[lrange $l 1 3] eq [list $a $b $ph]} "$l: $a $b $ph"
            # the cell's devices as the table sizes them
            set c [subckt $net $cell]
            foreach {k dev} {n MN p MP} {
                if {[dict get $r w$k] > 0} {
                    set m [inst $c X$dev]
                    ilma::expect {[string match "*w=[dict get $r w$k]u l=[dict get $r l$k]u *" $m]} "$cell: $m, not W [dict get $r w$k] L [dict get $r l$k]"
                } else {
                    ilma::expect {[catch {inst $c X$dev}]} "$cell has an $dev its kind has not"
                }
            }
        }
    }
}

ilma::test "dsm sch: the only ideal elements are the named stand-ins and the noise sources" {
    set d [subckt [bench_netlist] dsm]
    set bad {}
    foreach l $d {
        set n [lindex $l 0]
        if {$n in {.model .param}} continue
        switch -glob -- $n {
            X* { if {[lindex $l end] eq "clk_ideal" && $n ne "XXCLK"} { lappend bad $l } }
            A* { if {![string match "*nz_*" $l]} { lappend bad $l } }
            NCMP {}
            default { lappend bad $l }
        }
    }
    ilma::expect {![llength $bad]} "ideal elements outside the stand-ins: [join $bad {; }]"
    # and the brief's checklist lists both stand-ins
    set st [ilma::brief::standins]
    ilma::expect {[string match *clk_ideal.sym* $st] && [string match *dsm_cmp.sym* $st]} "stand-ins listed: $st"
}

ilma::test "dsm sch: the planted fault's patch draws Ci1 at half its units and nothing else" {
    set tree [ilma::plant::patched cint_sch test_dsm_cint]
    set a [split [ilma::slurp $tree/dsm/dsm.sch] \n]; set b [split [ilma::slurp [ilma::root dsm dsm.sch]] \n]
    # the lines only the fault's drawing has: Ci1's two counts and the note that says so
    set m [lmap x $a {expr {$x in $b ? [continue] : $x}}]
    set gone [lmap x $b {expr {$x in $a ? [continue] : $x}}]
    set half [expr {[dict get [loop::sizes] n_ci1] / 2}]
    set full [dict get [loop::sizes] n_ci1]
    ilma::expect {$gone eq [list m=$full m=$full] && [llength [lsearch -all $m "m=$half"]] == 2 && [llength $m] == 3 && [string match "*PLANTED FAULT*" [lsearch -inline -not $m "m=*"]]} "the fault's changes: only in the fault's [list $m], only in the committed [list $gone]"
    # the product draws the design only: no option of its draws a fault
    set rc [catch {exec tclsh [ilma::root dsm dsm_sch.tcl] -fault cint 2>@1} msg]
    regsub {\nchild process exited abnormally$} $msg "" msg
    ilma::expect {$rc && [llength [split $msg \n]] == 1 && [string match "*unknown option \"-fault\"*" $msg]} $msg
}

# --- the switches -----------------------------------------------------------------------

ilma::test "dsm switches: the committed sizes and note are the sizing script's" {
    set out $work/size
    file delete -force $out
    exec tclsh [ilma::root dsm dsm_size.tcl] -out $out 2>@1
    foreach f {dsm_switches.csv dsm_sizes.csv dsm_sizing.md} {
        ilma::expect {[ilma::slurp $out/$f] eq [ilma::slurp [ilma::root dsm $f]]} "dsm/$f differs from a fresh run"
    }
}

# the simulated on-resistance at the flow's corners, once
proc ron_rows {} {
    global work corners ron_cache
    if {![info exists ron_cache]} { set ron_cache [dsmron::run $work/ron.csv $corners test_dsm_ron] }
    return $ron_cache
}

ilma::test "dsm switches: every switch settles its capacitor at every corner, simulated" {
    set bad {}
    foreach r [ron_rows] {
        if {[dict get $r verdict] ne "pass" || !([dict get $r r_sim] <= [dict get $r r_limit])} { lappend bad "[dict get $r role]@[dict get $r corner] [dict get $r r_sim] Ohm > [dict get $r r_limit]" }
    }
    ilma::expect {![llength $bad]} [join $bad {; }]
    ilma::expect {[llength [ron_rows]] == 15 * [llength $::corners]} "[llength [ron_rows]] rows"
}

ilma::test "dsm switches: the tables' estimate is conservative against the simulation, within 5 x" {
    foreach r [ron_rows] {
        set q [dict get $r ratio]
        ilma::expect {$q >= 1.0 && $q <= 5.0} "[dict get $r role]@[dict get $r corner]: table [dict get $r r_table] Ohm, simulated [dict get $r r_sim] Ohm"
    }
}

# The simulated resistance against an independent measurement: the .ac admittance of the
# same cell at one bias (the sweep's is a DC difference quotient).
ilma::test "dsm switches: the input switch's resistance by .ac within 2 % of the .dc sweep at tt" {
    set c [ilma::spec::corner tt]
    set dir [ilma::rundir test_dsm_ron_ac]
    ilma::spiceinit $dir
    set net [ilma::xschem [ilma::root dsm dsm_tb_ron.sch] $dir bench]
    set body [ilma::slurp $net]
    regsub -all {\n\.end\s*$} $body "\n" body
    set cell [dsmx::cellname [dict get [dsmx::switches] in]]
    set v 1.65
    regsub -line "^(Vd_$cell \\S+ \\S+) dc \\{vdelta\\}" $body "\\1 dc 0 ac 1" body
    regsub -line {^(Vx vx 0) dc 0} $body "\\1 dc $v" body
    ilma::write $dir/ac.cir "* on-resistance by .ac\n[ilma::lib_lines $c].temp [dict get $c temp]\n.param vdd=[dict get $c vdd] vdelta=0\n$body\n.ac lin 1 1k 1k\n.control\nrun\nlet r = 1/mag(i(vd_$cell))\necho \"r \$&r\" > res.txt\n.endc\n.end\n"
    ilma::spice $dir ac.cir
    set rac [dict get [ilma::results $dir/res.txt] r]
    set rdc [dsmron::worst [dict get [dsmron::sweep tt test_dsm_ron] $cell] $v $v]
    ilma::near $rac $rdc 0.02 "input switch at $v V"
}

ilma::test "dsm switches: one role just past its limit at one corner fails alone, just inside passes" {
    set rows [ron_rows]
    ilma::expect {[dsmron::verdict $rows] eq {pass {}}} "the run itself: [dsmron::verdict $rows]"
    foreach i [list 0 7 [expr {[llength $rows] - 1}]] {
        set r [lindex $rows $i]
        foreach f {1.001 0.999} want {fail pass} {
            set planted [lreplace $rows $i $i [dict replace $r r_sim [expr {[dict get $r r_limit] * $f}]]]
            lassign [dsmron::verdict $planted] v bad
            set who [expr {$want eq "fail" ? [list [dict get $r role]@[dict get $r corner]] : {}}]
            ilma::expect {$v eq $want && $bad eq $who} "[dict get $r role]@[dict get $r corner] at $f of its limit, the rest as simulated: $v $bad"
        }
    }
}

# --- the records ------------------------------------------------------------------------

proc rec {corner} {
    global dsmdir
    set d $dsmdir/rec/$corner
    if {![file exists $d/figures.txt]} { error "no record at $corner ($d/figures.txt): make FORM=short dsm-records" }
    return $d
}

# Each check over the corners is one verdict (dsm/dsm_agree.tcl) over a row a corner,
# taken from the records; its cases plant one corner just past the limit, on each side,
# while the other corners keep their own rows, and the same corner just inside.
proc planted {verdict rows i key value} {
    set r [lindex $rows $i]
    dsmagree::$verdict [lreplace $rows $i $i [dict replace $r $key $value]]
}
proc expect_alone {verdict rows i key value want} {
    lassign [planted $verdict $rows $i $key $value] v bad
    set c [dict get [lindex $rows $i] corner]
    set who [expr {$want eq "fail" ? [list $c] : {}}]
    ilma::expect {$v eq $want && $bad eq $who} "$verdict: $c with $key $value, the rest as recorded: $v $bad (want $want)"
}

# the records' lengths, each read from the record itself
proc record_rows {} {
    set rows {}
    foreach c $::corners {
        set d [rec $c]
        set r [ilma::results $d/run.txt]
        ilma::expect {[dict get $r view] eq "sch" && [dict get $r corner] eq $c} "$d: [dict get $r view] [dict get $r corner]"
        ilma::expect {[dict get $r amp_dbfs] == [dict get [loop::sizes] amp_peak]} "$d: the peak-SNDR amplitude"
        set bits [llength [split [string trim [ilma::slurp $d/bits.txt]] \n]]
        lappend rows [dict create corner $c n [dict get $r n] cycles [dict get $r cycles] bits $bits]
    }
    return $rows
}
ilma::test "dsm records: one 4096-point record a corner, run to its end on the transistor view" {
    set rows [record_rows]
    ilma::expect {[llength $rows] == [llength $::corners] && [dsmagree::records_verdict $rows] eq {pass {}}} "records: $rows"
}
ilma::test "dsm records: the length check, one corner alone just past fails (points, cycles, bits), just inside passes" {
    set rows [record_rows]
    set min $dsmagree::record_points
    foreach i [list 0 [expr {[llength $rows] - 1}]] {
        set r [lindex $rows $i]
        # just inside: exactly the brief's points, run for exactly as many cycles
        set at [lreplace $rows $i $i [dict replace $r n $min cycles $min bits $min]]
        lassign [dsmagree::records_verdict $at] v bad
        ilma::expect {$v eq "pass" && $bad eq {}} "[dict get $r corner] at $min points: $v $bad"
        expect_alone records_verdict $at $i n [expr {$min - 1}] fail
        expect_alone records_verdict $at $i cycles [expr {$min - 1}] fail
        expect_alone records_verdict $at $i bits [expr {$min - 1}] fail
        expect_alone records_verdict $at $i bits [expr {$min + 1}] fail
    }
}

# the spectrum's SNDR against a sine fitted to the same bits in the time domain
proc fit_rows {} {
    global fit_cache
    if {[info exists fit_cache]} { return $fit_cache }
    set rows {}
    foreach c $::corners {
        set d [rec $c]
        set r [ilma::results $d/run.txt]
        set s [loop::sndr $d/bits.txt [dict get $r n] [dict get $r bin] [expr {[dict get $r cycles] - [dict get $r n]}] 64 --time]
        set f [ilma::results $d/figures.txt]
        ilma::expect {abs([dict get $f sndr] - [dict get $s sndr]) < 1e-6} "$c: figures.txt SNDR [dict get $f sndr] is not the spectrum's [dict get $s sndr]"
        lappend rows [dict create corner $c sndr [dict get $f sndr] sndr_time [dict get $s sndr_time]]
    }
    set fit_cache $rows
}
ilma::test "dsm records: SNDR from the spectrum within 1.5 dB of a time-domain sine fit, every corner" {
    set rows [fit_rows]
    ilma::expect {$dsmagree::fit_db == 1.5} "the gate is $dsmagree::fit_db dB"
    ilma::expect {[dsmagree::fit_verdict $rows] eq {pass {}}} "spectrum against time fit: $rows"
}
ilma::test "dsm records: the SNDR fit check, one corner alone 1.51 dB above or below fails, 1.49 dB passes" {
    set rows [fit_rows]
    foreach i [list 0 [expr {[llength $rows] - 1}]] {
        set t [dict get [lindex $rows $i] sndr_time]
        foreach d {1.51 -1.51 1.49 -1.49} want {fail fail pass pass} {
            expect_alone fit_verdict $rows $i sndr [expr {$t + $d}] $want
        }
    }
}

# the analog current against an independent simulation: the bench's operating point
proc current_rows {} {
    global cur_cache
    if {[info exists cur_cache]} { return $cur_cache }
    set rows {}
    foreach c $::corners {
        set f [ilma::results [rec $c]/figures.txt]
        set r [ilma::results [rec $c]/run.txt]
        set dir [dict get $r rundir]
        set deck [ilma::slurp $dir/beh.cir]
        regsub -line {^\.tran .*$} $deck ".op" deck
        regsub -all -line {^\.save .*$} $deck "" deck
        set deck [string range $deck 0 [expr {[string first .control $deck] - 1}]]
        append deck ".control\nrun\nlet iop = vmdd#branch\necho \"iop \$&iop\" > op.txt\n.endc\n.end\n"
        ilma::write $dir/op.cir $deck
        ilma::spice $dir op.cir {singular matrix:\s+check nodes n\.xdut\.ncmp#[ms] and n\.xdut\.ncmp#[ms]}
        set iop [dict get [ilma::results $dir/op.txt] iop]
        ilma::expect {[dict get $f i_analog] >= [dict get $f i_vdd]} "$c: the analog current includes the supply's"
        lappend rows [dict create corner $c i_rec [dict get $f i_vdd] i_op $iop]
    }
    set cur_cache $rows
}
ilma::test "dsm records: the analog current within 3 % of the operating point's supply current, every corner" {
    set rows [current_rows]
    ilma::expect {$dsmagree::current_rel == 0.03} "the gate is $dsmagree::current_rel"
    ilma::expect {[dsmagree::current_verdict $rows] eq {pass {}}} "record against operating point: $rows"
}
ilma::test "dsm records: the current check, one corner alone 3.01 % above or below its operating point fails, 2.99 % passes" {
    set rows [current_rows]
    foreach i [list 0 [expr {[llength $rows] - 1}]] {
        set op [dict get [lindex $rows $i] i_op]
        foreach k {1.0301 0.9699 1.0299 0.9701} want {fail fail pass pass} {
            expect_alone current_verdict $rows $i i_rec [expr {$op * $k}] $want
        }
    }
}

ilma::test "dsm records: the spec rows sndr_peak and i_analog recorded on the transistor view at every corner" {
    set recs [ilma::spec::evaluate]
    foreach c $::corners {
        foreach id {sndr_peak i_analog} {
            set hit 0
            foreach e $recs { if {[dict get $e row] eq $id && [dict get $e corner] eq $c && [dict get $e view] eq "sch"} { set hit 1 } }
            ilma::expect {$hit} "no $id record at $c/sch"
        }
    }
}

# --- the agreement ----------------------------------------------------------------------

ilma::test "dsm agreement: the gates' figures are the brief's" {
    set b [ilma::slurp [ilma::brief_file]]
    ilma::expect {[regexp {CI transistor records are (\d+) cycles} $b -> pts] && $pts == $dsmagree::record_points} "the records' length gate $dsmagree::record_points against the brief's"
    ilma::expect {[regexp {agree within (\d+) dB in SNDR and within (\d+) mV in integrator output over the first (\d+) cycles} $b -> db mv cyc]} "the brief's acceptance line"
    ilma::expect {$db == $dsmagree::agree_sndr_db && $mv * 1e-3 == $dsmagree::agree_states_v && $cyc == $dsmagree::agree_cycles} \
        "gates $dsmagree::agree_sndr_db dB, $dsmagree::agree_states_v V, $dsmagree::agree_cycles cycles against the brief's $db dB, $mv mV, $cyc cycles"
}

ilma::test "dsm agreement: SNDR gate just inside 2 dB passes, just past fails, both sides" {
    foreach {b want} {72.0 pass 71.99 pass 68.01 pass 72.01 fail 67.99 fail NaN fail} {
        ilma::expect {[dsmagree::sndr_verdict 70.0 $b] eq $want} "70 against $b: [dsmagree::sndr_verdict 70.0 $b]"
    }
}

ilma::test "dsm agreement: one state off at one cycle alone, just past 5 mV, fails; just inside passes" {
    set S [loop::sizes]; set B [loop::beh_params]
    set a [loop::run [loop::beh_tcl_params $S $B] 64 [loop::beh_stimulus $S -5 13 4096]]
    ilma::expect {[dsmagree::states_verdict $a $a] eq "pass"} "a run against itself"
    foreach k {x1 x2} {
        foreach d {4.999e-3 -4.999e-3 5.001e-3 -5.001e-3} want {pass pass fail fail} {
            set b $a; dict set b $k [lreplace [dict get $a $k] 41 41 [expr {[lindex [dict get $a $k] 41] + $d}]]
            ilma::expect {[dsmagree::states_verdict $a $b] eq $want} "$k off by $d V at cycle 41"
        }
    }
    set b $a; dict set b v [lreplace [dict get $a v] 50 50 [expr {-[lindex [dict get $a v] 50]}]]
    ilma::expect {[dsmagree::states_verdict $a $b] eq "fail"} "one bit flipped"
}

ilma::test "dsm agreement: at tt the transistor view agrees with the behavioural view, SNDR and states" {
    foreach k {sndr states} {
        set f $dsmdir/agree/${k}_tt.txt
        ilma::expect {[file exists $f]} "no $f: make FORM=short dsm-agree"
        ilma::expect {[dict get [ilma::results $f] verdict] eq "pass"} "$k: [string trim [ilma::slurp $f]]"
    }
    # the figure is held against the records themselves, not the file alone
    set a [dict get [dsmagree::spectrum $dsmdir/agree/sch] sndr]
    set b [dict get [dsmagree::spectrum $dsmdir/agree/beh] sndr]
    # the agreement's records: one stimulus, the noise scaled, the transistor view at tt
    set r [ilma::results $dsmdir/agree/sch/run.txt]
    ilma::expect {[dict get $r view] eq "sch" && [dict get $r corner] eq "tt" && [dict get $r noisescale] == 30 && [dict get $r n] >= 2048} "agree/sch: [dict get $r view] [dict get $r corner] noisescale [dict get $r noisescale] n [dict get $r n]"
    # the spec's tt figure is the true-noise record's, not the agreement's
    set f [ilma::results [rec tt]/figures.txt]
    foreach x [ilma::spec::evaluate] {
        if {[dict get $x row] eq "sndr_peak" && [dict get $x corner] eq "tt" && [dict get $x view] eq "sch"} {
            ilma::expect {abs([dict get $x value] - [dict get $f sndr]) < 0.01} "sndr_peak tt/sch [dict get $x value] is not the true-noise record's [dict get $f sndr]"
        }
    }
    ilma::expect {[dict get [ilma::results $dsmdir/agree/sndr_tt.txt] sndr_sch] == $a && [dict get [ilma::results $dsmdir/agree/sndr_tt.txt] sndr_beh] == $b} "sndr_tt.txt is not the records'"
}

ilma::test "dsm agreement: records of different stimuli are refused" {
    set rc [catch {dsmagree::sndr [rec tt] $dsmdir/head/sch $work/x.txt} msg]
    ilma::expect {$rc && [string match "*different stimuli*" $msg] || [string match "*fewer than the FFT*" $msg]} $msg
}

# --- the planted fault ------------------------------------------------------------------

ilma::test "dsm fault: integrating capacitor halved fails the SNDR row on the transistor view" {
    set f [ilma::root build faults cint_sch.txt]
    ilma::expect {[file exists $f]} "no $f: make FORM=short dsm-fault"
    set r [ilma::results $f]
    ilma::expect {[dict get $r caught] eq "yes" && [dict get $r fault] eq "cint"} [string trim [ilma::slurp $f]]
    # planted by its patch on a copy of the sources, whose own runner made the record
    set rec [dict get $r record]
    ilma::expect {[string match "*/build/plant/cint_sch/build/*" $rec] && [file exists [dict get $r tree]/PLANTED.txt]} "not a planted copy's record: $rec"
    # the record itself: its netlist holds Ci1 at half, its SNDR fails the row
    set run [ilma::results $rec/run.txt]
    set net [ilma::slurp [dict get $run rundir]/dsm_tb_tran.spice]
    set half [expr {[dict get [loop::sizes] n_ci1] / 2}]
    ilma::expect {[regexp -line "^XCi1p g1p o1p cap_cmim .* m=$half$" $net]} "the fault's netlist has no Ci1 of $half units"
    set s [dict get [dsmagree::spectrum $rec] sndr]
    ilma::expect {[ilma::spec::check sndr_peak $s] eq "fail"} "SNDR $s dB passes the row"
}

ilma::test "dsm fault: the fault gate's edges, SNDR just under the row caught, just at it not" {
    set lim [dict get [ilma::spec::row sndr_peak] limit]
    ilma::expect {[ilma::spec::check sndr_peak [expr {$lim - 0.01}]] eq "fail"} "just under"
    ilma::expect {[ilma::spec::check sndr_peak $lim] eq "pass"} "at the limit"
}

# --- the runner's mistakes ---------------------------------------------------------------

ilma::test "dsm runner: a wrong view, fault or corner is one line naming the valid ones" {
    foreach {args want} {
        {-view bogus} "*the views are beh, sch*"
        {-view sch -fault cint} "*unknown option \"-fault\"*"
        {-view sch -corner bogus} "*corners are*"
        {-view sch -settings bogus} "*the settings are records, states*"
        {-corner ss_hot} "*belongs to -view sch*"
    } {
        set rc [catch {exec tclsh $runner -cycles 4 -amp -5 -bin 13 -n 4096 -noiseless -out $work/bad {*}$args 2>@1} msg]
        regsub {\nchild process exited abnormally$} $msg "" msg
        ilma::expect {$rc && [llength [split [string trim $msg] \n]] == 1 && [string match $want $msg]} "$args: $msg"
    }
}

# --- the datasheet ----------------------------------------------------------------------

# The committed sheet against this run's records: every corner of the flow's form in its
# table, each one's analog current within 2 % (the bias sets it, cycle by cycle), its
# SNDR within 3 dB (a record's realization: the states diverge between machines and
# versions long before 4096 cycles); a sheet left behind by a design change misses both.
ilma::test "dsm datasheet: its records table is this run's, every corner of the form" {
    set t [ilma::slurp [ilma::root dsm dsm_datasheet.md]]
    foreach c $::corners {
        ilma::expect {[regexp -line "^\\| $c \\| (\\S+) \\| \[^\\n\]*" $t row sndr]} "no row of $c in dsm/dsm_datasheet.md"
        set cols [lmap x [split [string trim $row |] |] {string trim $x}]
        set f [ilma::results [rec $c]/figures.txt]
        ilma::expect {abs([lindex $cols 1] - [dict get $f sndr]) <= 3.0} "$c: SNDR [lindex $cols 1] dB in the sheet, [dict get $f sndr] dB in this run"
        ilma::near [lindex $cols 7] [expr {1e6 * [dict get $f i_analog]}] 0.02 "$c: analog current (uA), sheet against this run"
    }
    ilma::expect {[string match "*svg/dsm.svg*" $t] && [file exists [ilma::root dsm svg dsm.svg]]} "the schematic's picture"
}

# The sheet says which run its figures come from: the records make runs for it (the full
# form, dsm/dsm.mk), each with the fingerprint of what it simulated. CI runs the short
# form; here every fingerprint is rebuilt from the committed sources without simulating
# (loop/beh_run.tcl -deck: about 8 s of one core for the twelve), and the sheet's table
# must be what make would run now, fingerprint for fingerprint (the gate's own edges:
# tests/test_loop.tcl beh_datasheet_records_gate_edges).
source [file join $here .. dsm dsm_datasheet.tcl]
ilma::test "dsm datasheet: its records are what make would run now, each fingerprint rebuilt from the committed sources" {
    set want [lmap r [ilma::records::make_runs $dsmds::targets loop/beh_run.tcl] {
        lassign $r name args
        list $name $args [behrun::deck_print [concat $args [list -out $name]]]
    }]
    ilma::expect {[llength $want] >= [llength [ilma::spec::corners full]] + 6} "make lists [llength $want] records"
    set p [ilma::records::check [ilma::slurp [ilma::root dsm dsm_datasheet.md]] $want]
    ilma::expect {![llength $p]} "dsm/dsm_datasheet.md is stale (make, then make dsm-datasheet): [join $p {; }]"
}
# The switches' table is what dsm/dsm_ron.tcl gives at every corner of the full form now
# (about 3 s of one core): one row's simulated resistance one digit off fails.
proc switch_table {t} {
    set out {}; set in 0
    foreach l [split $t \n] {
        if {[string match "| switch | kind |*" $l]} { set in 1; continue }
        if {$in && [string match "|---*" $l]} continue
        if {$in && [string match "|*" $l]} { lappend out $l; continue }
        if {$in} break
    }
    return $out
}
ilma::test "dsm datasheet: the switches' table is dsm_ron.tcl's at every corner of the full form" {
    set rows [dsmron::run [file join $::work ron_full.csv] [ilma::spec::corners full] dsm_ron_fulltest]
    set want [split [string trimright [dsmds::switch_rows $rows] \n] \n]
    set have [switch_table [ilma::slurp [ilma::root dsm dsm_datasheet.md]]]
    ilma::expect {$have eq $want} "dsm/dsm_datasheet.md's switches' table is not dsm_ron.tcl's now (make dsm-ron dsm-datasheet): [lindex $have 0] against [lindex $want 0]"
    # the tables' estimate against the simulation, as the page states it: these rows' span
    set est [dsmds::estimate_text $rows]
    ilma::expect {[string first $est [ilma::slurp [ilma::root dsm dsm_datasheet.md]]] >= 0} "the page does not say: $est"
    # planted: the first row's simulated resistance one unit of its last digit up
    set r0 [lindex $want 0]
    regexp {\| ([0-9.]+) \(} $r0 -> v
    set bad [lreplace $want 0 0 [string map [list "| $v (" "| [format %.1f [expr {$v + 0.1}]] ("] $r0]]
    ilma::expect {$bad ne $want && [switch_table "| switch | kind |\n|---|\n[join $bad \n]\n"] ne $want} "the planted row passed"
}
