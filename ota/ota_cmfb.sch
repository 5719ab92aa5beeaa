v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cmfb: switched-capacitor common-mode feedback (Castello), mirror symmetric about cmfb} -660 -640 0 0 0.4 0.4 {}
T {Drawn by ota/ota_sch.tcl from ota/ota_sizes.csv: do not edit.} -660 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -360 3 1 {name=MP1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -120 1 1 {name=MN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -360 1 0 {name=MP2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -120 3 0 {name=MN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -20 1 0 {name=MN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -20 3 1 {name=MN4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -400 -120 0 0 {name=CS1
model=cap_cmim
w=5.75e-6
l=5.75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -140 -120 0 0 {name=CC1
model=cap_cmim
w=14.6e-6
l=14.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -520 -340 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -140 1 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -340 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -140 1 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} -450 -240 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_wire.sym} -450 0 0 0 {name=l6 sig_type=std_logic lab=bp}
C {ipin.sym} -60 -240 0 1 {name=p7 lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -360 1 0 {name=MP5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -120 3 0 {name=MN5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -360 3 1 {name=MP6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -120 1 1 {name=MN6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -20 3 1 {name=MN7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -20 1 0 {name=MN8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 -120 0 1 {name=CS2
model=cap_cmim
w=5.75e-6
l=5.75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 140 -120 0 1 {name=CC2
model=cap_cmim
w=14.6e-6
l=14.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -340 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -140 1 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -340 3 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -140 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 450 -240 0 0 {name=l12 sig_type=std_logic lab=an}
C {lab_wire.sym} 450 0 0 0 {name=l13 sig_type=std_logic lab=bn}
C {ipin.sym} 60 -240 0 0 {name=p14 lab=outn}
C {opin.sym} 0 -60 3 0 {name=p15 lab=cmfb}
C {ipin.sym} -590 -70 0 0 {name=p16 lab=phi1}
C {lab_pin.sym} 590 -70 0 1 {name=l17 sig_type=std_logic lab=phi1}
C {ipin.sym} -200 -70 0 1 {name=p18 lab=phi2}
C {lab_pin.sym} 200 -70 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {ipin.sym} -600 -460 0 0 {name=p20 lab=phi1b}
C {ipin.sym} -420 -420 0 0 {name=p21 lab=phi2b}
C {iopin.sym} -560 100 0 1 {name=p22 lab=vss}
C {ipin.sym} -60 180 0 0 {name=p23 lab=vbn}
C {ipin.sym} -60 260 0 0 {name=p24 lab=vocm}
C {iopin.sym} -640 -520 0 1 {name=p25 lab=vdd}
N -140 -240 -140 -150 {lab=outp}
N -140 -240 -60 -240 {lab=outp}
N -140 -90 -140 0 {lab=cmfb}
N -140 0 0 0 {lab=cmfb}
N -250 -240 -140 -240 {lab=outp}
N -250 -240 -250 -140 {lab=outp}
N -250 -340 -250 -240 {lab=outp}
N -250 0 -140 0 {lab=cmfb}
N -280 -100 -280 -70 {lab=phi2}
N -280 -420 -280 -380 {lab=phi2b}
N -280 -420 280 -420 {lab=phi2b}
N -280 -70 -200 -70 {lab=phi2}
N -280 -70 -280 -40 {lab=phi2}
N -280 0 -280 100 {lab=vss}
N -280 100 280 100 {lab=vss}
N -310 -240 -310 -140 {lab=ap}
N -310 -340 -310 -240 {lab=ap}
N -400 -240 -310 -240 {lab=ap}
N -400 -240 -400 -150 {lab=ap}
N -400 -90 -400 0 {lab=bp}
N -400 0 -310 0 {lab=bp}
N -420 -420 -280 -420 {lab=phi2b}
N -450 -240 -400 -240 {lab=ap}
N -450 0 -400 0 {lab=bp}
N -490 -240 -450 -240 {lab=ap}
N -490 -240 -490 -140 {lab=ap}
N -490 -340 -490 -240 {lab=ap}
N -490 0 -450 0 {lab=bp}
N -520 -100 -520 -70 {lab=phi1}
N -520 -460 -520 -380 {lab=phi1b}
N -520 -460 520 -460 {lab=phi1b}
N -520 -70 -520 -40 {lab=phi1}
N -520 0 -520 100 {lab=vss}
N -520 100 -280 100 {lab=vss}
N -550 -240 -550 -140 {lab=vocm}
N -550 -340 -550 -240 {lab=vocm}
N -560 100 -520 100 {lab=vss}
N -590 -70 -520 -70 {lab=phi1}
N -60 180 0 180 {lab=vbn}
N -60 260 0 260 {lab=vocm}
N -600 -460 -520 -460 {lab=phi1b}
N -600 0 -550 0 {lab=vbn}
N -600 0 -600 140 {lab=vbn}
N -600 140 0 140 {lab=vbn}
N -640 -240 -550 -240 {lab=vocm}
N -640 -240 -640 220 {lab=vocm}
N -640 220 0 220 {lab=vocm}
N 0 -60 0 0 {lab=cmfb}
N 0 0 140 0 {lab=cmfb}
N 0 140 0 180 {lab=vbn}
N 0 140 600 140 {lab=vbn}
N 0 220 0 260 {lab=vocm}
N 0 220 640 220 {lab=vocm}
N 140 -240 140 -150 {lab=outn}
N 140 -240 250 -240 {lab=outn}
N 140 -90 140 0 {lab=cmfb}
N 140 0 250 0 {lab=cmfb}
N 200 -70 280 -70 {lab=phi2}
N 250 -240 250 -140 {lab=outn}
N 250 -340 250 -240 {lab=outn}
N 280 -100 280 -70 {lab=phi2}
N 280 -420 280 -380 {lab=phi2b}
N 280 -70 280 -40 {lab=phi2}
N 280 0 280 100 {lab=vss}
N 280 100 520 100 {lab=vss}
N 310 -240 310 -140 {lab=an}
N 310 -240 400 -240 {lab=an}
N 310 -340 310 -240 {lab=an}
N 310 0 400 0 {lab=bn}
N 400 -240 400 -150 {lab=an}
N 400 -240 450 -240 {lab=an}
N 400 -90 400 0 {lab=bn}
N 400 0 450 0 {lab=bn}
N 450 -240 490 -240 {lab=an}
N 450 0 490 0 {lab=bn}
N 490 -240 490 -140 {lab=an}
N 490 -340 490 -240 {lab=an}
N 520 -100 520 -70 {lab=phi1}
N 520 -460 520 -380 {lab=phi1b}
N 520 -70 520 -40 {lab=phi1}
N 520 -70 590 -70 {lab=phi1}
N 520 0 520 100 {lab=vss}
N 550 -240 550 -140 {lab=vocm}
N 550 -240 640 -240 {lab=vocm}
N 550 -340 550 -240 {lab=vocm}
N 550 0 600 0 {lab=vbn}
N 60 -240 140 -240 {lab=outn}
N 600 0 600 140 {lab=vbn}
N 640 -240 640 220 {lab=vocm}
