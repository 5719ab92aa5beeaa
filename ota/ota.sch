v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded-cascode OTA core, PMOS input. Written by ota_sch.tcl from ota_sizes.csv: do not edit.} -460 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M0
l=0.8u
w=20u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20.0 -270.0 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20.0 -300.0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20.0 -330.0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20.0 -300.0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -150 0 1 {name=M1
l=0.8u
w=17.6u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -170.0 -120.0 0 0 {name=l5 sig_type=std_logic lab=f1}
C {lab_pin.sym} -130.0 -150.0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -170.0 -180.0 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -170.0 -150.0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -150 0 0 {name=M2
l=0.8u
w=17.6u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170.0 -120.0 0 1 {name=l9 sig_type=std_logic lab=f2}
C {lab_pin.sym} 130.0 -150.0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 170.0 -180.0 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170.0 -150.0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=M3
l=0.45u
w=1.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380.0 120.0 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} -420.0 150.0 0 0 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -380.0 180.0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 150.0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 1 {name=M4
l=0.45u
w=1.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380.0 120.0 0 0 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420.0 150.0 0 1 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 380.0 180.0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380.0 150.0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=M5
l=1.8u
w=17u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380.0 -30.0 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420.0 0.0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -380.0 30.0 0 1 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} -380.0 0.0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 1 {name=M6
l=1.8u
w=17u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380.0 -30.0 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420.0 0.0 0 1 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380.0 30.0 0 0 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -150 0 0 {name=M7
l=1.6u
w=37.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380.0 -120.0 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420.0 -150.0 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -380.0 -180.0 0 1 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} -380.0 -150.0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 1 {name=M8
l=1.6u
w=37.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380.0 -120.0 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420.0 -150.0 0 1 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 380.0 -180.0 0 0 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380.0 -150.0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=M9
l=0.8u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380.0 -270.0 0 1 {name=l37 sig_type=std_logic lab=p1}
C {lab_pin.sym} -420.0 -300.0 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -380.0 -330.0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380.0 -300.0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 1 {name=M10
l=0.8u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380.0 -270.0 0 0 {name=l41 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420.0 -300.0 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380.0 -330.0 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380.0 -300.0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {iopin.sym} -800 -300 0 0 {name=p45 lab=vdd}
C {iopin.sym} -800 -260 0 0 {name=p46 lab=vss}
C {ipin.sym} -800 -220 0 0 {name=p47 lab=inp}
C {ipin.sym} -800 -180 0 0 {name=p48 lab=inn}
C {opin.sym} -800 -140 0 0 {name=p49 lab=outp}
C {opin.sym} -800 -100 0 0 {name=p50 lab=outn}
C {ipin.sym} -800 -60 0 0 {name=p51 lab=vbp}
C {ipin.sym} -800 -20 0 0 {name=p52 lab=vcp}
C {ipin.sym} -800 20 0 0 {name=p53 lab=vcn}
C {ipin.sym} -800 60 0 0 {name=p54 lab=cmfb}
