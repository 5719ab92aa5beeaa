v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_bias: gate biases of the core and the CMFB from one reference current} -80 -520 0 0 0.4 0.4 {}
T {Drawn by ota/ota_sch.tcl from ota/ota_sizes.csv: do not edit.} -80 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1
l=4.5u
w=3.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=MB3
l=4u
w=1.215u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB2
l=4.5u
w=3.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=MB5
l=4u
w=37.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=MB6
l=1.6u
w=3.7u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB4
l=4.5u
w=3.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 0 {name=MB7
l=4u
w=1.215u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MB8
l=1.8u
w=1.705u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB9
l=0.9u
w=30.4u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -320 0 0 {name=MB10
l=4u
w=1.215u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB11
l=0.9u
w=30.4u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -80 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 80 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 420 -160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} 20 -260 1 0 {name=p5 lab=iref}
C {lab_wire.sym} 420 -220 3 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_wire.sym} 620 -80 3 0 {name=l7 sig_type=std_logic lab=nb}
C {opin.sym} 300 -160 0 0 {name=p8 lab=vbp}
C {opin.sym} 500 -80 0 0 {name=p9 lab=vcp}
C {opin.sym} 700 -240 0 0 {name=p10 lab=vcn}
C {opin.sym} 900 -160 0 0 {name=p11 lab=vbn}
N -20 -60 -20 0 {lab=iref}
N -20 -60 20 -60 {lab=iref}
N -80 -400 220 -400 {lab=vdd}
N -80 80 20 80 {lab=vss}
N 180 -290 220 -290 {lab=vbp}
N 180 -320 180 -290 {lab=vbp}
N 180 -60 180 0 {lab=iref}
N 180 -60 380 -60 {lab=iref}
N 20 -260 20 -60 {lab=iref}
N 20 -60 180 -60 {lab=iref}
N 20 -60 20 -30 {lab=iref}
N 20 0 20 30 {lab=vss}
N 20 30 20 80 {lab=vss}
N 20 80 220 80 {lab=vss}
N 220 -160 220 -30 {lab=vbp}
N 220 -160 300 -160 {lab=vbp}
N 220 -260 220 -160 {lab=vbp}
N 220 -260 580 -260 {lab=vbp}
N 220 -290 220 -260 {lab=vbp}
N 220 -350 220 -320 {lab=vdd}
N 220 -400 220 -350 {lab=vdd}
N 220 -400 420 -400 {lab=vdd}
N 220 0 220 30 {lab=vss}
N 220 30 220 80 {lab=vss}
N 220 80 420 80 {lab=vss}
N 380 -130 420 -130 {lab=vcp}
N 380 -160 380 -130 {lab=vcp}
N 380 -290 420 -290 {lab=pb}
N 380 -320 380 -290 {lab=pb}
N 380 -60 380 0 {lab=iref}
N 420 -130 420 -80 {lab=vcp}
N 420 -220 420 -190 {lab=pb}
N 420 -290 420 -220 {lab=pb}
N 420 -350 420 -320 {lab=vdd}
N 420 -400 420 -350 {lab=vdd}
N 420 -400 620 -400 {lab=vdd}
N 420 -80 420 -30 {lab=vcp}
N 420 -80 500 -80 {lab=vcp}
N 420 0 420 30 {lab=vss}
N 420 30 420 80 {lab=vss}
N 420 80 620 80 {lab=vss}
N 580 -190 580 -160 {lab=vcn}
N 580 -190 620 -190 {lab=vcn}
N 580 -260 780 -260 {lab=vbp}
N 580 -30 580 0 {lab=nb}
N 580 -30 620 -30 {lab=nb}
N 580 -320 580 -260 {lab=vbp}
N 620 -130 620 -80 {lab=nb}
N 620 -240 620 -190 {lab=vcn}
N 620 -240 700 -240 {lab=vcn}
N 620 -290 620 -240 {lab=vcn}
N 620 -350 620 -320 {lab=vdd}
N 620 -400 620 -350 {lab=vdd}
N 620 -400 820 -400 {lab=vdd}
N 620 -80 620 -30 {lab=nb}
N 620 0 620 30 {lab=vss}
N 620 30 620 80 {lab=vss}
N 620 80 820 80 {lab=vss}
N 780 -30 780 0 {lab=vbn}
N 780 -30 820 -30 {lab=vbn}
N 780 -320 780 -260 {lab=vbp}
N 820 -160 820 -30 {lab=vbn}
N 820 -160 900 -160 {lab=vbn}
N 820 -290 820 -160 {lab=vbn}
N 820 -350 820 -320 {lab=vdd}
N 820 -400 820 -350 {lab=vdd}
N 820 0 820 30 {lab=vss}
N 820 30 820 80 {lab=vss}
