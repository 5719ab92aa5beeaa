#!/usr/bin/env tclsh
# Writes the OTA core's xschem benches (ota_tb_*.sch). Values are .param names that
# ota_bench.tcl sets per run from ota_params.csv, ota_sizes.csv and the corner, so the
# drawings never hold a number that the sizing script owns.
#
# Every bench shares one bias network, built of kit devices and ideal sources (benches
# may hold ideal elements; the cell may not): diode-connected replicas of M9, M3, M7 and
# M5 at the branch currents. The cascode replicas sit on an ideal source of vmp / vmn,
# so the current sources under the cascodes keep that much Vds at every corner whatever
# the threshold does. The common mode is held by an ideal CMFB (a B source around the
# sink replica's gate voltage); the switched-capacitor CMFB replaces it in the next issue.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ilma

ilma::main ota_tb.tcl {
    # tclsh ota/ota_tb.tcl ?-out DIR?  (default ota/, the committed copies)
    set outdir [ilma::root ota]
    if {[llength $argv] && ([lindex $argv 0] ne "-out" || [llength $argv] != 2)} {
        error "usage: tclsh ota/ota_tb.tcl ?-out DIR? (got: $argv)"
    }
    if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]] }
    set P sg13g2_pr/sg13_hv_pmos.sym
    set N sg13g2_pr/sg13_hv_nmos.sym

    proc mos {sym x y name w l nf d g s b} {
        ilma::sch::place $sym $x $y 0 [dict create name $name l "{$l}" w "{$w}" ng "{$nf}" \
            m 1 model [file rootname [file tail $sym]] spiceprefix X] \
            [dict create D $d G $g S $s B $b]
    }
    proc two {sym x y props p m} { ilma::sch::place $sym $x $y 0 $props [dict create p $p m $m] }
    proc vsrc {x y name value p m} { two vsource.sym $x $y [dict create name $name value $value savecurrent false] $p $m }
    proc isrc {x y name value p m} { two isource.sym $x $y [dict create name $name value $value] $p $m }
    proc cap  {x y name value p m} { two capa.sym $x $y [dict create name $name value $value m 1] $p $m }
    proc ind  {x y name value p m} { two ind.sym $x $y [dict create name $name value $value m 1] $p $m }
    proc res  {x y name value p m} {
        ilma::sch::place res.sym $x $y 0 [dict create name $name value $value m 1] [dict create P $p M $m]
    }

    # load 0: the bench puts its own load on the outputs in place of cl
    proc common {title {load 1}} {
        global P N
        ilma::sch::begin
        ilma::sch::text -600 -700 $title
        # supplies: the cell's own supply apart from the bias network's, so I(vdd) is the cell
        vsrc -600 -500 Vdd {dc {vdd}} vdd 0
        vsrc -500 -500 Vddb {dc {vdd}} vddb 0
        vsrc -400 -500 Vss {dc 0} vss 0
        # bias replicas
        mos $P -200 -500 MB9 {w_m9} {l_m9} {nf_m9} vbp vbp vddb vddb
        isrc -180 -400 IB9 {dc {i2}} vbp 0
        vsrc 0 -600 VMP {dc {vmp}} vddb sp7
        mos $P 0 -500 MB7 {w_m7} {l_m7} {nf_m7} vcp vcp sp7 vddb
        isrc 20 -400 IB7 {dc {i2}} vcp 0
        isrc 200 -600 IB5 {dc {i2}} vddb vcn
        mos $N 200 -500 MB5 {w_m5} {l_m5} {nf_m5} vcn vcn sn5 0
        vsrc 220 -400 VMN {dc {vmn}} sn5 0
        isrc 400 -600 IB3 {dc {i3}} vddb nb0
        mos $N 400 -500 MB3 {w_m3} {l_m3} {nf_m3} nb0 nb0 0 0
        # ideal CMFB: the sink gate follows the replica, corrected by the output common mode
        two bsource.sym 600 -500 [dict create name Bcm VAR V \
            FUNC "v(nb0)+{kcm}*((v(outp)+v(outn))/2-{vocm})" m 1] cmfb 0
        # the cell
        ilma::sch::place ota.sym 0 0 0 [dict create name xota spiceprefix X] \
            [dict create vdd vdd vss vss inp inp inn inn outp outp outn outn \
                 vbp vbp vcp vcp vcn vcn cmfb cmfb]
        # the load the first integrator presents in its integrating phase
        if {$load} {
            cap 300 100 CLp {{cl}} outp 0
            cap 400 100 CLn {{cl}} outn 0
        }
    }

    # Open loop for AC: the outputs close a unity loop at DC through 1 GH (so the operating
    # point holds with any offset, which Monte Carlo needs), and 1 F couples the AC drive
    # into the inputs. The gain is taken from the inputs' actual voltages.
    common "ota_tb_ac: open-loop differential AC into CL; DC loop through Lfp/Lfn"
    ind -400 200 Lfp {1G} outp fp
    vsrc -300 200 Vfp {dc {vocm-vicm}} fp inn
    ind -200 200 Lfn {1G} outn fn
    vsrc -100 200 Vfn {dc {vocm-vicm}} fn inp
    cap -400 350 Cip {1} inp acp
    vsrc -400 450 Vacp {dc 0 ac 0.5} acp 0
    cap -200 350 Cin {1} inn acn
    vsrc -200 450 Vacn {dc 0 ac -0.5} acn 0
    ilma::sch::save [file join $outdir ota_tb_ac.sch]

    # Open loop for DC: inputs driven directly; Vid is the differential input that the .dc
    # sweep steps for the finite-difference gain.
    common "ota_tb_dc: open-loop DC transfer, Vid swept"
    vsrc -400 200 Vcm {dc {vicm}} inn 0
    vsrc -300 200 Vid {dc 0} inp inn
    ilma::sch::save [file join $outdir ota_tb_dc.sch]

    # Unity feedback, outp to inn and outn to inp, each path broken by a probe: a series
    # source (holding the input at vicm and carrying the AC or transient drive) and a
    # shunt current source into the input side. The series sources also carry a sine for
    # the transient run that averages the supply current.
    common "ota_tb_loop: unity feedback with a Middlebrook probe in each path"
    vsrc -400 200 Vpp {dc {vicm-vocm} sin({vicm-vocm} {vsig} {fsig})} inn outp
    isrc -300 200 Ipp {dc 0} 0 inn
    vsrc -200 200 Vpn {dc {vicm-vocm} sin({vicm-vocm} {-vsig} {fsig})} inp outn
    isrc -100 200 Ipn {dc 0} 0 inp
    ilma::sch::save [file join $outdir ota_tb_loop.sch]

    # Gain over the output swing: a DC servo holds the differential output at the swept
    # target Vtgt. The servo drives vidk, 1000 times the differential input, so that the
    # solver's node tolerance (vntol) falls on a node a thousand times larger than Vid
    # and the difference quotient d vod / d vid keeps its digits. A servo gain of 1e5
    # leaves the output within microvolts of the target; the gain is taken from the
    # actual vod and vid in any case. The common mode is the ideal CMFB's, as in every bench.
    common "ota_tb_swing: DC servo holds vod at the swept target Vtgt; gain dvod/dvid"
    vsrc -400 200 Vcm {dc {vicm}} inn 0
    ilma::sch::place vcvs.sym -300 200 0 [dict create name Eid value 1e-3] [dict create p inp m inn cp vidk cm 0]
    vsrc -200 200 Vtgt {dc 0} tgt 0
    two bsource.sym -100 200 [dict create name Bsrv VAR V FUNC "1e5*(v(tgt)-v(outp)+v(outn))" m 1] vidk 0
    ilma::sch::save [file join $outdir ota_tb_swing.sch]

    # The first integrator in its integrating phase. Per side, the sampling cap cs1 sits
    # between a step source and the summing node, the integrating cap ci1 in feedback
    # (outp to inn, outn to inp) and the next stage's sampling cap cs2 on the output.
    # The operating point leaves cs1 with its far plate at 0 V; at t=0 that plate steps
    # by step1_max/2 ci1/cs1 per side, in 100 ps, as the real plate does when it switches
    # from the input to the reference in phi2: the charge dumped is the loop's largest,
    # and the output moves by step1_max differential. The step is far faster than the
    # OTA, the worst case of an ideal switch. 1 Tohm in series with vocm-vicm across each
    # ci1 sets the summing nodes at vicm for the operating point and leaks under 1e-6 of
    # the step in a microsecond, three decades under the 0.1 % the loop asks. 1 Pohm
    # leaked less but left the operating point to the gates' leakage: at ff 85 C on the
    # extraction the outputs railed. 1 GH in its place stopped the transient with
    # "timestep too small".
    common "ota_tb_slew: integrator cs1/ci1 with cs2 load; step source dumps the largest charge at t=0" 0
    cap 300 100 C2p {{cs2}} outp 0
    cap 400 100 C2n {{cs2}} outn 0
    cap -400 200 CIp {{ci1}} outp inn
    cap -300 200 CIn {{ci1}} outn inp
    cap -200 200 CSp {{cs1}} sp inn
    cap -100 200 CSn {{cs1}} sn inp
    vsrc -200 350 Vsp {dc 0 pulse(0 {-step1_max/2*ci1/cs1} 0 100p 100p 1 2)} sp 0
    vsrc -100 350 Vsn {dc 0 pulse(0 {step1_max/2*ci1/cs1} 0 100p 100p 1 2)} sn 0
    res -400 450 Rfp {1e12} outp fp
    vsrc -300 450 Vfp {dc {vocm-vicm}} fp inn
    res -200 450 Rfn {1e12} outn fn
    vsrc -100 450 Vfn {dc {vocm-vicm}} fn inp
    ilma::sch::save [file join $outdir ota_tb_slew.sch]
    puts "wrote ota_tb_ac.sch ota_tb_dc.sch ota_tb_loop.sch ota_tb_swing.sch ota_tb_slew.sch"
}
