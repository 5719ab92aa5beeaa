v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: the OTA: core, bias and switched-capacitor CMFB} -640 -300 0 0 0.4 0.4 {}
T {Drawn by ota/ota_sch.tcl from ota/ota_sizes.csv: do not edit.} -640 -270 0 0 0.3 0.3 {}
C {ota_bias.sym} -460 0 0 0 {name=xbias
}
C {ota_core.sym} 0 0 0 0 {name=xcore
}
C {ota_cmfb.sym} 0 340 0 0 {name=xcmfb
}
C {lab_wire.sym} -330 -60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -330 20 0 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -330 40 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -300 200 3 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 100 3 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 220 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -150 60 0 0 {name=l7 sig_type=std_logic lab=cmfb}
C {iopin.sym} -560 -160 0 1 {name=p8 lab=vdd}
C {iopin.sym} -560 520 0 1 {name=p9 lab=vss}
C {ipin.sym} -620 0 0 0 {name=p10 lab=iref}
C {ipin.sym} -200 -40 0 0 {name=p11 lab=inp}
C {ipin.sym} -200 -20 0 0 {name=p12 lab=inn}
C {opin.sym} 400 -20 0 0 {name=p13 lab=outp}
C {opin.sym} 300 20 0 0 {name=p14 lab=outn}
C {ipin.sym} -200 380 0 0 {name=p15 lab=vocm}
C {ipin.sym} 260 340 0 1 {name=p16 lab=phi1}
C {ipin.sym} 260 360 0 1 {name=p17 lab=phi1b}
C {ipin.sym} 260 380 0 1 {name=p18 lab=phi2}
C {ipin.sym} 260 400 0 1 {name=p19 lab=phi2b}
N -150 60 -100 60 {lab=cmfb}
N -200 -20 -100 -20 {lab=inn}
N -200 -40 -100 -40 {lab=inp}
N -200 300 -100 300 {lab=cmfb}
N -200 380 -100 380 {lab=vocm}
N -200 60 -150 60 {lab=cmfb}
N -200 60 -200 300 {lab=cmfb}
N -300 200 -300 340 {lab=vbn}
N -300 340 -100 340 {lab=vbn}
N -300 60 -300 200 {lab=vbn}
N -330 -60 -100 -60 {lab=vbp}
N -330 20 -100 20 {lab=vcp}
N -330 40 -100 40 {lab=vcn}
N -380 -60 -330 -60 {lab=vbp}
N -380 20 -330 20 {lab=vcp}
N -380 40 -330 40 {lab=vcn}
N -380 60 -300 60 {lab=vbn}
N -460 -160 -460 -100 {lab=vdd}
N -460 -160 0 -160 {lab=vdd}
N -460 100 -460 520 {lab=vss}
N -460 520 0 520 {lab=vss}
N -560 -160 -460 -160 {lab=vdd}
N -560 520 -460 520 {lab=vss}
N -620 0 -540 0 {lab=iref}
N 0 -160 0 -100 {lab=vdd}
N 0 460 0 520 {lab=vss}
N 100 -20 320 -20 {lab=outp}
N 100 20 140 20 {lab=outn}
N 100 260 140 260 {lab=outn}
N 100 280 320 280 {lab=outp}
N 100 340 260 340 {lab=phi1}
N 100 360 260 360 {lab=phi1b}
N 100 380 260 380 {lab=phi2}
N 100 400 260 400 {lab=phi2b}
N 140 20 140 260 {lab=outn}
N 140 20 300 20 {lab=outn}
N 320 -20 320 280 {lab=outp}
N 320 -20 400 -20 {lab=outp}
