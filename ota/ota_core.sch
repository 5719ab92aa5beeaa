v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core: fully differential folded cascode, PMOS input} -480 -640 0 0 0.4 0.4 {}
T {Drawn by ota/ota_sch.tcl from ota/ota_sizes.csv: do not edit.} -480 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -440 0 1 {name=M9
l=4u
w=12.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -440 0 0 {name=M10
l=4u
w=12.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -300 0 1 {name=M7
l=1.6u
w=37.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=M8
l=1.6u
w=37.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -120 0 1 {name=M5
l=1.8u
w=17u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -120 0 0 {name=M6
l=1.8u
w=17u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 0 0 1 {name=M3
l=0.9u
w=453.1u
ng=46
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M4
l=0.9u
w=453.1u
ng=46
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -440 0 0 {name=M0
l=4u
w=12.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -190 0 0 {name=M1
l=1.6u
w=18.6u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -190 0 1 {name=M2
l=1.6u
w=18.6u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} -460 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -460 80 0 1 {name=p2 lab=vss}
C {lab_wire.sym} -380 -370 3 0 {name=l3 sig_type=std_logic lab=p1}
C {opin.sym} -460 -210 0 1 {name=p4 lab=outn}
C {lab_wire.sym} -220 -60 0 0 {name=l5 sig_type=std_logic lab=f1}
C {lab_wire.sym} 380 -370 3 0 {name=l6 sig_type=std_logic lab=p2}
C {opin.sym} 460 -210 0 0 {name=p7 lab=outp}
C {lab_wire.sym} 220 -60 0 0 {name=l8 sig_type=std_logic lab=f2}
C {lab_pin.sym} -380 -300 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -190 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -190 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} -60 -250 0 0 {name=l15 sig_type=std_logic lab=tail}
C {ipin.sym} -260 -400 1 0 {name=p16 lab=vbp}
C {ipin.sym} -260 -330 1 0 {name=p17 lab=vcp}
C {ipin.sym} -260 -150 1 0 {name=p18 lab=vcn}
C {iopin.sym} -260 -30 3 0 {name=p19 lab=cmfb}
C {ipin.sym} -220 -190 0 0 {name=p20 lab=inp}
C {ipin.sym} 220 -190 0 1 {name=p21 lab=inn}
N -120 -160 -120 -60 {lab=f1}
N -120 -250 -120 -220 {lab=tail}
N -120 -250 -60 -250 {lab=tail}
N -220 -190 -160 -190 {lab=inp}
N -220 -60 -120 -60 {lab=f1}
N -260 -120 340 -120 {lab=vcn}
N -260 -150 -260 -120 {lab=vcn}
N -260 -30 -260 0 {lab=cmfb}
N -260 -300 340 -300 {lab=vcp}
N -260 -330 -260 -300 {lab=vcp}
N -260 -370 -40 -370 {lab=vbp}
N -260 -400 -260 -370 {lab=vbp}
N -260 0 340 0 {lab=cmfb}
N -340 -120 -260 -120 {lab=vcn}
N -340 -300 -260 -300 {lab=vcp}
N -340 -370 -260 -370 {lab=vbp}
N -340 -440 -340 -370 {lab=vbp}
N -340 0 -260 0 {lab=cmfb}
N -380 -210 -380 -150 {lab=outn}
N -380 -270 -380 -210 {lab=outn}
N -380 -370 -380 -330 {lab=p1}
N -380 -410 -380 -370 {lab=p1}
N -380 -470 -380 -440 {lab=vdd}
N -380 -520 -380 -470 {lab=vdd}
N -380 -520 0 -520 {lab=vdd}
N -380 -60 -220 -60 {lab=f1}
N -380 -60 -380 -30 {lab=f1}
N -380 -90 -380 -60 {lab=f1}
N -380 0 -380 30 {lab=vss}
N -380 30 -380 80 {lab=vss}
N -380 80 380 80 {lab=vss}
N -40 -370 340 -370 {lab=vbp}
N -40 -440 -40 -370 {lab=vbp}
N -460 -210 -380 -210 {lab=outn}
N -460 -520 -380 -520 {lab=vdd}
N -460 80 -380 80 {lab=vss}
N -60 -250 0 -250 {lab=tail}
N 0 -250 120 -250 {lab=tail}
N 0 -410 0 -250 {lab=tail}
N 0 -470 0 -440 {lab=vdd}
N 0 -520 0 -470 {lab=vdd}
N 0 -520 380 -520 {lab=vdd}
N 120 -160 120 -60 {lab=f2}
N 120 -250 120 -220 {lab=tail}
N 120 -60 220 -60 {lab=f2}
N 160 -190 220 -190 {lab=inn}
N 220 -60 380 -60 {lab=f2}
N 340 -440 340 -370 {lab=vbp}
N 380 -210 380 -150 {lab=outp}
N 380 -210 460 -210 {lab=outp}
N 380 -270 380 -210 {lab=outp}
N 380 -370 380 -330 {lab=p2}
N 380 -410 380 -370 {lab=p2}
N 380 -470 380 -440 {lab=vdd}
N 380 -520 380 -470 {lab=vdd}
N 380 -60 380 -30 {lab=f2}
N 380 -90 380 -60 {lab=f2}
N 380 0 380 30 {lab=vss}
N 380 30 380 80 {lab=vss}
