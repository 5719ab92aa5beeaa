v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ILMA behavioural loop (dsm_beh): second-order single-bit SC delta-sigma, fully differential} -900 -620 0 0 0.5 0.5 {}
T {Verilog-A modules (loop/va) and ideal capacitors; values from loop/loop_sizes.csv and loop/beh_params.csv (loop/beh_run.tcl)} -900 -585 0 0 0.3 0.3 {}
T {phi1: sample (bottom plates on phi1, top plates on phi1e), compare at phi1's fall; phi2: integrate, DAC from the latched bit} -900 -560 0 0 0.3 0.3 {}
C {dsm_nz.sym} -670 0 0 0 {name=NS1
model=nz_s1
}
C {dsm_nz.sym} -190 0 0 0 {name=NZ1
model=nz_o1
}
C {dsm_ota.sym} -70 0 0 0 {name=OTA1
}
C {dsm_nz.sym} 520 0 0 0 {name=NZ2
model=nz_o2
}
C {dsm_ota.sym} 640 0 0 0 {name=OTA2
}
C {dsm_cmp.sym} 900 0 0 0 {name=CMP
}
C {lab_pin.sym} -70 60 3 0 {name=l0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 60 3 0 {name=l1 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 60 3 0 {name=l2 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 900 -60 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 3 0 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -880 -140 0 0 {name=p5 lab=inp}
C {ipin.sym} -880 140 0 0 {name=p6 lab=inn}
C {opin.sym} 1060 -20 0 0 {name=p7 lab=dout}
C {lab_pin.sym} 960 20 0 1 {name=l8 sig_type=std_logic lab=doutb}
C {dsm_sw.sym} -690 -140 0 0 {name=Sinp
}
C {lab_pin.sym} -690 -160 1 0 {name=l9 sig_type=std_logic lab=phi1}
C {dsm_sw.sym} -630 -170 1 0 {name=Sdpp
}
C {lab_pin.sym} -610 -170 0 1 {name=l10 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -630 -200 1 0 {name=l11 sig_type=std_logic lab=vrefp}
C {dsm_sw.sym} -550 -170 1 0 {name=Sdnp
}
C {lab_pin.sym} -530 -170 0 1 {name=l12 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} -550 -200 1 0 {name=l13 sig_type=std_logic lab=vrefn}
C {capa.sym} -460 -140 1 0 {name=Cs1p
value=\{cs1\}
m=1
}
C {dsm_sw.sym} -400 -110 1 0 {name=St1p
}
C {lab_pin.sym} -380 -110 0 1 {name=l14 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -400 -80 3 0 {name=l15 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} -330 -140 0 0 {name=Su1p
}
C {lab_pin.sym} -330 -160 1 0 {name=l16 sig_type=std_logic lab=phi2e}
C {capa.sym} -60 -260 1 0 {name=Ci1p
value=\{ci1\}
m=1
}
C {lab_pin.sym} 40 -260 1 0 {name=l17 sig_type=std_logic lab=o1p}
C {dsm_sw.sym} -750 -400 0 0 {name=Stap
}
C {lab_pin.sym} -750 -420 1 0 {name=l18 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -400 0 0 {name=l19 sig_type=std_logic lab=o2n}
C {dsm_sw.sym} -690 -370 1 0 {name=Svap
}
C {lab_pin.sym} -670 -370 0 1 {name=l20 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -690 -340 3 0 {name=l21 sig_type=std_logic lab=vcm}
C {capa.sym} -630 -400 1 0 {name=Cap
value=\{ca\}
m=1
}
C {dsm_sw.sym} -570 -370 1 0 {name=Stmp
}
C {lab_pin.sym} -550 -370 0 1 {name=l22 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -570 -340 3 0 {name=l23 sig_type=std_logic lab=vcm}
C {capa.sym} -480 -370 0 0 {name=Ccp
value=\{cc\}
m=1
}
C {lab_pin.sym} -480 -340 3 0 {name=l24 sig_type=std_logic lab=vcm}
C {capa.sym} -410 -400 1 0 {name=Cbp
value=\{cb\}
m=1
}
C {dsm_sw.sym} -350 -370 1 0 {name=Stbp
}
C {lab_pin.sym} -330 -370 0 1 {name=l25 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -350 -340 3 0 {name=l26 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} -300 -400 0 0 {name=Subp
}
C {lab_pin.sym} -300 -420 1 0 {name=l27 sig_type=std_logic lab=phi2e}
C {dsm_sw.sym} 110 -140 0 0 {name=Ss2p
}
C {lab_pin.sym} 110 -160 1 0 {name=l28 sig_type=std_logic lab=phi1}
C {dsm_sw.sym} 170 -110 1 0 {name=Sv2p
}
C {lab_pin.sym} 190 -110 0 1 {name=l29 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 170 -80 3 0 {name=l30 sig_type=std_logic lab=vcm}
C {capa.sym} 250 -140 1 0 {name=Cs2p
value=\{cs2\}
m=1
}
C {dsm_sw.sym} 310 -110 1 0 {name=St2p
}
C {lab_pin.sym} 330 -110 0 1 {name=l31 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 310 -80 3 0 {name=l32 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} 410 -140 0 0 {name=Su2p
}
C {lab_pin.sym} 410 -160 1 0 {name=l33 sig_type=std_logic lab=phi2e}
C {dsm_sw.sym} 110 -290 1 0 {name=Sd2vp
}
C {lab_pin.sym} 130 -290 0 1 {name=l34 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 110 -320 1 0 {name=l35 sig_type=std_logic lab=vcm}
C {dsm_sw.sym} 180 -290 1 0 {name=Sd2pp
}
C {lab_pin.sym} 200 -290 0 1 {name=l36 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 180 -320 1 0 {name=l37 sig_type=std_logic lab=vrefp}
C {dsm_sw.sym} 250 -290 1 0 {name=Sd2np
}
C {lab_pin.sym} 270 -290 0 1 {name=l38 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 250 -320 1 0 {name=l39 sig_type=std_logic lab=vrefn}
C {capa.sym} 350 -260 1 0 {name=Cd2p
value=\{cd2\}
m=1
}
C {capa.sym} 640 -400 1 0 {name=Ci2p
value=\{ci2\}
m=1
}
C {lab_pin.sym} 760 -400 1 0 {name=l40 sig_type=std_logic lab=o2p}
C {dsm_sw.sym} -690 140 2 1 {name=Sinn
}
C {lab_pin.sym} -690 160 3 0 {name=l41 sig_type=std_logic lab=phi1}
C {dsm_sw.sym} -630 170 1 1 {name=Sdpn
}
C {lab_pin.sym} -610 170 0 1 {name=l42 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -630 200 3 0 {name=l43 sig_type=std_logic lab=vrefn}
C {dsm_sw.sym} -550 170 1 1 {name=Sdnn
}
C {lab_pin.sym} -530 170 0 1 {name=l44 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} -550 200 3 0 {name=l45 sig_type=std_logic lab=vrefp}
C {capa.sym} -460 140 1 1 {name=Cs1n
value=\{cs1\}
m=1
}
C {dsm_sw.sym} -400 110 1 1 {name=St1n
}
C {lab_pin.sym} -380 110 0 1 {name=l46 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -400 80 1 0 {name=l47 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} -330 140 2 1 {name=Su1n
}
C {lab_pin.sym} -330 160 3 0 {name=l48 sig_type=std_logic lab=phi2e}
C {capa.sym} -60 260 1 1 {name=Ci1n
value=\{ci1\}
m=1
}
C {lab_pin.sym} 40 260 3 0 {name=l49 sig_type=std_logic lab=o1n}
C {dsm_sw.sym} -750 400 2 1 {name=Stan
}
C {lab_pin.sym} -750 420 3 0 {name=l50 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 400 0 0 {name=l51 sig_type=std_logic lab=o2p}
C {dsm_sw.sym} -690 370 1 1 {name=Svan
}
C {lab_pin.sym} -670 370 0 1 {name=l52 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -690 340 1 0 {name=l53 sig_type=std_logic lab=vcm}
C {capa.sym} -630 400 1 1 {name=Can
value=\{ca\}
m=1
}
C {dsm_sw.sym} -570 370 1 1 {name=Stmn
}
C {lab_pin.sym} -550 370 0 1 {name=l54 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -570 340 1 0 {name=l55 sig_type=std_logic lab=vcm}
C {capa.sym} -480 370 2 1 {name=Ccn
value=\{cc\}
m=1
}
C {lab_pin.sym} -480 340 1 0 {name=l56 sig_type=std_logic lab=vcm}
C {capa.sym} -410 400 1 1 {name=Cbn
value=\{cb\}
m=1
}
C {dsm_sw.sym} -350 370 1 1 {name=Stbn
}
C {lab_pin.sym} -330 370 0 1 {name=l57 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -350 340 1 0 {name=l58 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} -300 400 2 1 {name=Subn
}
C {lab_pin.sym} -300 420 3 0 {name=l59 sig_type=std_logic lab=phi2e}
C {dsm_sw.sym} 110 140 2 1 {name=Ss2n
}
C {lab_pin.sym} 110 160 3 0 {name=l60 sig_type=std_logic lab=phi1}
C {dsm_sw.sym} 170 110 1 1 {name=Sv2n
}
C {lab_pin.sym} 190 110 0 1 {name=l61 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 170 80 1 0 {name=l62 sig_type=std_logic lab=vcm}
C {capa.sym} 250 140 1 1 {name=Cs2n
value=\{cs2\}
m=1
}
C {dsm_sw.sym} 310 110 1 1 {name=St2n
}
C {lab_pin.sym} 330 110 0 1 {name=l63 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 310 80 1 0 {name=l64 sig_type=std_logic lab=vicm}
C {dsm_sw.sym} 410 140 2 1 {name=Su2n
}
C {lab_pin.sym} 410 160 3 0 {name=l65 sig_type=std_logic lab=phi2e}
C {dsm_sw.sym} 110 290 1 1 {name=Sd2vn
}
C {lab_pin.sym} 130 290 0 1 {name=l66 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 110 320 3 0 {name=l67 sig_type=std_logic lab=vcm}
C {dsm_sw.sym} 180 290 1 1 {name=Sd2pn
}
C {lab_pin.sym} 200 290 0 1 {name=l68 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 180 320 3 0 {name=l69 sig_type=std_logic lab=vrefn}
C {dsm_sw.sym} 250 290 1 1 {name=Sd2nn
}
C {lab_pin.sym} 270 290 0 1 {name=l70 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 250 320 3 0 {name=l71 sig_type=std_logic lab=vrefp}
C {capa.sym} 350 260 1 1 {name=Cd2n
value=\{cd2\}
m=1
}
C {capa.sym} 640 400 1 1 {name=Ci2n
value=\{ci2\}
m=1
}
C {lab_pin.sym} 760 400 3 0 {name=l72 sig_type=std_logic lab=o2n}
C {dsm_and2.sym} 180 620 0 0 {name=AND1
}
C {dsm_and2.sym} 180 820 0 0 {name=AND2
}
C {lab_pin.sym} 130 610 0 0 {name=l73 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 130 630 0 0 {name=l74 sig_type=std_logic lab=dout}
C {lab_pin.sym} 230 620 0 1 {name=l75 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 180 580 1 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 660 3 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 810 0 0 {name=l78 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 130 830 0 0 {name=l79 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 230 820 0 1 {name=l80 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 180 780 1 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 860 3 0 {name=l82 sig_type=std_logic lab=vss}
C {dsm_clkgen.sym} -300 680 0 0 {name=CLK
}
C {ipin.sym} -460 680 0 0 {name=p83 lab=clk}
C {lab_pin.sym} -220 650 0 1 {name=l84 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -220 670 0 1 {name=l85 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -220 690 0 1 {name=l86 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -220 710 0 1 {name=l87 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -300 620 1 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 740 3 0 {name=l89 sig_type=std_logic lab=vss}
C {res.sym} -700 700 0 0 {name=Riref
value=\{vcm/beh_iref\}
m=1
}
C {iopin.sym} -700 640 0 0 {name=p90 lab=iref}
C {lab_pin.sym} -700 730 3 0 {name=l91 sig_type=std_logic lab=vss}
C {iopin.sym} -880 560 0 0 {name=p92 lab=vdd}
C {iopin.sym} -880 600 0 0 {name=p93 lab=vss}
C {ipin.sym} -880 640 0 0 {name=p94 lab=vrefp}
C {ipin.sym} -880 680 0 0 {name=p95 lab=vrefn}
C {ipin.sym} -880 720 0 0 {name=p96 lab=vcm}
C {ipin.sym} -880 760 0 0 {name=p97 lab=vicm}
C {code_shown.sym} 450 540 0 0 {name=models only_toplevel=false value=".model dsm_swm dsm_sw vhi=\{vdd\}
.model dsm_otam dsm_ota a0=\{ota_a0\} gm=\{beh_gm\} imax=\{beh_imax\} vsw=\{beh_vsw\} cout=\{beh_cout\}
.model dsm_cmpm dsm_cmp vos=\{cmp_vos\} tie=\{beh_tie\}
.model dsm_andm dsm_and2
.model dsm_clkm dsm_clkgen tnov=\{t_nov\} tearly=\{t_early\}
.model nz_s1 filesource (file=\\"nz_s1.txt\\" amplscale=[0.5 -0.5] amploffset=[0 0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o1 filesource (file=\\"nz_o1.txt\\" amplscale=[-0.5 0.5] amploffset=[0 0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o2 filesource (file=\\"nz_o2.txt\\" amplscale=[-0.5 0.5] amploffset=[0 0] timeoffset=0 timescale=1 timerelative=false amplstep=true)"}
T {Sign convention: x1 = v(o1p) - v(o1n), x2 = v(o2p) - v(o2n); the p summing node g1p feeds the OTA's - input, Ci1 closes to outp, so} -900 920 0 0 0.3 0.3 {}
T {x1' = x1 + (cs1/ci1)(u - v vref) - (cg/ci1) x2 and x2' = x2 + (cs2/ci2) x1 - (cd2/ci2) v vref, u = v(inp) - v(inn), v = +1 when dout is high.} -900 945 0 0 0.3 0.3 {}
N -10 -20 40 -20 {}
N -10 20 40 20 {}
N -160 -20 -130 -20 {}
N -160 20 -130 20 {}
N -240 -140 -240 -20 {}
N -240 -20 -220 -20 {}
N -240 -260 -240 -140 {}
N -240 -260 -90 -260 {}
N -240 -400 -240 -260 {}
N -240 140 -240 260 {}
N -240 20 -220 20 {}
N -240 20 -240 140 {}
N -240 260 -240 400 {}
N -240 260 -90 260 {}
N -270 -400 -240 -400 {}
N -270 400 -240 400 {}
N -30 -260 40 -260 {}
N -30 260 40 260 {}
N -300 -140 -240 -140 {}
N -300 140 -240 140 {}
N -350 -400 -330 -400 {}
N -350 400 -330 400 {}
N -380 -400 -350 -400 {}
N -380 400 -350 400 {}
N -400 -140 -360 -140 {}
N -400 140 -360 140 {}
N -430 -140 -400 -140 {}
N -430 140 -400 140 {}
N -460 680 -380 680 {}
N -480 -400 -440 -400 {}
N -480 400 -440 400 {}
N -550 -140 -490 -140 {}
N -550 140 -490 140 {}
N -570 -400 -480 -400 {}
N -570 400 -480 400 {}
N -600 -400 -570 -400 {}
N -600 400 -570 400 {}
N -630 -140 -550 -140 {}
N -630 140 -550 140 {}
N -640 -80 -640 -20 {}
N -640 20 -640 80 {}
N -660 -140 -630 -140 {}
N -660 140 -630 140 {}
N -690 -400 -660 -400 {}
N -690 400 -660 400 {}
N -700 640 -700 670 {}
N -720 -400 -690 -400 {}
N -720 400 -690 400 {}
N -760 -140 -720 -140 {}
N -760 -140 -760 -80 {}
N -760 -80 -640 -80 {}
N -760 140 -720 140 {}
N -760 80 -640 80 {}
N -760 80 -760 140 {}
N -820 -140 -820 -20 {}
N -820 -20 -700 -20 {}
N -820 20 -700 20 {}
N -820 20 -820 140 {}
N -880 -140 -820 -140 {}
N -880 140 -820 140 {}
N 110 -260 180 -260 {}
N 110 260 180 260 {}
N 140 -140 170 -140 {}
N 140 140 170 140 {}
N 170 -140 220 -140 {}
N 170 140 220 140 {}
N 180 -260 250 -260 {}
N 180 260 250 260 {}
N 250 -260 320 -260 {}
N 250 260 320 260 {}
N 280 -140 310 -140 {}
N 280 140 310 140 {}
N 310 -140 380 -140 {}
N 310 140 380 140 {}
N 380 -260 380 -140 {}
N 380 140 380 260 {}
N 40 -140 40 -20 {}
N 40 -140 80 -140 {}
N 40 -260 40 -140 {}
N 40 140 40 260 {}
N 40 140 80 140 {}
N 40 20 40 140 {}
N 440 -140 460 -140 {}
N 440 140 460 140 {}
N 460 -140 460 -20 {}
N 460 -20 490 -20 {}
N 460 -400 460 -140 {}
N 460 -400 610 -400 {}
N 460 140 460 400 {}
N 460 20 460 140 {}
N 460 20 490 20 {}
N 460 400 610 400 {}
N 550 -20 580 -20 {}
N 550 20 580 20 {}
N 670 -400 760 -400 {}
N 670 400 760 400 {}
N 700 -20 760 -20 {}
N 700 20 760 20 {}
N 760 -20 840 -20 {}
N 760 -400 760 -20 {}
N 760 20 760 400 {}
N 760 20 840 20 {}
N 960 -20 1060 -20 {}
