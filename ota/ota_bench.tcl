#!/usr/bin/env tclsh
# Runs one OTA-core bench at one corner on one view and records its figures.
#   tclsh ota/ota_bench.tcl BENCH CORNER VIEW ?RUNS?
#   BENCH: ac (open-loop gain, UGF, phase margin, current), dc (gain by finite
#          difference), loop (Middlebrook loop gain in unity feedback), tran (supply
#          current averaged over a driven transient), mc (Monte Carlo on mismatch,
#          each sample's gain over the output swing), swing (incremental gain held by a
#          DC servo over the loop's output swing: the figure of spec row ota_gain), slew
#          (the first integrator's largest step: slew rate, settling, residual error),
#          noise (input-referred spectrum, 1/f corner, 20 Hz..10 kHz total), psrr
#          (supply to output at 1 kHz in unity feedback, worst of RUNS mismatch samples),
#          cmfb (the clocked CMFB: output common mode over cycles from a kicked start),
#          cmloop (the CMFB loop's gain and phase margin by a probe; schematic only)
#   VIEW:  sch (xschem netlist) or pex (Magic RC extraction, build/ota/ota_pex.spice),
#          or beh: the loop's behavioural OTA (loop/va/dsm_ota.va with its card and
#          beh_params.csv, loop::beh_ota_netlist) in the cell's place, on the benches its
#          parameters come from (swing, ac, slew) at tt, measured by the same code
# Environment: ILMA_TAG names the run folder and result file apart from the flow's (a
# test's repeat of a bench); the circuit is always the committed one (a planted fault is
# a copy of the sources, tcl/ilma/plant.tcl, whose own bench writes into the copy).
# The bench schematic is netlisted by xschem into the run folder; this script only adds
# the model sections, parameters, the CMFB's DC path and the ngspice control script.
#
# The CMFB is switched-capacitor: in a DC or small-signal analysis its node (cmfb, the
# sinks' gate) holds charge only, and has no DC value. Every bench but cmloop (whose
# drawing holds its own) gets, inside the OTA, a current source that pulls cmfb with
# 0.1 uS to the voltage the clocked CMFB settles to, v(vbn) + (v(outp) + v(outn))/2 -
# v(vocm) (Castello's steady state: no charge moves when the switched caps' voltage
# equals the hold caps'): in the operating point, .dc, and .ac and .noise linearized
# around it, where it acts on the common mode only, below about 20 kHz. In the cmfb
# bench it lets go after time 0 and the clocks act alone; that bench checks the steady
# state assumed here against the clocked circuit. 0.1 uS: the off switches and the
# sinks' gates leak picoamperes, which a teraohm did not outpull; 1 uS failed one .dc
# sweep in 300 Monte Carlo samples.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma
source [file join [file dirname [info script]] ota_files.tcl]

ilma::main ota_bench.tcl {
    set usage "usage: tclsh ota/ota_bench.tcl BENCH CORNER VIEW ?RUNS?"
    set benches [ota::benches]
    # the spec table knows more views (mc) than a bench can run
    set benchviews {sch pex}
    # the behavioural OTA is the typical loop's: the benches and corner of its parameters
    set behbenches {swing ac slew}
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
    if {$view eq "beh"} {
        if {$bench ni $behbenches} { error "view beh runs the benches [join $behbenches {, }] only (those its parameters come from)" }
        if {$corner ne "tt"} { error "view beh is the typical loop's model: corner tt only" }
    } elseif {$view ni $benchviews} {
        set known [ilma::spec::views]
        set runs_on [expr {$bench in $behbenches ? "sch, pex and beh" : [join $benchviews { and }]}]
        if {$view in $known} { error "view \"$view\" is not a transistor bench's; this bench runs $runs_on only" }
        error "unknown view \"$view\"; this bench runs $runs_on (the spec's views are [join $known {, }])"
    }
    if {$bench eq "cmloop" && $view ne "sch"} { error "bench cmloop breaks the CMFB net between the cells: schematic view only" }
    if {$runs eq ""} { set runs 30 }
    if {![string is integer -strict $runs] || $runs < 2} { error "RUNS \"$runs\" is not a Monte Carlo run count of 2 or more" }
    set tag [expr {[info exists ::env(ILMA_TAG)] ? "_$::env(ILMA_TAG)" : ""}]
    if {$view eq "beh"} { source [ilma::root loop beh_model.tcl] }
    set name ota_${bench}_${corner}_${view}$tag

    # the sizes, read before anything runs so that a damaged row stops the bench at once,
    # naming the file, the line and the column
    set sizes [ota::sizes]
    set params [ota::params]
    set pv [dict create]
    foreach r $params { dict set pv [dict get $r name] [dict get $r value] }
    # the loop's figures that the swing, slew, Monte Carlo and clocked benches take
    source [ilma::root loop loop_files.tcl]
    set lsz [loop::sizes]
    foreach k [ota::bench_loop $bench] { set L($k) [loop::get $lsz $k [ilma::root loop loop_sizes.csv]] }
    set tbdir [ilma::root ota]
    # ILMA_DECK_ONLY=1: write the deck in a folder of its own (deck_<name>), print the
    # fingerprint of what it would simulate (ilma::deck_print) and stop: the committed
    # datasheet's records table is held against it without simulating (ilma::records)
    set deckonly [expr {[info exists ::env(ILMA_DECK_ONLY)] && $::env(ILMA_DECK_ONLY) eq "1"}]
    set dir [ilma::rundir [expr {$deckonly ? "deck_" : ""}]$name]

    # --- the netlist: xschem, of the committed drawings --------------------------------
    set sch [ota::bench_sch $bench]
    set net [ilma::xschem [file join $tbdir $sch.sch] $dir bench]
    set body [ilma::slurp $net]
    regsub -all {\n\.end\s*$} $body "\n" body
    # where the OTA's own nets are: inside xota, or inside the extraction's core when a
    # wrapper puts its pins in the schematic's order
    set inner xxota
    if {$view eq "pex"} {
        set pex [ilma::root build ota ota_pex.spice]
        if {![file exists $pex]} { error "no extracted netlist $pex: run make ota-pex" }
        # drop xschem's schematic subcircuits; the extracted one takes their place
        foreach c {ota ota_core ota_bias ota_cmfb} {
            regsub "\n\\.subckt $c .*?\n\\.ends\[^\n\]*\n" $body "\n" body
        }
        set praw [ilma::slurp $pex]
        # only an extraction of the layout drawn in build/ota is this design's pex view
        if {[dict get [ota::pex_made_from $praw] mag] ne [ota::drawn_mag]} {
            error "$pex was extracted from another layout than the one in build/ota: run make ota-pex"
        }
        if {[regexp -line {^\.subckt\s+ota_pexcore\s} $praw]} { set inner xxota.xcore }
        set ptxt $praw
        if {$bench ne "cmloop"} { set ptxt [ota::cmfb_hold $ptxt [expr {$bench eq "cmfb"}]] }
        append body "\n$ptxt\n"
    } elseif {$view eq "beh"} {
        set body [loop::beh_ota_netlist $body]
    } elseif {$bench ne "cmloop"} {
        set body [ota::cmfb_hold $body [expr {$bench eq "cmfb"}]]
    }
    # the CM probe's orientation as drawn: + at the sinks' side (x) or at the CMFB's (y)
    set probe_sign 1
    if {$bench eq "cmloop"} {
        if {![regexp -line -nocase {^Vcmp\s+(\S+)\s+(\S+)} $body -> np nm]} { error "$net: no probe source Vcmp" }
        set probe_sign [expr {[string tolower $np] eq "cmfbb" ? 1 : -1}]
    }

    # --- parameters: the design's bench values, the loop's figures, the corner ---------
    set par ".param vdd=[dict get $cd vdd]\n"
    foreach r $params {
        append par ".param [dict get $r name]=[dict get $r value]\n"
    }
    foreach k [array names L] { append par ".param $k=$L($k)\n" }
    # the CMFB bench starts its output common mode cm_kick above vocm; the others at rest
    append par ".param hold_kick=[expr {$bench eq "cmfb" ? "{cm_kick}" : 0}]\n"
    set mism [expr {$bench in {mc psrr}}]
    set libs [ilma::lib_lines $cd $mism]
    # the behavioural OTA has no kit device; its modules are loaded by the run's .spiceinit
    if {$view eq "beh"} { set libs ""; ilma::spiceinit $dir [loop::beh_osdi] }
    set temp ".temp [dict get $cd temp]\n.option gmin=1e-15 reltol=1e-5 abstol=1e-14 vntol=1e-7\n"
    # The CMFB bench reads millivolts of common mode over 40 cycles: reltol 1e-4 and a 5 ns
    # step give the same phase-end samples within 0.1 mV on the extraction, in half the
    # points of reltol 1e-5 and 2 ns
    if {$bench eq "cmfb"} { append temp ".option reltol=1e-4 abstol=1e-12\n" }

    # --- control scripts ----------------------------------------------------------------
    # a gain (dB) and phase (deg) vector pair: the gain at 1 Hz, the unity-gain frequency
    # and the phase margin there, into res.txt under the three names given
    proc ugf_pm_ctl {db ph k0 ku kpm} {
        return "meas ac $k0 find $db at=1
meas ac $ku when $db=0
meas ac ph_$ku find $ph when $db=0
let $kpm = 180+ph_$ku
echo \"$k0 \$&$k0\" >> res.txt
echo \"$ku \$&$ku\" >> res.txt
echo \"$kpm \$&$kpm\" >> res.txt"
    }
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
    # the devices' instance paths: the bench's xota, then the cell's instance
    set ipath [ota::bench_ipath $bench]
    foreach r $sizes {
        if {[dict get $r model] eq "cap_cmim"} continue
        set d [string tolower [dict get $r dev]]
        set m [expr {[dict get $r model] eq "sg13_hv_nmos" ? "nsg13_hv_nmos" : "nsg13_hv_pmos"}]
        set at "@n.[dict get $ipath [dict get $r cell]].x$d.$m"
        # vds - vdsat, gm, the current and vdsat: what the sizing report estimated from
        # the tables at the corners (the switches: their state only)
        if {[dict get $r cell] eq "ota_cmfb"} continue
        foreach q {vsat gm ids vdss} {
            append opsave "let ${q}_$d = $at\[$q\]\necho \"${q}_$d \$&${q}_$d\" >> res.txt\n"
        }
        if {$bench eq "slew" && [dict get $r cell] eq "ota_core"} {
            # the capacitances at the outputs and the summing nodes, for the check of the
            # slew rate against the tail current over the load
            foreach q {cjd cgdol cgg cgsol lp_cgbov} {
                append opsave "let ${q}_$d = $at\[$q\]\necho \"${q}_$d \$&${q}_$d\" >> res.txt\n"
            }
        }
    }
    if {$view in {pex beh}} {
        # extracted device names differ (and the behavioural OTA has none); the margins
        # come from the schematic view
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
        # the behavioural OTA's current limit (a tanh) reaches exactly its full value past
        # the output's limit, where vod then stands still: a gain of exactly zero, which
        # db() refuses; 1e-12 V/V reads -240 dB there and nothing anywhere else
        if {$view eq "beh"} { set gainvecs [string map {db(deriv(vod)/deriv(vid)) db(abs(deriv(vod)/deriv(vid))+1e-12)} $gainvecs] }
    }

    switch $bench {
        swing {
            # then a wide sweep, to the rails' neighbourhood, for the output's limit: where
            # the incremental gain has fallen 20 dB below its centre (the behavioural
            # view clips there). The operating point is taken 1 uV off the symmetric
            # point, where ngspice's homotopies failed to converge (the sweeps pass it).
            set ctl "alter Vtgt dc = 1e-6
$opsave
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
[ugf_pm_ctl adb aph a0_db ugf pm]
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
            # then the output noise in unity feedback over the band: in band the loop's
            # gain A/(1+A) is 1 within 1/A, so it is the input-referred noise of the
            # noise bench again, from another circuit and another .noise run (the check
            # of that bench's figure, ota_checks.tcl)
            set ctl "$opsave
[ilma::loopgain_ctl {Vpp Vpn} {Ipp Ipn} {inn inp} {outp outn} {dec 40 1 10G}]
[ugf_pm_ctl tdb tph t0_db ugf_lg pm_lg]
noise v(outp,outn) Vpp dec 40 20 10k 1
let vn_band_cl = onoise_total
echo \"vn_band_cl \$&vn_band_cl\" >> res.txt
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
        noise {
            # the input-referred spectrum over the whole range; then the band alone, with
            # each device's share (pts_per_summary), whose total is ngspice's own integral
            set ctl "$opsave
noise v(outp,outn) Vacp dec 20 1 1G
setplot noise1
wrdata spectrum.txt inoise_spectrum
noise v(outp,outn) Vacp dec 40 20 10k 1
setplot noise4
let vn_band = inoise_total
echo \"vn_band \$&vn_band\" >> res.txt
print all > contrib.txt
"
        }
        psrr {
            # the supply's ripple to the outputs in unity feedback: a perfectly symmetric
            # cell turns none of it differential, so the figure is the worst of the
            # mismatch samples (setseed fixes them). The common mode is left out: at 1 kHz
            # its path runs through the DC hold of the CMFB node, which stands for the
            # clocked CMFB at DC only.
            set ctl "setseed 13
let run = 0
repeat $runs
  reset
  ac lin 3 999 1001
  let vd = mag(v(outp)-v(outn))
  let dm = -db(vd\[1\])
  echo \"$&run $&dm\" >> mc.txt
  destroy all
  let run = run + 1
end
"
        }
        cmfb {
            # the clocked CMFB from an operating point whose common mode sits cm_kick above
            # vocm; samples of the output common mode at the end of every phase
            set tstop [expr {[dict get $pv cm_cycles] * [dict get $pv t_period]}]
            set ctl "$opsave
set nostepsizelimit
tran 1n [format %.6g $tstop] 0 5n
let vcm = (v(outp)+v(outn))/2
wrdata cm.txt vcm v($inner.cmfb) v($inner.vbn)
"
        }
        cmloop {
            # the CMFB loop broken between the CMFB's output (cmfba) and the sinks' gates
            # (cmfbb) by Vcmp and Icmp
            set ctl "$opsave
[ilma::loopgain_ctl1 Vcmp Icmp cmfbb cmfba {dec 40 1 10G} $probe_sign]
[ugf_pm_ctl tdb tph t0_cm_db ugf_cm pm_cm]
wrdata cmbode.txt tdb tph
"
        }
        mc {
            # each sample is drawn when the netlist is parsed: reset before every run;
            # setseed fixes the sequence so every machine sees the same 30 (or 300) samples.
            # One servo sweep per sample: at its midpoint (vod = 0) vid is the offset and
            # the supply current the operating point's. On the schematic, each sample's
            # drawn parameters of every device go to draws.txt, for the offset's check
            # against its prediction (ota_offset.tcl; the extraction's devices have other
            # names).
            source [ilma::root ota ota_offset.tcl]
            set mid [expr {$nsw / 2}]
            set offdevs [expr {$view eq "sch" ? [ota::offset::devices $sizes $ipath] : {}}]
            set ctl [ota::mc_ctl $runs $sweep $gainvecs $mid [ota::offset::draws_ctl $offdevs draws.txt]]
        }
    }

    set deck "* ILMA OTA bench $bench, corner $corner, view $view\n$par$libs$temp$body\n.control\nset wr_singlescale\n$ctl\nquit\n.endc\n.end\n"
    ilma::write $dir/deck.cir $deck
    # what the run simulates: the deck (with the netlist) and the .spiceinit (the kit's
    # models; the behavioural OTA's OSDI files, named by their sources' hash). On the
    # extraction, what it was made from in the extraction's place: Magic's RC extraction
    # names its subnodes and sums its capacitances in an order of its own (two
    # extractions of one layout differ in node suffixes and in a last printed digit), so
    # the fingerprint takes the extraction's subcircuit headers (pins, the CMFB hold), the
    # layout it read (the cells' .mag files less their timestamps) and ota/ota_pex.tcl.
    if {$view eq "pex"} {
        set print [ilma::deck_print $dir [ota::pex_print_files $dir $deck $praw [ota::hold_of $bench]]]
    } else {
        set print [ilma::deck_print $dir {deck.cir .spiceinit}]
    }
    if {$deckonly} { puts $print; exit 0 }
    file delete $dir/res.txt $dir/mc.txt $dir/curve.txt $dir/wave.txt $dir/spectrum.txt $dir/cm.txt $dir/draws.txt $dir/nodes.txt $dir/sens.txt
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
        # the offset's own check: the same bench on the nominal models, each device's
        # parameters moved by their sigma one at a time (started from the nominal solution
        # at vod = 0), and each sample's offset as those sensitivities predict it from the
        # sample's own draws
        set preds {}
        if {[llength $offdevs]} {
            set nomlibs [ilma::lib_lines $cd 0]
            ilma::write $dir/nom.cir "* nominal: $name\n$par$nomlibs$temp$body\n.control\n[ota::offset::nominal_ctl $sweep nodes.txt]quit\n.endc\n.end\n"
            ilma::spice $dir nom.cir
            ilma::write $dir/sens.cir "* sensitivities: $name\n$par$nomlibs$temp$body\n[ota::offset::nodeset $dir/nodes.txt $mid].control\n[ota::offset::sens_ctl $offdevs sens.txt]quit\n.endc\n.end\n"
            ilma::spice $dir sens.cir
            set sens [ota::offset::read_sens $dir/sens.txt]
            set bad [ota::offset::sens_problems $sens]
            if {[llength $bad]} { error "$dir/sens.txt: [join [lrange $bad 0 2] {; }]" }
            set preds [ota::offset::predict $sens [ota::offset::read_draws $dir/draws.txt $offdevs] $offdevs]
            if {[llength $preds] != [llength $vs]} { error "$dir/draws.txt: [llength $preds] samples' draws for [llength $vs] offsets" }
            lassign [ota::offset::linear_sigma $sens] slin shares
            dict set res vos_nom [dict get $sens nom]
            dict set res vos_lin_sigma $slin
            lassign [ota::stats $preds] m s
            dict set res vos_pred_sigma $s
            set q 0.0
            foreach a $vs b $preds { set q [expr {$q + ($a - $b)**2}] }
            dict set res vos_pred_rms [expr {sqrt($q / [llength $vs])}]
            # the linear sigma by drawn parameter and by device (each cell's bias and CMFB
            # devices summed: they move both sides alike)
            set part [dict create]
            set cellof [dict create]
            foreach x $offdevs { dict set cellof [dict get $x dev] [dict get $x cell] }
            dict for {k f} $shares {
                lassign [split $k .] d p
                set who [expr {[dict get $cellof $d] eq "ota_core" ? $d : [dict get $cellof $d]}]
                foreach key [list vos_lin_$p vos_lin_$who] {
                    dict set part $key [expr {([dict exists $part $key] ? [dict get $part $key] : 0) + $f}]
                }
            }
            foreach key [lsort [dict keys $part]] { dict set res $key [expr {$slin * sqrt([dict get $part $key])}] }
        }
        ilma::csv_write [ilma::root build ota res $name.csv] {run vos vos_pred a0_db ivdd amin_db} \
            [lmap line [split [string trim [ilma::slurp $dir/mc.txt]] \n] {
                lassign $line k v g i m
                set k [expr {int($k)}]
                dict create run $k vos $v vos_pred [expr {[llength $preds] ? [lindex $preds $k] : ""}] a0_db $g ivdd $i amin_db $m}]
        lassign [ota::stats $vs] m s lo hi
        dict set res mc_runs [llength $vs]
        dict set res vos_mean $m; dict set res vos_sigma $s
        dict set res vos_absmax [ota::absmax $vs]
        lassign [ota::stats $gs] m s lo hi
        dict set res a0_mean $m; dict set res a0_sigma $s; dict set res a0_min $lo; dict set res a0_max $hi
        lassign [ota::stats $is] m s lo hi
        dict set res ivdd_mean $m; dict set res ivdd_sigma $s
        lassign [ota::stats $ms] m s lo hi
        dict set res gain_swing $swing
        dict set res amin_mean $m; dict set res amin_sigma $s; dict set res amin_min $lo; dict set res amin_max $hi
    }
    if {$bench eq "swing"} {
        set rows [columns $dir/curve.txt]
        if {[llength $rows] != $nsw + 1} { error "$dir/curve.txt: [llength $rows] points where the sweep has [expr {$nsw + 1}]" }
        set csv {}
        foreach r $rows {
            lassign $r tg vod vid adb
            lappend csv [dict create vod_target $tg vod $vod vid $vid gain_db $adb]
        }
        ilma::csv_write [ilma::root build ota res $name.csv] {vod_target vod vid gain_db} $csv
        set res [dict merge $res [ota::swing_reading $rows [columns $dir/wide.txt] $nsw $swing]]
    }
    if {$bench eq "slew"} {
        set sl [ota::slew_reading [columns $dir/wave.txt] $L(step1_max) $dir/wave.txt]
        # the residual at t_settle comes from ngspice in double precision: the printed
        # waveform's nine digits would round it to zero
        set tset $L(t_settle)
        foreach {key v} [list step1_max $L(step1_max) t_settle $tset cs1 $L(cs1) ci1 $L(ci1) cs2 $L(cs2) cc [dict get $pv cc] \
                {*}$sl err_tsettle [expr {abs([dict get $res dv_tsettle]) / abs([dict get $sl step])}]] {
            dict set res $key $v
        }
    }
    if {$bench eq "noise"} {
        set sp [columns $dir/spectrum.txt]
        set res [dict merge $res [ota::noise_reading $sp]]
        # each device's share of the band (rms, input-referred): the core's, by name
        foreach line [split [ilma::slurp $dir/contrib.txt] \n] {
            if {[regexp {^inoise_total_n\.(\S+)\.x(m\w+)\.nsg13_hv_[np]mos\s*=\s*(\S+)} $line -> path d v]} {
                dict set res vn_dev_$d $v
            }
        }
        ilma::csv_write [ilma::root build ota res $name.csv] {f vn} [lmap r $sp {dict create f [lindex $r 0] vn [lindex $r 1]}]
    }
    if {$bench eq "psrr"} {
        set dms {}
        foreach line [split [string trim [ilma::slurp $dir/mc.txt]] \n] {
            lassign $line k dm
            lappend dms $dm
        }
        dict set res psrr_runs [llength $dms]
        lassign [ota::stats $dms] - - worst best
        dict set res psrr_dm_min $worst
        dict set res psrr_dm_max $best
    }
    if {$bench eq "cmloop"} {
        ilma::csv_write [ilma::root build ota res $name.csv] {f t_db t_deg} \
            [lmap r [columns $dir/cmbode.txt] {dict create f [lindex $r 0] t_db [lindex $r 1] t_deg [lindex $r 2]}]
    }
    if {$bench eq "cmfb"} {
        lassign [ota::cmfb_reading [columns $dir/cm.txt] [dict get $pv t_period] [dict get $pv vocm] $L(t_nov) \
            [expr {int([dict get $pv cm_cycles])}] [dict get $pv cm_err_max] [dict get $pv cm_settle_max]] fig csv
        ilma::csv_write [ilma::root build ota res $name.csv] {cycle t vcm_err cmfb vbn} $csv
        set res [dict merge $res $fig]
    }
    if {$bench eq "ac"} {
        # the Bode plot's data
        ilma::csv_write [ilma::root build ota res $name.csv] {f gain_db phase_deg} \
            [lmap r [columns $dir/bode.txt] {dict create f [lindex $r 0] gain_db [lindex $r 1] phase_deg [lindex $r 2]}]
        # the load the unity-gain frequency was measured into, for whoever takes it as a
        # parameter (the behavioural view)
        foreach r $params { if {[dict get $r name] in {cl cc}} { dict set res [dict get $r name] [dict get $r value] } }
    }
    dict set res deck $print
    set out [ilma::root build ota res $name.txt]
    set t ""
    dict for {k v} $res { append t "$k $v\n" }
    ilma::write $out $t

    # figures held against the specification (tagged runs record nothing, nor
    # does the behavioural OTA: its figures are held against its parameters, loop::beh)
    if {$tag eq "" && $view ne "beh"} {
        switch $bench {
            ac { ilma::spec::record ota_pm $corner $view [dict get $res pm] "ota_tb_ac $corner" }
            swing { ilma::spec::record ota_gain $corner $view [dict get $res a_min_db] \
                        "ota_tb_swing $corner: min over vod +-[dict get $res gain_swing] V" }
            mc { ilma::spec::record ota_gain $corner mc [dict get $res amin_min] \
                     "ota_tb_swing mismatch: min over vod +-[dict get $res gain_swing] V, worst of [dict get $res mc_runs]" }
            psrr {
                set row [ilma::spec::row psrr_1k]
                if {$corner in [dict get $row corners] && $view in [dict get $row views]} {
                    ilma::spec::record psrr_1k $corner $view [dict get $res psrr_dm_min] \
                        "ota_tb_psrr: differential, worst of [dict get $res psrr_runs] mismatch samples"
                }
            }
        }
    }
    puts "$name: $t"
}
