v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota_bias.sym} -460 0 0 0 {name=xbias
}
C {ota_core.sym} 0 0 0 0 {name=xcore
}
C {ota_cmfb.sym} 0 500 0 0 {name=xcmfb
}
C {lab_wire.sym} -330 -60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -330 20 0 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -330 40 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -300 200 3 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 100 3 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 380 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -150 460 0 0 {name=l7 sig_type=std_logic lab=cmfba}
C {lab_wire.sym} -170 60 0 0 {name=l8 sig_type=std_logic lab=cmfbb}
C {vsource.sym} -700 -130 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} -700 -100 0 0 {name=l9 lab=0}
C {isource.sym} -540 -60 0 1 {name=Iref
value="dc \{iref\}"
}
C {lab_wire.sym} -540 -15 3 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_wire.sym} -230 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -230 680 0 0 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -700 710 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {gnd.sym} -700 740 0 0 {name=l13 lab=0}
C {vsource.sym} -200 110 2 1 {name=Vcmp
value="dc 0"
savecurrent=false
}
C {isource.sym} -140 90 2 1 {name=Icmp
value="dc 0"
}
C {gnd.sym} -140 120 0 0 {name=l14 lab=0}
C {res.sym} -150 250 0 0 {name=Rhold
value=1e12
m=1
}
C {bsource.sym} -150 340 0 0 {name=Bhold
VAR=V
FUNC=v(vbn)+(v(outp)+v(outn))/2-v(vocm)
m=1
}
C {gnd.sym} -150 370 0 0 {name=l15 lab=0}
C {lab_wire.sym} -150 295 3 0 {name=l16 sig_type=std_logic lab=hold}
C {vsource.sym} -200 570 0 0 {name=Vocm
value="dc \{vocm\}"
savecurrent=false
}
C {gnd.sym} -200 600 0 0 {name=l17 lab=0}
C {lab_wire.sym} -150 540 0 0 {name=l18 sig_type=std_logic lab=vocm}
C {vsource.sym} 200 650 0 0 {name=Vphi2b
value="dc 0"
savecurrent=false
}
C {gnd.sym} 200 680 0 0 {name=l19 lab=0}
C {lab_wire.sym} 150 560 0 0 {name=l20 sig_type=std_logic lab=phi2b}
C {vsource.sym} 280 650 0 0 {name=Vphi2
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} 280 680 0 0 {name=l21 lab=0}
C {lab_wire.sym} 150 540 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {vsource.sym} 360 650 0 0 {name=Vphi1b
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} 360 680 0 0 {name=l23 lab=0}
C {lab_wire.sym} 150 520 0 0 {name=l24 sig_type=std_logic lab=phi1b}
C {vsource.sym} 440 650 0 0 {name=Vphi1
value="dc 0"
savecurrent=false
}
C {gnd.sym} 440 680 0 0 {name=l25 lab=0}
C {lab_wire.sym} 150 500 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {lab_wire.sym} 220 -20 0 0 {name=l27 sig_type=std_logic lab=outp}
C {capa.sym} 440 10 0 0 {name=CLp
value=\{cl\}
m=1
}
C {gnd.sym} 440 40 0 0 {name=l28 lab=0}
C {vsource.sym} 560 10 2 1 {name=Vpp
value="dc \{vicm-vocm\}"
savecurrent=false
}
C {lab_pin.sym} 560 40 3 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_wire.sym} 170 20 0 0 {name=l30 sig_type=std_logic lab=outn}
C {capa.sym} 240 50 0 0 {name=CLn
value=\{cl\}
m=1
}
C {gnd.sym} 240 80 0 0 {name=l31 lab=0}
C {vsource.sym} 200 130 2 1 {name=Vpn
value="dc \{vicm-vocm\}"
savecurrent=false
}
C {lab_pin.sym} 200 160 3 0 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -40 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -20 0 0 {name=l34 sig_type=std_logic lab=inn}
T {ota_tb_cmloop: the CMFB loop gain, a Middlebrook probe (Vcmp/Icmp) between the CMFB's output and the sinks; phase 2 held} -640 -320 0 0 0.4 0.4 {}
N -140 60 -100 60 {lab=cmfbb}
N -150 280 -150 295 {lab=hold}
N -150 295 -150 310 {lab=hold}
N -150 460 -100 460 {lab=cmfba}
N -150 540 -100 540 {lab=vocm}
N -170 60 -140 60 {lab=cmfbb}
N -200 -20 -100 -20 {lab=inn}
N -200 -40 -100 -40 {lab=inp}
N -200 140 -200 220 {lab=cmfba}
N -200 220 -150 220 {lab=cmfba}
N -200 220 -200 460 {lab=cmfba}
N -200 460 -150 460 {lab=cmfba}
N -200 540 -150 540 {lab=vocm}
N -200 60 -170 60 {lab=cmfbb}
N -200 60 -200 80 {lab=cmfbb}
N -230 -160 0 -160 {lab=vdd}
N -230 680 0 680 {lab=vss}
N -300 200 -300 500 {lab=vbn}
N -300 500 -100 500 {lab=vbn}
N -300 60 -300 200 {lab=vbn}
N -330 -60 -100 -60 {lab=vbp}
N -330 20 -100 20 {lab=vcp}
N -330 40 -100 40 {lab=vcn}
N -380 -60 -330 -60 {lab=vbp}
N -380 20 -330 20 {lab=vcp}
N -380 40 -330 40 {lab=vcn}
N -380 60 -300 60 {lab=vbn}
N -460 -160 -230 -160 {lab=vdd}
N -460 -160 -460 -100 {lab=vdd}
N -460 100 -460 680 {lab=vss}
N -460 680 -230 680 {lab=vss}
N -540 -15 -540 0 {lab=iref}
N -540 -160 -460 -160 {lab=vdd}
N -540 -160 -540 -90 {lab=vdd}
N -540 -30 -540 -15 {lab=iref}
N -700 -160 -540 -160 {lab=vdd}
N -700 680 -460 680 {lab=vss}
N 0 -160 0 -100 {lab=vdd}
N 0 620 0 680 {lab=vss}
N 100 -20 220 -20 {lab=outp}
N 100 20 140 20 {lab=outn}
N 100 420 140 420 {lab=outn}
N 100 440 320 440 {lab=outp}
N 100 500 150 500 {lab=phi1}
N 100 520 150 520 {lab=phi1b}
N 100 540 150 540 {lab=phi2}
N 100 560 150 560 {lab=phi2b}
N 140 20 140 420 {lab=outn}
N 140 20 170 20 {lab=outn}
N 150 500 440 500 {lab=phi1}
N 150 520 360 520 {lab=phi1b}
N 150 540 280 540 {lab=phi2}
N 150 560 200 560 {lab=phi2b}
N 170 20 200 20 {lab=outn}
N 200 20 200 100 {lab=outn}
N 200 20 240 20 {lab=outn}
N 200 560 200 620 {lab=phi2b}
N 220 -20 320 -20 {lab=outp}
N 280 540 280 620 {lab=phi2}
N 320 -20 320 440 {lab=outp}
N 320 -20 440 -20 {lab=outp}
N 360 520 360 620 {lab=phi1b}
N 440 -20 560 -20 {lab=outp}
N 440 500 440 620 {lab=phi1}
