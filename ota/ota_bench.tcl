#!/usr/bin/env tclsh
# Runs one OTA-core bench at one corner on one view and records its figures.
#   tclsh ota/ota_bench.tcl BENCH CORNER VIEW ?RUNS?
#   BENCH: ac (open-loop gain, UGF, phase margin, current), dc (gain by finite
#          difference), loop (Middlebrook loop gain in unity feedback), tran (supply
#          current averaged over a driven transient), mc (Monte Carlo on mismatch)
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
    set benches {ac dc loop tran mc}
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
    set dir [ilma::rundir $name]

    # --- the netlist: xschem, with the cell's sizes from the sizes file in force --------
    set sch [dict get {ac ota_tb_ac dc ota_tb_dc loop ota_tb_loop tran ota_tb_loop mc ota_tb_ac} $bench]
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
    if {$view eq "pex"} {
        # extracted device names differ; the margins come from the schematic view
        set opsave [join [lsearch -all -inline -not -regexp [split $opsave \n] {vsat_|gm_|ids_|vdss_}] \n]
    }

    switch $bench {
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
            # setseed fixes the sequence so every machine sees the same 30 (or 300) samples
            set ctl "setseed 11
let run = 0
repeat $runs
  reset
  op
  let vos = v(inp)-v(inn)
  let ivdd = -vdd#branch
  ac lin 1 1 1
  let a = (v(outp)-v(outn))/(v(inp)-v(inn))
  let adb = db(a)
  let a0 = adb
  echo \"$&run $&op1.vos $&a0 $&op1.ivdd\" >> mc.txt
  destroy all
  let run = run + 1
end
"
        }
    }

    set deck "* ILMA OTA core bench $bench, corner $corner, view $view\n$par$libs$temp$body\n.control\nset wr_singlescale\n$ctl\nquit\n.endc\n.end\n"
    ilma::write $dir/deck.cir $deck
    file delete $dir/res.txt $dir/mc.txt
    ilma::spice $dir deck.cir

    # --- results ------------------------------------------------------------------------
    set res [expr {[file exists $dir/res.txt] ? [ilma::results $dir/res.txt] : [dict create]}]
    if {$bench eq "mc"} {
        set vs {}; set gs {}; set is {}
        foreach line [split [string trim [ilma::slurp $dir/mc.txt]] \n] {
            lassign $line k v g i
            lappend vs $v; lappend gs $g; lappend is $i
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
    }
    set out [ilma::root build ota res $name.txt]
    set t ""
    dict for {k v} $res { append t "$k $v\n" }
    ilma::write $out $t

    # figures held against the specification (faulted and tagged runs record nothing)
    if {$tag eq ""} {
        switch $bench {
            ac { ilma::spec::record ota_gain $corner $view [dict get $res a0_db] "ota_tb_ac $corner"
                 ilma::spec::record ota_pm $corner $view [dict get $res pm] "ota_tb_ac $corner" }
            mc { ilma::spec::record ota_gain $corner mc [dict get $res a0_min] "ota_tb_ac mismatch, worst of [dict get $res mc_runs]" }
        }
    }
    puts "$name: $t"
}
