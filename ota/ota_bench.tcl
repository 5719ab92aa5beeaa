#!/usr/bin/env tclsh
# Runs one OTA-core bench at one corner on one view and records its figures.
#   tclsh ota/ota_bench.tcl BENCH CORNER VIEW ?RUNS?
#   BENCH: ac (open-loop gain, UGF, phase margin, current), dc (gain by finite
#          difference), loop (Middlebrook loop gain in unity feedback), tran (supply
#          current averaged over a driven transient), mc (Monte Carlo on mismatch,
#          each sample's gain over the output swing), swing (incremental gain held by a
#          DC servo over the loop's output swing: the figure of spec row ota_gain), slew
#          (the first integrator's largest step: slew rate, settling, residual error)
#   VIEW:  sch (xschem netlist) or pex (Magic RC extraction, build/ota/ota_pex.spice)
# Environment: ILMA_SIZES overrides ota/ota_sizes.csv (planted faults use it),
# ILMA_TAG names the run folder and result file apart from the clean runs.
# The bench schematic is netlisted by xschem into the run folder; this script only adds
# the model sections, parameters and the ngspice control script around it.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [info script]] ota_files.tcl]

ilma::main ota_bench.tcl {
    set usage "usage: tclsh ota/ota_bench.tcl BENCH CORNER VIEW ?RUNS?"
    set benches {ac dc loop tran mc swing slew}
    # the spec table knows more views (beh, mc) than a transistor bench can run
    set benchviews {sch pex}
    set given $argv
    if {![llength $argv] || [llength $argv] > 4} { error "$usage (got: $given)" }
    # also accepted as one word, BENCH_CORNER_VIEW, as make's pattern rules give it
    if {[llength $argv] == 1 || [llength $argv] == 2 && [string is integer [lindex $argv 1]]} {
        set w [split [lindex $argv 0] _]
        set argv [list [lindex $w 0] [join [lrange $w 1 end-1] _] [lindex $w end] [lindex $argv 1]]
    }
    lassign $argv bench corner view runs
    if {$corner eq "" || $view eq ""} { error "$usage (got: $given)" }
    if {$bench ni $benches} { error "unknown bench \"$bench\"; the benches are [join $benches {, }]" }
    ilma::spec::load
    set cd [ilma::spec::corner $corner]
    if {$view ni $benchviews} {
        set known [ilma::spec::views]
        if {$view in $known} { error "view \"$view\" is not a transistor bench's; this bench runs [join $benchviews { and }] only" }
        error "unknown view \"$view\"; this bench runs [join $benchviews { and }] (the spec's views are [join $known {, }])"
    }
    if {$runs eq ""} { set runs 30 }
    if {![string is integer -strict $runs] || $runs < 2} { error "RUNS \"$runs\" is not a Monte Carlo run count of 2 or more" }
    set tag [expr {[info exists ::env(ILMA_TAG)] ? "_$::env(ILMA_TAG)" : ""}]
    set name ota_${bench}_${corner}_${view}$tag

    # the sizes in force and the design's own (see below), read before anything runs so
    # that a damaged row stops the bench at once, naming the file, the line and the column
    set sizesfile [ilma::root ota ota_sizes.csv]
    if {[info exists ::env(ILMA_SIZES)] && $::env(ILMA_SIZES) ne ""} { set sizesfile [file normalize $::env(ILMA_SIZES)] }
    set sizes [ota::sizes $sizesfile]
    set design [ota::sizes]
    set params [ota::params]
    # the loop's figures that the swing, slew and Monte Carlo benches take
    if {$bench in {swing slew mc}} {
        source [ilma::root loop loop_files.tcl]
        set lsz [loop::sizes]
        set lwant [dict get {swing {gain_swing} mc {gain_swing} slew {cs1 ci1 cs2 step1_max t_settle}} $bench]
        foreach k $lwant { set L($k) [loop::get $lsz $k [ilma::root loop loop_sizes.csv]] }
    }
    set dir [ilma::rundir $name]

    # --- the netlist: xschem, with the cell's sizes from the sizes file in force --------
    set sch [dict get {ac ota_tb_ac dc ota_tb_dc loop ota_tb_loop tran ota_tb_loop mc ota_tb_swing
                       swing ota_tb_swing slew ota_tb_slew} $bench]
    if {$sizesfile ne [ilma::root ota ota_sizes.csv]} {
        # a variant cell: regenerate the schematic from the other sizes inside the run folder
        file mkdir $dir/sch
        foreach f [glob [ilma::root ota *.sym]] { file copy -force $f $dir/sch }
        file copy -force [ilma::root ota $sch.sch] $dir/sch
        exec tclsh [ilma::root ota ota_sch.tcl] $dir/sch/ota.sch $sizesfile
        set net [ilma::xschem $dir/sch/$sch.sch $dir bench]
    } else {
        set net [ilma::xschem [ilma::root ota $sch.sch] $dir bench]
    }
    set body [ilma::slurp $net]
    regsub -all {\n\.end\s*$} $body "\n" body
    if {$view eq "pex"} {
        set pex [ilma::root build ota ota_pex.spice]
        if {![file exists $pex]} { error "no extracted netlist $pex: run make ota-pex" }
        # drop xschem's schematic subcircuit; the extracted one takes its place
        regsub {\n\.subckt ota .*?\n\.ends[^\n]*\n} $body "\n.include [file normalize $pex]\n" body
    }

    # --- parameters: sizes of the replicas, the design's bench values, the corner -------
    # The bench's bias replicas keep the design's sizes even when a variant cell is under
    # test: a fault planted in the cell must not move its bias network with it.
    set par ".param vdd=[dict get $cd vdd]\n"
    foreach r $design {
        set d [string tolower [dict get $r dev]]
        append par ".param w_$d=[dict get $r w]u l_$d=[dict get $r l]u nf_$d=[dict get $r nf]\n"
    }
    foreach r $params {
        append par ".param [dict get $r name]=[dict get $r value]\n"
    }
    if {$bench eq "slew"} {
        foreach k {cs1 ci1 cs2 step1_max} { append par ".param $k=$L($k)\n" }
    }
    set mism [expr {$bench eq "mc"}]
    set libs [ilma::lib_lines $cd $mism]
    set temp ".temp [dict get $cd temp]\n.option gmin=1e-15 reltol=1e-5 abstol=1e-14 vntol=1e-7\n"

    # --- control scripts ----------------------------------------------------------------
    # op-point quantities every bench records: supply current, output common mode, the
    # input offset the DC loop settles to, and each device's saturation margin vds-vdsat
    set opsave {
op
let ivdd = -vdd#branch
let vocm_meas = (v(outp)+v(outn))/2
let vos = v(inp)-v(inn)
echo "ivdd $&ivdd" >> res.txt
echo "vocm_meas $&vocm_meas" >> res.txt
echo "vos $&vos" >> res.txt
}
    foreach r $sizes {
        set d [string tolower [dict get $r dev]]
        set m [expr {[dict get $r model] eq "sg13_hv_nmos" ? "nsg13_hv_nmos" : "nsg13_hv_pmos"}]
        # vds - vdsat, gm, the current and vdsat: what the sizing report estimated from
        # the tables at the corners
        foreach q {vsat gm ids vdss} {
            append opsave "let ${q}_$d = @n.xxota.x$d.$m\[$q\]\necho \"${q}_$d \$&${q}_$d\" >> res.txt\n"
        }
    }
    if {$bench eq "slew"} {
        # the capacitances at the outputs and the summing nodes, for the check of the slew
        # rate against the tail current over the load
        foreach r $sizes {
            set d [string tolower [dict get $r dev]]
            set m [expr {[dict get $r model] eq "sg13_hv_nmos" ? "nsg13_hv_nmos" : "nsg13_hv_pmos"}]
            foreach q {cjd cgdol cgg cgsol lp_cgbov} {
                append opsave "let ${q}_$d = @n.xxota.x$d.$m\[$q\]\necho \"${q}_$d \$&${q}_$d\" >> res.txt\n"
            }
        }
    }
    if {$view eq "pex"} {
        # extracted device names differ; the margins come from the schematic view
        set opsave [join [lsearch -all -inline -not -regexp [split $opsave \n] {vsat_|gm_|ids_|vdss_|cjd_|cgdol_|cgg_|cgsol_|lp_cgbov_}] \n]
    }

    # The servo's target runs over the loop's swing in nsw equal steps, ends included;
    # deriv's quadratic fit through neighbouring points gives d vod / d vid (100 steps
    # put the minimum within 0.01 dB of a sweep ten times finer). The midpoint is vod = 0.
    set nsw 100
    # the wide sweep: +-2.6 V differential leaves each output 0.35 V from a rail
    set wide 2.6
    set nwide 260
    if {$bench in {swing mc}} {
        set swing $L(gain_swing)
        if {!($swing > 0)} { error "gain_swing $swing in loop/loop_sizes.csv is not a positive swing" }
        set sweep [format "dc Vtgt %.12g %.12g %.12g" [expr {-$swing}] $swing [expr {2.0*$swing/$nsw}]]
        set gainvecs "let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let adb = db(deriv(vod)/deriv(vid))"
    }

    switch $bench {
        swing {
            # then a wide sweep, to the rails' neighbourhood, for the output's limit: where
            # the incremental gain has fallen 20 dB below its centre (the behavioural
            # view clips there)
            set ctl "$opsave
$sweep
$gainvecs
wrdata curve.txt vod vid adb
[format "dc Vtgt %.12g %.12g %.12g" [expr {-$wide}] $wide [expr {2.0*$wide/$nwide}]]
$gainvecs
wrdata wide.txt vod vid adb
"
        }
        slew {
            # three times the loop's settling time: the value at the end is the final one
            set ctl "$opsave
tran 0.1n [format %.6g [expr {3*$L(t_settle)}]] 0 0.1n
let vod = v(outp)-v(outn)
wrdata wave.txt vod
meas tran vod_ts find vod at=[format %.6g $L(t_settle)]
let dv_tsettle = vod_ts - vod\[length(vod)-1\]
echo \"dv_tsettle \$&dv_tsettle\" >> res.txt
"
        }
        ac {
            set ctl "$opsave
ac dec 40 1 10G
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=1
meas ac ugf when adb=0
meas ac ph_u find aph when adb=0
let pm = 180+ph_u
echo \"a0_db \$&a0_db\" >> res.txt
echo \"ugf \$&ugf\" >> res.txt
echo \"pm \$&pm\" >> res.txt
wrdata bode.txt adb aph
"
        }
        dc {
            # central difference over +-10 uV: the output moves tens of mV, far inside the
            # linear range, and far above the solver's tolerance
            set ctl "$opsave
dc Vid -10u 10u 10u
let vod = v(outp)-v(outn)
let a_fd = (vod\[2\]-vod\[0\])/20u
let a0_fd_db = db(a_fd)
echo \"a0_fd_db \$&a0_fd_db\" >> res.txt
"
        }
        loop {
            # x side = the OTA inputs (xp = inn, xn = inp), y side = the outputs
            set ctl "$opsave
[ilma::loopgain_ctl {Vpp Vpn} {Ipp Ipn} {inn inp} {outp outn} {dec 40 1 10G}]
meas ac t0_db find tdb at=1
meas ac ugf_lg when tdb=0
meas ac ph_lg find tph when tdb=0
let pm_lg = 180+ph_lg
echo \"t0_db \$&t0_db\" >> res.txt
echo \"ugf_lg \$&ugf_lg\" >> res.txt
echo \"pm_lg \$&pm_lg\" >> res.txt
"
        }
        tran {
            # the average of the supply current over whole periods of a driven output
            set ctl "$opsave
tran 10n 60u 0 10n
meas tran iavg avg vdd#branch from=20u to=60u
let itran = -iavg
meas tran vod_pp pp v(outp) from=20u to=60u
echo \"itran \$&itran\" >> res.txt
echo \"vod_pp \$&vod_pp\" >> res.txt
"
        }
        mc {
            # each sample is drawn when the netlist is parsed: reset before every run;
            # setseed fixes the sequence so every machine sees the same 30 (or 300) samples.
            # One servo sweep per sample: at its midpoint (vod = 0) vid is the offset and
            # the supply current the operating point's.
            set mid [expr {$nsw / 2}]
            set ctl "setseed 11
let run = 0
repeat $runs
  reset
  $sweep
  $gainvecs
  let amin = vecmin(adb)
  let a0 = adb\[$mid\]
  let vos = vid\[$mid\]
  let ivdd = -vdd#branch\[$mid\]
  let np = length(vod)
  echo \"$&run $&vos $&a0 $&ivdd $&amin $&np\" >> mc.txt
  destroy all
  let run = run + 1
end
"
        }
    }

    set deck "* ILMA OTA core bench $bench, corner $corner, view $view\n$par$libs$temp$body\n.control\nset wr_singlescale\n$ctl\nquit\n.endc\n.end\n"
    ilma::write $dir/deck.cir $deck
    file delete $dir/res.txt $dir/mc.txt $dir/curve.txt $dir/wave.txt
    ilma::spice $dir deck.cir

    # --- results ------------------------------------------------------------------------
    set res [expr {[file exists $dir/res.txt] ? [ilma::results $dir/res.txt] : [dict create]}]
    # rows of a wrdata file under wr_singlescale: the scale, then one column per vector
    proc columns {file} {
        set rows {}
        foreach line [split [ilma::slurp $file] \n] {
            if {[string trim $line] ne ""} { lappend rows [regexp -all -inline {\S+} $line] }
        }
        return $rows
    }
    if {$bench eq "mc"} {
        set vs {}; set gs {}; set is {}; set ms {}
        foreach line [split [string trim [ilma::slurp $dir/mc.txt]] \n] {
            lassign $line k v g i m np
            # a sweep that dropped a point would shift the midpoint off vod = 0
            if {round($np) != $nsw + 1} { error "$dir/mc.txt: sample $k swept [expr {round($np)}] points, not [expr {$nsw + 1}]" }
            lappend vs $v; lappend gs $g; lappend is $i; lappend ms $m
        }
        proc stats {l} {
            set n [llength $l]; set s 0.0
            foreach x $l { set s [expr {$s + $x}] }
            set mu [expr {$s / $n}]; set q 0.0
            foreach x $l { set q [expr {$q + ($x-$mu)**2}] }
            return [list $mu [expr {sqrt($q / ($n - 1))}] [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
        }
        lassign [stats $vs] m s lo hi
        dict set res mc_runs [llength $vs]
        dict set res vos_mean $m; dict set res vos_sigma $s
        dict set res vos_absmax [expr {max(abs($lo), abs($hi))}]
        lassign [stats $gs] m s lo hi
        dict set res a0_mean $m; dict set res a0_sigma $s; dict set res a0_min $lo; dict set res a0_max $hi
        lassign [stats $is] m s lo hi
        dict set res ivdd_mean $m; dict set res ivdd_sigma $s
        lassign [stats $ms] m s lo hi
        dict set res gain_swing $swing
        dict set res amin_mean $m; dict set res amin_sigma $s; dict set res amin_min $lo; dict set res amin_max $hi
    }
    if {$bench eq "swing"} {
        set rows [columns $dir/curve.txt]
        if {[llength $rows] != $nsw + 1} { error "$dir/curve.txt: [llength $rows] points where the sweep has [expr {$nsw + 1}]" }
        set imin 0
        set csv {}
        foreach r $rows {
            lassign $r tg vod vid adb
            if {$adb < [lindex $rows $imin 3]} { set imin [llength $csv] }
            lappend csv [dict create vod_target $tg vod $vod vid $vid gain_db $adb]
        }
        dict set res gain_swing $swing
        dict set res a_min_db [lindex $rows $imin 3]
        dict set res vod_at_min [lindex $rows $imin 1]
        dict set res vid_at_min [lindex $rows $imin 2]
        foreach {k i} [list neg 0 0 [expr {$nsw / 2}] pos $nsw] {
            lassign [lindex $rows $i] tg vod vid adb
            dict set res a_${k}_db $adb; dict set res vod_$k $vod; dict set res vid_$k $vid
        }
        ilma::csv_write [ilma::root build ota res $name.csv] {vod_target vod vid gain_db} $csv
        # the output's limit on each side: the first point out from the centre whose gain
        # is 20 dB below the centre's; the sweep's end if none is
        set wrows [columns $dir/wide.txt]
        set a0 [lindex $rows [expr {$nsw / 2}] 3]
        set mid [expr {[llength $wrows] / 2}]
        foreach {k dir_} {lim_pos 1 lim_neg -1} {
            set lim [expr {abs([lindex $wrows [expr {$dir_ > 0 ? "end" : 0}] 1])}]
            for {set i $mid} {$i >= 0 && $i < [llength $wrows]} {incr i $dir_} {
                if {[lindex $wrows $i 3] < $a0 - 20.0} { set lim [expr {abs([lindex $wrows $i 1])}]; break }
            }
            dict set res vod_$k $lim
        }
        dict set res vod_lim [expr {min([dict get $res vod_lim_pos], [dict get $res vod_lim_neg])}]
    }
    if {$bench eq "slew"} {
        set w [columns $dir/wave.txt]
        set n [llength $w]
        lassign [lindex $w 0] - v0
        lassign [lindex $w end] tend vfin
        set step [expr {$vfin - $v0}]
        if {$step == 0} { error "$dir/wave.txt: the output did not move" }
        # a railed operating point moves the output by nothing like the charge it was given
        if {abs($step / $L(step1_max) - 1.0) > 0.01} {
            error "$dir/wave.txt: the output stepped by [format %.4g $step] V where the charge asks for $L(step1_max) V (it starts at [format %.4g $v0] V): the operating point is not the integrator's"
        }
        set sg [expr {$step > 0 ? 1 : -1}]
        # The charge reaches the output through ci1 at once, before the OTA answers: the
        # output first kicks against the step. The OTA slews from that extreme, so the
        # slew rate is read on the way from the kick to the final value.
        set k 0
        for {set i 1} {$i < $n} {incr i} {
            if {$sg * [lindex $w $i 1] < $sg * [lindex $w $k 1]} { set k $i }
        }
        set vk [lindex $w $k 1]
        # time of the first crossing of level after sample k, interpolated
        proc cross {w k level sg} {
            for {set i [expr {$k + 1}]} {$i < [llength $w]} {incr i} {
                lassign [lindex $w $i] t v
                if {$sg * ($v - $level) >= 0} {
                    lassign [lindex $w [expr {$i - 1}]] tp vp
                    return [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
                }
            }
            error "the output never reaches $level V"
        }
        set sr [expr {0.6 * abs($vfin - $vk) / ([cross $w $k [expr {$vk + 0.8*($vfin-$vk)}] $sg] - [cross $w $k [expr {$vk + 0.2*($vfin-$vk)}] $sg])}]
        set srs [expr {0.6 * abs($step) / ([cross $w $k [expr {$v0 + 0.8*$step}] $sg] - [cross $w $k [expr {$v0 + 0.2*$step}] $sg])}]
        # settling: the last time the output is 0.1 % of the step away from its final value
        set tol [expr {1e-3 * abs($step)}]
        set ts 0.0
        for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
            lassign [lindex $w $i] t v
            if {abs($v - $vfin) > $tol} {
                lassign [lindex $w [expr {$i + 1}]] t2 v2
                set e1 [expr {abs($v - $vfin)}]; set e2 [expr {abs($v2 - $vfin)}]
                set ts [expr {$t + ($t2 - $t) * ($e1 - $tol) / ($e1 - $e2)}]
                break
            }
        }
        # the residual at t_settle comes from ngspice in double precision: the printed
        # waveform's nine digits would round it to zero
        set tset $L(t_settle)
        foreach {key v} [list step1_max $L(step1_max) t_settle $tset cs1 $L(cs1) ci1 $L(ci1) cs2 $L(cs2) \
                t_end $tend vod_final $vfin step $step step_rel [expr {$step / $L(step1_max)}] \
                vod_kick [expr {$vk - $v0}] sr $sr sr_step $srs t_settle_01 $ts \
                err_tsettle [expr {abs([dict get $res dv_tsettle]) / abs($step)}]] {
            dict set res $key $v
        }
    }
    if {$bench eq "ac"} {
        # the load the unity-gain frequency was measured into, for whoever takes it as a
        # parameter (the behavioural view)
        foreach r $params { if {[dict get $r name] eq "cl"} { dict set res cl [dict get $r value] } }
    }
    set out [ilma::root build ota res $name.txt]
    set t ""
    dict for {k v} $res { append t "$k $v\n" }
    ilma::write $out $t

    # figures held against the specification (faulted and tagged runs record nothing)
    if {$tag eq ""} {
        switch $bench {
            ac { ilma::spec::record ota_pm $corner $view [dict get $res pm] "ota_tb_ac $corner" }
            swing { ilma::spec::record ota_gain $corner $view [dict get $res a_min_db] \
                        "ota_tb_swing $corner: min over vod +-[dict get $res gain_swing] V" }
            mc { ilma::spec::record ota_gain $corner mc [dict get $res amin_min] \
                     "ota_tb_swing mismatch: min over vod +-[dict get $res gain_swing] V, worst of [dict get $res mc_runs]" }
        }
    }
    puts "$name: $t"
}
