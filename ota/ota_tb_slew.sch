v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=xota
}
C {vsource.sym} 100 -230 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} 100 -200 0 0 {name=l1 lab=0}
C {lab_wire.sym} 50 -260 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {isource.sym} -40 -210 0 1 {name=Iref
value="dc \{iref\}"
}
C {lab_wire.sym} -40 -170 3 0 {name=l3 sig_type=std_logic lab=iref}
C {vsource.sym} -500 500 0 0 {name=Vocm
value="dc \{vocm\}"
savecurrent=false
}
C {gnd.sym} -500 530 0 0 {name=l4 lab=0}
C {lab_wire.sym} -460 300 0 0 {name=l5 sig_type=std_logic lab=vocm}
C {vsource.sym} -420 500 0 0 {name=Vphi1
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} -420 530 0 0 {name=l6 lab=0}
C {lab_wire.sym} -380 320 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {vsource.sym} -340 500 0 0 {name=Vphi1b
value="dc 0"
savecurrent=false
}
C {gnd.sym} -340 530 0 0 {name=l8 lab=0}
C {lab_wire.sym} -300 340 0 0 {name=l9 sig_type=std_logic lab=phi1b}
C {vsource.sym} -260 500 0 0 {name=Vphi2
value="dc 0"
savecurrent=false
}
C {gnd.sym} -260 530 0 0 {name=l10 lab=0}
C {lab_wire.sym} -220 360 0 0 {name=l11 sig_type=std_logic lab=phi2}
C {vsource.sym} -180 500 0 0 {name=Vphi2b
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} -180 530 0 0 {name=l12 lab=0}
C {lab_wire.sym} -140 380 0 0 {name=l13 sig_type=std_logic lab=phi2b}
C {vsource.sym} 100 230 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {gnd.sym} 100 260 0 0 {name=l14 lab=0}
C {lab_wire.sym} 100 180 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 -80 0 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_wire.sym} 300 80 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_wire.sym} -160 -80 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_wire.sym} -160 80 0 0 {name=l19 sig_type=std_logic lab=inn}
C {capa.sym} 180 -50 0 0 {name=C2n
value=\{cs2\}
m=1
}
C {gnd.sym} 180 -20 0 0 {name=l20 lab=0}
C {capa.sym} 340 110 0 0 {name=C2p
value=\{cs2\}
m=1
}
C {gnd.sym} 340 140 0 0 {name=l21 lab=0}
C {capa.sym} 0 -340 1 0 {name=CIn
value=\{ci1\}
m=1
}
C {res.sym} 70 -440 1 0 {name=Rfn
value=1e12
m=1
}
C {lab_wire.sym} -5 -440 0 0 {name=l22 sig_type=std_logic lab=fn}
C {vsource.sym} -80 -440 1 0 {name=Vfn
value="dc \{vocm-vicm\}"
savecurrent=false
}
C {capa.sym} 0 -540 1 1 {name=CIp
value=\{ci1\}
m=1
}
C {res.sym} 90 -640 1 1 {name=Rfp
value=1e12
m=1
}
C {lab_wire.sym} 5 -640 0 0 {name=l23 sig_type=std_logic lab=fp}
C {vsource.sym} -80 -640 1 1 {name=Vfp
value="dc \{vocm-vicm\}"
savecurrent=false
}
C {capa.sym} -200 -50 2 1 {name=CSn
value=\{cs1\}
m=1
}
C {lab_wire.sym} -200 -20 0 0 {name=l24 sig_type=std_logic lab=sn}
C {vsource.sym} -200 10 0 0 {name=Vsn
value="dc 0 pulse(0 \{step1_max/2*ci1/cs1\} 0 100p 100p 1 2)"
savecurrent=false
}
C {gnd.sym} -200 40 0 0 {name=l25 lab=0}
C {capa.sym} -200 110 2 1 {name=CSp
value=\{cs1\}
m=1
}
C {lab_wire.sym} -200 140 0 0 {name=l26 sig_type=std_logic lab=sp}
C {vsource.sym} -200 170 0 0 {name=Vsp
value="dc 0 pulse(0 \{-step1_max/2*ci1/cs1\} 0 100p 100p 1 2)"
savecurrent=false
}
C {gnd.sym} -200 200 0 0 {name=l27 lab=0}
T {ota_tb_slew: the first integrator (cs1, ci1, cs2 load); Vsp/Vsn step at t=0 dump the loop's largest charge} -640 -800 0 0 0.4 0.4 {}
T {ota_bench.tcl adds a 1 Tohm DC path to the CMFB node for the operating point (the state the clocked CMFB keeps)} -640 -760 0 0 0.3 0.3 {}
N -100 160 -100 300 {lab=vocm}
N -140 380 60 380 {lab=phi2b}
N -160 -80 -140 -80 {lab=inp}
N -160 80 -140 80 {lab=inn}
N -180 380 -140 380 {lab=phi2b}
N -180 380 -180 470 {lab=phi2b}
N -20 160 -20 340 {lab=phi1b}
N -200 -80 -160 -80 {lab=inp}
N -200 80 -160 80 {lab=inn}
N -220 -340 -220 -80 {lab=inp}
N -220 -340 -30 -340 {lab=inp}
N -220 -440 -110 -440 {lab=inp}
N -220 -440 -220 -340 {lab=inp}
N -220 -80 -200 -80 {lab=inp}
N -220 360 20 360 {lab=phi2}
N -260 -540 -260 80 {lab=inn}
N -260 -540 -30 -540 {lab=inn}
N -260 -640 -110 -640 {lab=inn}
N -260 -640 -260 -540 {lab=inn}
N -260 360 -220 360 {lab=phi2}
N -260 360 -260 470 {lab=phi2}
N -260 80 -200 80 {lab=inn}
N -300 340 -20 340 {lab=phi1b}
N -340 340 -300 340 {lab=phi1b}
N -340 340 -340 470 {lab=phi1b}
N -380 320 -60 320 {lab=phi1}
N -40 -170 -40 -160 {lab=iref}
N -40 -180 -40 -170 {lab=iref}
N -40 -260 -40 -240 {lab=vdd}
N -40 -260 0 -260 {lab=vdd}
N -420 320 -380 320 {lab=phi1}
N -420 320 -420 470 {lab=phi1}
N -460 300 -100 300 {lab=vocm}
N -5 -440 40 -440 {lab=fn}
N -50 -440 -5 -440 {lab=fn}
N -50 -640 5 -640 {lab=fp}
N -500 300 -460 300 {lab=vocm}
N -500 300 -500 470 {lab=vocm}
N -60 160 -60 320 {lab=phi1}
N 0 -260 0 -160 {lab=vdd}
N 0 -260 50 -260 {lab=vdd}
N 100 -440 220 -440 {lab=outn}
N 100 160 100 180 {lab=vss}
N 100 180 100 200 {lab=vss}
N 120 -640 260 -640 {lab=outp}
N 140 -80 160 -80 {lab=outn}
N 140 80 260 80 {lab=outp}
N 160 -80 180 -80 {lab=outn}
N 180 -80 220 -80 {lab=outn}
N 20 160 20 360 {lab=phi2}
N 220 -340 220 -80 {lab=outn}
N 220 -440 220 -340 {lab=outn}
N 260 -540 260 80 {lab=outp}
N 260 -640 260 -540 {lab=outp}
N 260 80 300 80 {lab=outp}
N 30 -340 220 -340 {lab=outn}
N 30 -540 260 -540 {lab=outp}
N 300 80 340 80 {lab=outp}
N 5 -640 60 -640 {lab=fp}
N 50 -260 100 -260 {lab=vdd}
N 60 160 60 380 {lab=phi2b}
