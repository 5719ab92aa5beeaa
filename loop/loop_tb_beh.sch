v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_tb_beh: the behavioural modulator with its supplies, references, clock and a differential sine around vcm} -540 -320 0 0 0.45 0.45 {}
T {values are parameters written by loop/beh_run.tcl (beh_amp: differential peak, beh_fin: tone, beh_clk_*: clock edges)} -540 -290 0 0 0.3 0.3 {}
C {dsm_beh.sym} 200 0 0 0 {name=xdut
}
C {vsource.sym} -540 200 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} -540 170 1 0 {name=l0 sig_type=std_logic lab=vdd}
C {gnd.sym} -540 260 0 0 {name=gVdd
}
C {vsource.sym} -340 200 0 0 {name=Vcm
value="dc \{vcm\}"
savecurrent=false
}
C {lab_pin.sym} -340 170 1 0 {name=l1 sig_type=std_logic lab=vcm}
C {gnd.sym} -340 260 0 0 {name=gVcm
}
C {vsource.sym} 300 200 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} 300 170 1 0 {name=l2 sig_type=std_logic lab=vss}
C {gnd.sym} 300 260 0 0 {name=gVss
}
C {vsource.sym} 560 200 0 0 {name=Vrefn
value="dc \{vcm-vref/2\}"
savecurrent=false
}
C {lab_pin.sym} 560 170 1 0 {name=l3 sig_type=std_logic lab=vrefn}
C {gnd.sym} 560 260 0 0 {name=gVrefn
}
C {vsource.sym} 660 200 0 0 {name=Vrefp
value="dc \{vcm+vref/2\}"
savecurrent=false
}
C {lab_pin.sym} 660 170 1 0 {name=l4 sig_type=std_logic lab=vrefp}
C {gnd.sym} 660 260 0 0 {name=gVrefp
}
C {vsource.sym} 60 200 0 0 {name=Vicm
value="dc \{vicm\}"
savecurrent=false
}
C {lab_pin.sym} 60 170 1 0 {name=l5 sig_type=std_logic lab=vicm}
C {gnd.sym} 60 260 0 0 {name=gVicm
}
C {vsource.sym} -120 200 0 0 {name=Vclk
value="pulse(\{vdd\} 0 \{beh_clk_td\} \{beh_clk_tr\} \{beh_clk_tr\} \{beh_clk_pw\} \{t_period\})"
savecurrent=false
}
C {lab_pin.sym} -120 170 1 0 {name=l6 sig_type=std_logic lab=clk}
C {gnd.sym} -120 260 0 0 {name=gVclk
}
C {vsource.sym} -420 -110 0 0 {name=Vinp
value="sin(0 \{beh_amp/2\} \{beh_fin\} 0 0 0)"
savecurrent=false
}
C {vsource.sym} -200 -110 0 0 {name=Vinn
value="sin(0 \{-beh_amp/2\} \{beh_fin\} 0 0 0)"
savecurrent=false
}
C {lab_pin.sym} -420 -140 1 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -140 1 0 {name=l8 sig_type=std_logic lab=inn}
C {isource.sym} 420 150 2 0 {name=Iref
value=\{beh_iref\}
}
C {lab_pin.sym} 420 180 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 120 1 0 {name=l10 sig_type=std_logic lab=iref}
C {opin.sym} 500 20 0 0 {name=p11 lab=dout}
N -120 60 60 60 {}
N -120 230 -120 260 {}
N -120 60 -120 170 {}
N -200 -150 -80 -150 {}
N -200 20 60 20 {}
N -200 -150 -200 -140 {}
N -200 -80 -200 20 {}
N -340 20 -200 20 {}
N -340 20 -340 170 {}
N -340 230 -340 260 {}
N -40 -170 -40 -60 {}
N -40 -60 60 -60 {}
N -420 -170 -40 -170 {}
N -420 20 -340 20 {}
N -420 -170 -420 -140 {}
N -420 -80 -420 20 {}
N -540 -200 200 -200 {}
N -540 -200 -540 170 {}
N -540 230 -540 260 {}
N -80 -150 -80 -20 {}
N -80 -20 60 -20 {}
N 140 100 140 130 {}
N 200 -200 200 -100 {}
N 200 140 300 140 {}
N 200 100 200 140 {}
N 300 140 300 170 {}
N 300 230 300 260 {}
N 340 -20 560 -20 {}
N 340 -60 660 -60 {}
N 340 20 500 20 {}
N 340 60 420 60 {}
N 420 60 420 120 {}
N 560 -20 560 170 {}
N 560 230 560 260 {}
N 60 130 140 130 {}
N 60 130 60 170 {}
N 60 230 60 260 {}
N 660 -60 660 170 {}
N 660 230 660 260 {}
