v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_tb_slew: integrator cs1/ci1 with cs2 load; step source dumps the largest charge at t=0} -600 -700 0 0 0.4 0.4 {}
C {vsource.sym} -600 -500 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} -600.0 -530.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600.0 -470.0 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -500 -500 0 0 {name=Vddb
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} -500.0 -530.0 0 0 {name=l3 sig_type=std_logic lab=vddb}
C {lab_pin.sym} -500.0 -470.0 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -400 -500 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} -400.0 -530.0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400.0 -470.0 0 0 {name=l6 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MB9
l=\{l_m9\}
w=\{w_m9\}
ng=\{nf_m9\}
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180.0 -470.0 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -220.0 -500.0 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180.0 -530.0 0 1 {name=l9 sig_type=std_logic lab=vddb}
C {lab_pin.sym} -180.0 -500.0 0 1 {name=l10 sig_type=std_logic lab=vddb}
C {isource.sym} -180 -400 0 0 {name=IB9
value="dc \{i2\}"
}
C {lab_pin.sym} -180.0 -430.0 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180.0 -370.0 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} 0 -600 0 0 {name=VMP
value="dc \{vmp\}"
savecurrent=false
}
C {lab_pin.sym} 0.0 -630.0 0 0 {name=l13 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 0.0 -570.0 0 0 {name=l14 sig_type=std_logic lab=sp7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MB7
l=\{l_m7\}
w=\{w_m7\}
ng=\{nf_m7\}
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20.0 -470.0 0 1 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20.0 -500.0 0 0 {name=l16 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20.0 -530.0 0 1 {name=l17 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 20.0 -500.0 0 1 {name=l18 sig_type=std_logic lab=vddb}
C {isource.sym} 20 -400 0 0 {name=IB7
value="dc \{i2\}"
}
C {lab_pin.sym} 20.0 -430.0 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20.0 -370.0 0 0 {name=l20 sig_type=std_logic lab=0}
C {isource.sym} 200 -600 0 0 {name=IB5
value="dc \{i2\}"
}
C {lab_pin.sym} 200.0 -630.0 0 0 {name=l21 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 200.0 -570.0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MB5
l=\{l_m5\}
w=\{w_m5\}
ng=\{nf_m5\}
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220.0 -530.0 0 1 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 180.0 -500.0 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220.0 -470.0 0 1 {name=l25 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 220.0 -500.0 0 1 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} 220 -400 0 0 {name=VMN
value="dc \{vmn\}"
savecurrent=false
}
C {lab_pin.sym} 220.0 -430.0 0 0 {name=l27 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 220.0 -370.0 0 0 {name=l28 sig_type=std_logic lab=0}
C {isource.sym} 400 -600 0 0 {name=IB3
value="dc \{i3\}"
}
C {lab_pin.sym} 400.0 -630.0 0 0 {name=l29 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 400.0 -570.0 0 0 {name=l30 sig_type=std_logic lab=nb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -500 0 0 {name=MB3
l=\{l_m3\}
w=\{w_m3\}
ng=\{nf_m3\}
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420.0 -530.0 0 1 {name=l31 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 380.0 -500.0 0 0 {name=l32 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 420.0 -470.0 0 1 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 420.0 -500.0 0 1 {name=l34 sig_type=std_logic lab=0}
C {bsource.sym} 600 -500 0 0 {name=Bcm
VAR=V
FUNC=v(nb0)+\{kcm\}*((v(outp)+v(outn))/2-\{vocm\})
m=1
}
C {lab_pin.sym} 600.0 -530.0 0 0 {name=l35 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 600.0 -470.0 0 0 {name=l36 sig_type=std_logic lab=0}
C {ota.sym} 0 0 0 0 {name=xota
spiceprefix=X
}
C {lab_pin.sym} 0.0 -100.0 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0.0 100.0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100.0 -40.0 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100.0 -20.0 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100.0 -20.0 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100.0 20.0 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100.0 -60.0 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100.0 20.0 0 0 {name=l44 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -100.0 40.0 0 0 {name=l45 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -100.0 60.0 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {capa.sym} 300 100 0 0 {name=C2p
value=\{cs2\}
m=1
}
C {lab_pin.sym} 300.0 70.0 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300.0 130.0 0 0 {name=l48 sig_type=std_logic lab=0}
C {capa.sym} 400 100 0 0 {name=C2n
value=\{cs2\}
m=1
}
C {lab_pin.sym} 400.0 70.0 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400.0 130.0 0 0 {name=l50 sig_type=std_logic lab=0}
C {capa.sym} -400 200 0 0 {name=CIp
value=\{ci1\}
m=1
}
C {lab_pin.sym} -400.0 170.0 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} -400.0 230.0 0 0 {name=l52 sig_type=std_logic lab=inn}
C {capa.sym} -300 200 0 0 {name=CIn
value=\{ci1\}
m=1
}
C {lab_pin.sym} -300.0 170.0 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} -300.0 230.0 0 0 {name=l54 sig_type=std_logic lab=inp}
C {capa.sym} -200 200 0 0 {name=CSp
value=\{cs1\}
m=1
}
C {lab_pin.sym} -200.0 170.0 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} -200.0 230.0 0 0 {name=l56 sig_type=std_logic lab=inn}
C {capa.sym} -100 200 0 0 {name=CSn
value=\{cs1\}
m=1
}
C {lab_pin.sym} -100.0 170.0 0 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} -100.0 230.0 0 0 {name=l58 sig_type=std_logic lab=inp}
C {vsource.sym} -200 350 0 0 {name=Vsp
value="dc 0 pulse(0 \{-step1_max/2*ci1/cs1\} 0 100p 100p 1 2)"
savecurrent=false
}
C {lab_pin.sym} -200.0 320.0 0 0 {name=l59 sig_type=std_logic lab=sp}
C {lab_pin.sym} -200.0 380.0 0 0 {name=l60 sig_type=std_logic lab=0}
C {vsource.sym} -100 350 0 0 {name=Vsn
value="dc 0 pulse(0 \{step1_max/2*ci1/cs1\} 0 100p 100p 1 2)"
savecurrent=false
}
C {lab_pin.sym} -100.0 320.0 0 0 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} -100.0 380.0 0 0 {name=l62 sig_type=std_logic lab=0}
C {res.sym} -400 450 0 0 {name=Rfp
value=1e12
m=1
}
C {lab_pin.sym} -400.0 420.0 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} -400.0 480.0 0 0 {name=l64 sig_type=std_logic lab=fp}
C {vsource.sym} -300 450 0 0 {name=Vfp
value="dc \{vocm-vicm\}"
savecurrent=false
}
C {lab_pin.sym} -300.0 420.0 0 0 {name=l65 sig_type=std_logic lab=fp}
C {lab_pin.sym} -300.0 480.0 0 0 {name=l66 sig_type=std_logic lab=inn}
C {res.sym} -200 450 0 0 {name=Rfn
value=1e12
m=1
}
C {lab_pin.sym} -200.0 420.0 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} -200.0 480.0 0 0 {name=l68 sig_type=std_logic lab=fn}
C {vsource.sym} -100 450 0 0 {name=Vfn
value="dc \{vocm-vicm\}"
savecurrent=false
}
C {lab_pin.sym} -100.0 420.0 0 0 {name=l69 sig_type=std_logic lab=fn}
C {lab_pin.sym} -100.0 480.0 0 0 {name=l70 sig_type=std_logic lab=inp}
