v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm: second-order single-bit switched-capacitor delta-sigma modulator, transistor view} -900 -620 0 0 0.5 0.5 {}
T {drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv and loop/loop_sizes.csv (capacitors in units of 4 um cap_cmim squares): do not edit} -900 -585 0 0 0.3 0.3 {}
T {stand-ins until their cells exist: the comparator (CMP, Verilog-A), the clock generator with the DAC's gating (XCLK, sources on the clock plan)} -900 -560 0 0 0.3 0.3 {}
C {ota_core.sym} -80 0 0 0 {name=xc1
}
C {ota_core.sym} 640 0 0 0 {name=xc2
}
C {lab_pin.sym} -180 -60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 20 0 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -180 40 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -180 60 0 0 {name=l4 sig_type=std_logic lab=cmfb1}
C {lab_pin.sym} -80 -100 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 100 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -60 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 20 0 0 {name=l8 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 40 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 540 60 0 0 {name=l10 sig_type=std_logic lab=cmfb2}
C {lab_pin.sym} 640 -100 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 100 3 0 {name=l12 sig_type=std_logic lab=vss}
C {dsm_nz.sym} -800 -140 0 0 {name=NS1p
model=nz_s1p
}
C {ipin.sym} -900 -140 0 0 {name=p13 lab=inp}
C {sw_tg095_420.sym} -700 -140 0 0 {name=Sinp
}
C {lab_pin.sym} -700 -160 1 0 {name=l14 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -700 -120 3 0 {name=l15 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -720 -160 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -120 3 0 {name=l17 sig_type=std_logic lab=vss}
C {sw_p060.sym} -620 -170 3 0 {name=Sdhp
}
C {lab_pin.sym} -640 -170 0 0 {name=l18 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} -600 -170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -200 1 0 {name=l20 sig_type=std_logic lab=vrefp}
C {sw_n030.sym} -560 -170 3 0 {name=Sdlp
}
C {lab_pin.sym} -580 -170 0 0 {name=l21 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} -540 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -200 1 0 {name=l23 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} -480 -140 1 0 {name=Cs1p
model=cap_cmim
w=4e-6
l=4e-6
m=7
spiceprefix=X
}
C {sw_n030.sym} -410 -110 1 0 {name=St1p
}
C {lab_pin.sym} -390 -110 0 1 {name=l24 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -430 -110 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -410 -80 3 0 {name=l26 sig_type=std_logic lab=vicm}
C {sw_n030.sym} -330 -140 0 0 {name=Su1p
}
C {lab_pin.sym} -330 -160 1 0 {name=l27 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -330 -120 3 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 -260 3 0 {name=Ci1p
model=cap_cmim
w=4e-6
l=4e-6
m=70
spiceprefix=X
}
C {dsm_nz.sym} -230 -20 0 0 {name=NZ1p
model=nz_o1p
}
C {lab_pin.sym} 60 -260 1 0 {name=l29 sig_type=std_logic lab=o1p}
C {sw_n030.sym} -780 -400 0 0 {name=Stap
}
C {lab_pin.sym} -780 -420 1 0 {name=l30 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -380 3 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -810 -400 0 0 {name=l32 sig_type=std_logic lab=o2n}
C {sw_n030.sym} -720 -370 1 0 {name=Svap
}
C {lab_pin.sym} -700 -370 0 1 {name=l33 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -740 -370 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -340 3 0 {name=l35 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -660 -400 1 0 {name=Cap
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sw_n030.sym} -600 -370 1 0 {name=Stmp
}
C {lab_pin.sym} -580 -370 0 1 {name=l36 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -620 -370 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -340 3 0 {name=l38 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -540 -370 0 0 {name=Ccp
model=cap_cmim
w=4e-6
l=4e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} -540 -340 3 0 {name=l39 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -460 -400 1 0 {name=Cbp
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sw_tg030_135.sym} 110 -140 0 0 {name=Ss2p
}
C {lab_pin.sym} 110 -160 1 0 {name=l40 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 110 -120 3 0 {name=l41 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 90 -160 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -120 3 0 {name=l43 sig_type=std_logic lab=vss}
C {sw_n030.sym} 170 -110 1 0 {name=Sv2p
}
C {lab_pin.sym} 190 -110 0 1 {name=l44 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 150 -110 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -80 3 0 {name=l46 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 250 -140 1 0 {name=Cs2p
model=cap_cmim
w=4e-6
l=4e-6
m=5
spiceprefix=X
}
C {sw_n030.sym} 310 -110 1 0 {name=St2p
}
C {lab_pin.sym} 330 -110 0 1 {name=l47 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 290 -110 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -80 3 0 {name=l49 sig_type=std_logic lab=vicm}
C {sw_n030.sym} 410 -140 0 0 {name=Su2p
}
C {lab_pin.sym} 410 -160 1 0 {name=l50 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 410 -120 3 0 {name=l51 sig_type=std_logic lab=vss}
C {sw_n030.sym} 110 -290 3 0 {name=Sd2vp
}
C {lab_pin.sym} 90 -290 0 0 {name=l52 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 130 -290 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -320 1 0 {name=l54 sig_type=std_logic lab=vcm}
C {sw_p030.sym} 180 -290 3 0 {name=Sd2hp
}
C {lab_pin.sym} 160 -290 0 0 {name=l55 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 200 -290 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -320 1 0 {name=l57 sig_type=std_logic lab=vrefp}
C {sw_n030.sym} 250 -290 3 0 {name=Sd2lp
}
C {lab_pin.sym} 230 -290 0 0 {name=l58 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 270 -290 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -320 1 0 {name=l60 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 350 -260 1 0 {name=Cd2p
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 620 -400 3 0 {name=Ci2p
model=cap_cmim
w=4e-6
l=4e-6
m=14
spiceprefix=X
}
C {dsm_nz.sym} 500 -20 0 0 {name=NZ2p
model=nz_o2p
}
C {lab_pin.sym} 780 -400 1 0 {name=l61 sig_type=std_logic lab=o2p}
C {lab_wire.sym} -750 -140 0 0 {name=l62 sig_type=std_logic lab=inp_s}
C {lab_wire.sym} -535 -140 0 0 {name=l63 sig_type=std_logic lab=b1p}
C {lab_wire.sym} -385 -140 0 0 {name=l64 sig_type=std_logic lab=t1p}
C {lab_wire.sym} -260 -80 3 0 {name=l65 sig_type=std_logic lab=g1p}
C {lab_wire.sym} -735 -400 0 0 {name=l66 sig_type=std_logic lab=ap}
C {lab_wire.sym} -570 -400 0 0 {name=l67 sig_type=std_logic lab=mp}
C {lab_wire.sym} 195 -140 0 0 {name=l68 sig_type=std_logic lab=s2p}
C {lab_wire.sym} 345 -140 0 0 {name=l69 sig_type=std_logic lab=t2p}
C {lab_wire.sym} 285 -260 0 0 {name=l70 sig_type=std_logic lab=d2p}
C {lab_wire.sym} 470 -80 3 0 {name=l71 sig_type=std_logic lab=g2p}
C {lab_wire.sym} -185 -20 0 0 {name=l72 sig_type=std_logic lab=g1p_o}
C {lab_wire.sym} 532 -20 0 0 {name=l73 sig_type=std_logic lab=g2p_o}
C {dsm_nz.sym} -800 140 2 1 {name=NS1n
model=nz_s1n
}
C {ipin.sym} -900 140 0 0 {name=p74 lab=inn}
C {sw_tg095_420.sym} -700 140 2 1 {name=Sinn
}
C {lab_pin.sym} -700 160 3 0 {name=l75 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -700 120 1 0 {name=l76 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -720 160 3 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 120 1 0 {name=l78 sig_type=std_logic lab=vss}
C {sw_p060.sym} -620 170 3 1 {name=Sdhn
}
C {lab_pin.sym} -640 170 0 0 {name=l79 sig_type=std_logic lab=phi2db_b}
C {lab_pin.sym} -600 170 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 200 3 0 {name=l81 sig_type=std_logic lab=vrefp}
C {sw_n030.sym} -560 170 3 1 {name=Sdln
}
C {lab_pin.sym} -580 170 0 0 {name=l82 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -540 170 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 200 3 0 {name=l84 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} -480 140 1 1 {name=Cs1n
model=cap_cmim
w=4e-6
l=4e-6
m=7
spiceprefix=X
}
C {sw_n030.sym} -410 110 1 1 {name=St1n
}
C {lab_pin.sym} -390 110 0 1 {name=l85 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -430 110 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} -410 80 1 0 {name=l87 sig_type=std_logic lab=vicm}
C {sw_n030.sym} -330 140 2 1 {name=Su1n
}
C {lab_pin.sym} -330 160 3 0 {name=l88 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -330 120 1 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 260 3 1 {name=Ci1n
model=cap_cmim
w=4e-6
l=4e-6
m=70
spiceprefix=X
}
C {dsm_nz.sym} -230 20 2 1 {name=NZ1n
model=nz_o1n
}
C {lab_pin.sym} 60 260 3 0 {name=l90 sig_type=std_logic lab=o1n}
C {sw_n030.sym} -780 400 2 1 {name=Stan
}
C {lab_pin.sym} -780 420 3 0 {name=l91 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 380 1 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -810 400 0 0 {name=l93 sig_type=std_logic lab=o2p}
C {sw_n030.sym} -720 370 1 1 {name=Svan
}
C {lab_pin.sym} -700 370 0 1 {name=l94 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -740 370 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 340 1 0 {name=l96 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -660 400 1 1 {name=Can
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sw_n030.sym} -600 370 1 1 {name=Stmn
}
C {lab_pin.sym} -580 370 0 1 {name=l97 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -620 370 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 340 1 0 {name=l99 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -540 370 2 1 {name=Ccn
model=cap_cmim
w=4e-6
l=4e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} -540 340 1 0 {name=l100 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -460 400 1 1 {name=Cbn
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sw_tg030_135.sym} 110 140 2 1 {name=Ss2n
}
C {lab_pin.sym} 110 160 3 0 {name=l101 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 110 120 1 0 {name=l102 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 90 160 3 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 120 1 0 {name=l104 sig_type=std_logic lab=vss}
C {sw_n030.sym} 170 110 1 1 {name=Sv2n
}
C {lab_pin.sym} 190 110 0 1 {name=l105 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 150 110 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 80 1 0 {name=l107 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 250 140 1 1 {name=Cs2n
model=cap_cmim
w=4e-6
l=4e-6
m=5
spiceprefix=X
}
C {sw_n030.sym} 310 110 1 1 {name=St2n
}
C {lab_pin.sym} 330 110 0 1 {name=l108 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 290 110 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 80 1 0 {name=l110 sig_type=std_logic lab=vicm}
C {sw_n030.sym} 410 140 2 1 {name=Su2n
}
C {lab_pin.sym} 410 160 3 0 {name=l111 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 410 120 1 0 {name=l112 sig_type=std_logic lab=vss}
C {sw_n030.sym} 110 290 3 1 {name=Sd2vn
}
C {lab_pin.sym} 90 290 0 0 {name=l113 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 130 290 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 320 3 0 {name=l115 sig_type=std_logic lab=vcm}
C {sw_p030.sym} 180 290 3 1 {name=Sd2hn
}
C {lab_pin.sym} 160 290 0 0 {name=l116 sig_type=std_logic lab=phi2db_b}
C {lab_pin.sym} 200 290 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 320 3 0 {name=l118 sig_type=std_logic lab=vrefp}
C {sw_n030.sym} 250 290 3 1 {name=Sd2ln
}
C {lab_pin.sym} 230 290 0 0 {name=l119 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 270 290 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 320 3 0 {name=l121 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 350 260 1 1 {name=Cd2n
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 620 400 3 1 {name=Ci2n
model=cap_cmim
w=4e-6
l=4e-6
m=14
spiceprefix=X
}
C {dsm_nz.sym} 500 20 2 1 {name=NZ2n
model=nz_o2n
}
C {lab_pin.sym} 780 400 3 0 {name=l122 sig_type=std_logic lab=o2n}
C {lab_wire.sym} -750 140 0 0 {name=l123 sig_type=std_logic lab=inn_s}
C {lab_wire.sym} -535 140 0 0 {name=l124 sig_type=std_logic lab=b1n}
C {lab_wire.sym} -385 140 0 0 {name=l125 sig_type=std_logic lab=t1n}
C {lab_wire.sym} -260 80 3 0 {name=l126 sig_type=std_logic lab=g1n}
C {lab_wire.sym} -735 400 0 0 {name=l127 sig_type=std_logic lab=an}
C {lab_wire.sym} -570 400 0 0 {name=l128 sig_type=std_logic lab=mn}
C {lab_wire.sym} 195 140 0 0 {name=l129 sig_type=std_logic lab=s2n}
C {lab_wire.sym} 345 140 0 0 {name=l130 sig_type=std_logic lab=t2n}
C {lab_wire.sym} 285 260 0 0 {name=l131 sig_type=std_logic lab=d2n}
C {lab_wire.sym} 470 80 3 0 {name=l132 sig_type=std_logic lab=g2n}
C {lab_wire.sym} -190 0 3 0 {name=l133 sig_type=std_logic lab=g1n_o}
C {lab_wire.sym} 535 0 3 0 {name=l134 sig_type=std_logic lab=g2n_o}
C {loop/dsm_cmp.sym} 900 0 0 0 {name=CMP
}
C {lab_pin.sym} 880 60 3 0 {name=l135 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 900 -60 1 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 3 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 20 0 1 {name=l138 sig_type=std_logic lab=doutb}
C {opin.sym} 1060 -20 0 0 {name=p139 lab=dout}
C {ota_bias.sym} -700 700 0 0 {name=xbias
}
C {iopin.sym} -840 700 0 0 {name=p140 lab=iref}
C {lab_pin.sym} -620 640 0 1 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -620 720 0 1 {name=l142 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -620 740 0 1 {name=l143 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -620 760 0 1 {name=l144 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -700 600 1 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 800 3 0 {name=l146 sig_type=std_logic lab=vss}
C {ota_cmfb.sym} -380 700 0 0 {name=xf1
}
C {lab_pin.sym} -480 660 0 0 {name=l147 sig_type=std_logic lab=cmfb1}
C {lab_pin.sym} -480 700 0 0 {name=l148 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -480 740 0 0 {name=l149 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -280 640 0 1 {name=l150 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -280 620 0 1 {name=l151 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -280 700 0 1 {name=l152 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -280 720 0 1 {name=l153 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -280 740 0 1 {name=l154 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -280 760 0 1 {name=l155 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -380 580 1 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 820 3 0 {name=l157 sig_type=std_logic lab=vss}
C {ota_cmfb.sym} -60 700 0 0 {name=xf2
}
C {lab_pin.sym} -160 660 0 0 {name=l158 sig_type=std_logic lab=cmfb2}
C {lab_pin.sym} -160 700 0 0 {name=l159 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -160 740 0 0 {name=l160 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 40 640 0 1 {name=l161 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 40 620 0 1 {name=l162 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 40 700 0 1 {name=l163 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 40 720 0 1 {name=l164 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 40 740 0 1 {name=l165 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 40 760 0 1 {name=l166 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -60 580 1 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 820 3 0 {name=l168 sig_type=std_logic lab=vss}
C {clk_ideal.sym} 500 700 0 0 {name=XCLK
}
C {ipin.sym} 340 600 0 0 {name=p169 lab=clk}
C {lab_pin.sym} 380 760 0 0 {name=l170 sig_type=std_logic lab=dout}
C {lab_pin.sym} 380 780 0 0 {name=l171 sig_type=std_logic lab=doutb}
C {lab_pin.sym} 620 600 0 1 {name=l172 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 620 0 1 {name=l173 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 620 640 0 1 {name=l174 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 620 660 0 1 {name=l175 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 620 680 0 1 {name=l176 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 620 700 0 1 {name=l177 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 620 720 0 1 {name=l178 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 620 740 0 1 {name=l179 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 620 760 0 1 {name=l180 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 620 780 0 1 {name=l181 sig_type=std_logic lab=phi2db_b}
C {lab_pin.sym} 500 560 1 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 840 3 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=Cdec
model=cap_cmim
w=4e-6
l=4e-6
m=200
spiceprefix=X
}
C {lab_pin.sym} 1400 670 1 0 {name=l184 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1400 730 3 0 {name=l185 sig_type=std_logic lab=vrefn}
C {iopin.sym} -880 880 0 0 {name=p186 lab=vdd}
C {iopin.sym} -880 920 0 0 {name=p187 lab=vss}
C {ipin.sym} -880 960 0 0 {name=p188 lab=vrefp}
C {ipin.sym} -880 1000 0 0 {name=p189 lab=vrefn}
C {ipin.sym} -880 1040 0 0 {name=p190 lab=vcm}
C {ipin.sym} -880 1080 0 0 {name=p191 lab=vicm}
C {code_shown.sym} 200 880 0 0 {name=models only_toplevel=false value=".model dsm_cmpm dsm_cmp vos=\{cmp_vos\} tie=\{cmp_tie\} tau=0.5e-9
.model nz_s1p filesource (file=\\"nz_s1.txt\\" amplscale=[0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_s1n filesource (file=\\"nz_s1.txt\\" amplscale=[-0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o1p filesource (file=\\"nz_o1.txt\\" amplscale=[-0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o1n filesource (file=\\"nz_o1.txt\\" amplscale=[0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o2p filesource (file=\\"nz_o2.txt\\" amplscale=[-0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)
.model nz_o2n filesource (file=\\"nz_o2.txt\\" amplscale=[0.5] amploffset=[0] timeoffset=0 timescale=1 timerelative=false amplstep=true)"}
T {x1 = v(o1p) - v(o1n), x2 = v(o2p) - v(o2n); the p summing node g1p feeds the core's inn, Ci1 closes to outp (as in loop/dsm_beh.sch)} -900 1140 0 0 0.3 0.3 {}
N -185 -20 -180 -20 {lab=g1p_o}
N -190 -40 -180 -40 {lab=g1n_o}
N -190 -40 -190 0 {lab=g1n_o}
N -190 0 -190 20 {lab=g1n_o}
N -200 -20 -185 -20 {lab=g1p_o}
N -200 20 -190 20 {lab=g1n_o}
N -260 -140 -260 -80 {lab=g1p}
N -260 -260 -130 -260 {lab=g1p}
N -260 -260 -260 -140 {lab=g1p}
N -260 -80 -260 -20 {lab=g1p}
N -260 140 -260 260 {lab=g1n}
N -260 20 -260 80 {lab=g1n}
N -260 260 -130 260 {lab=g1n}
N -260 80 -260 140 {lab=g1n}
N -300 -140 -260 -140 {lab=g1p}
N -300 140 -260 140 {lab=g1n}
N -385 -140 -360 -140 {lab=t1p}
N -385 140 -360 140 {lab=t1n}
N -410 -140 -385 -140 {lab=t1p}
N -410 140 -385 140 {lab=t1n}
N -430 -140 -410 -140 {lab=t1p}
N -430 -400 -430 -140 {lab=t1p}
N -430 140 -410 140 {lab=t1n}
N -430 140 -430 400 {lab=t1n}
N -450 -140 -430 -140 {lab=t1p}
N -450 140 -430 140 {lab=t1n}
N -535 -140 -510 -140 {lab=b1p}
N -535 140 -510 140 {lab=b1n}
N -540 -400 -490 -400 {lab=mp}
N -540 400 -490 400 {lab=mn}
N -560 -140 -535 -140 {lab=b1p}
N -560 140 -535 140 {lab=b1n}
N -570 -400 -540 -400 {lab=mp}
N -570 400 -540 400 {lab=mn}
N -600 -400 -570 -400 {lab=mp}
N -600 400 -570 400 {lab=mn}
N -620 -140 -560 -140 {lab=b1p}
N -620 140 -560 140 {lab=b1n}
N -630 -400 -600 -400 {lab=mp}
N -630 400 -600 400 {lab=mn}
N -670 -140 -620 -140 {lab=b1p}
N -670 140 -620 140 {lab=b1n}
N -70 -260 60 -260 {lab=o1p}
N -70 260 60 260 {lab=o1n}
N -720 -400 -690 -400 {lab=ap}
N -720 400 -690 400 {lab=an}
N -735 -400 -720 -400 {lab=ap}
N -735 400 -720 400 {lab=an}
N -750 -140 -730 -140 {lab=inp_s}
N -750 -400 -735 -400 {lab=ap}
N -750 140 -730 140 {lab=inn_s}
N -750 400 -735 400 {lab=an}
N -770 -140 -750 -140 {lab=inp_s}
N -770 140 -750 140 {lab=inn_s}
N -840 700 -780 700 {lab=iref}
N -900 -140 -830 -140 {lab=inp}
N -900 140 -830 140 {lab=inn}
N 110 -260 180 -260 {lab=d2p}
N 110 260 180 260 {lab=d2n}
N 140 -140 170 -140 {lab=s2p}
N 140 140 170 140 {lab=s2n}
N 170 -140 195 -140 {lab=s2p}
N 170 140 195 140 {lab=s2n}
N 180 -260 250 -260 {lab=d2p}
N 180 260 250 260 {lab=d2n}
N 195 -140 220 -140 {lab=s2p}
N 195 140 220 140 {lab=s2n}
N 20 -20 60 -20 {lab=o1p}
N 20 20 60 20 {lab=o1n}
N 250 -260 285 -260 {lab=d2p}
N 250 260 285 260 {lab=d2n}
N 280 -140 310 -140 {lab=t2p}
N 280 140 310 140 {lab=t2n}
N 285 -260 320 -260 {lab=d2p}
N 285 260 320 260 {lab=d2n}
N 310 -140 345 -140 {lab=t2p}
N 310 140 345 140 {lab=t2n}
N 340 600 380 600 {lab=clk}
N 345 -140 380 -140 {lab=t2p}
N 345 140 380 140 {lab=t2n}
N 380 -260 380 -140 {lab=t2p}
N 380 140 380 260 {lab=t2n}
N 440 -140 470 -140 {lab=g2p}
N 440 140 470 140 {lab=g2n}
N 470 -140 470 -80 {lab=g2p}
N 470 -400 470 -140 {lab=g2p}
N 470 -400 590 -400 {lab=g2p}
N 470 -80 470 -20 {lab=g2p}
N 470 140 470 400 {lab=g2n}
N 470 20 470 80 {lab=g2n}
N 470 400 590 400 {lab=g2n}
N 470 80 470 140 {lab=g2n}
N 530 -20 532 -20 {lab=g2p_o}
N 530 20 535 20 {lab=g2n_o}
N 532 -20 540 -20 {lab=g2p_o}
N 535 -40 535 0 {lab=g2n_o}
N 535 -40 540 -40 {lab=g2n_o}
N 535 0 535 20 {lab=g2n_o}
N 60 -140 60 -20 {lab=o1p}
N 60 -140 80 -140 {lab=o1p}
N 60 -260 60 -140 {lab=o1p}
N 60 140 60 260 {lab=o1n}
N 60 140 80 140 {lab=o1n}
N 60 20 60 140 {lab=o1n}
N 650 -400 780 -400 {lab=o2p}
N 650 400 780 400 {lab=o2n}
N 740 -20 780 -20 {lab=o2p}
N 740 20 780 20 {lab=o2n}
N 780 -20 840 -20 {lab=o2p}
N 780 -400 780 -20 {lab=o2p}
N 780 20 780 400 {lab=o2n}
N 780 20 840 20 {lab=o2n}
N 960 -20 1060 -20 {lab=dout}
