v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm_tb_tran: the transistor modulator with supplies, references through the package (ref_r, ref_l), clock and a differential sine} -560 -340 0 0 0.4 0.4 {}
T {values are parameters written by dsm/dsm_run.tcl; qdd and qref integrate the supply's and the references' current (1 F: 1 V is 1 C)} -560 -310 0 0 0.3 0.3 {}
C {dsm.sym} 200 0 0 0 {name=xdut
}
C {vsource.sym} -560 240 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {gnd.sym} -560 300 0 0 {name=l1 lab=0}
C {vsource.sym} -380 240 0 0 {name=Vcm
value="dc \{vcm\}"
savecurrent=false
}
C {gnd.sym} -380 300 0 0 {name=l2 lab=0}
C {vsource.sym} -220 240 0 0 {name=Vclk
value="pulse(\{vdd\} 0 \{beh_clk_td\} \{beh_clk_tr\} \{beh_clk_tr\} \{beh_clk_pw\} \{t_period\})"
savecurrent=false
}
C {gnd.sym} -220 300 0 0 {name=l3 lab=0}
C {vsource.sym} 60 240 0 0 {name=Vicm
value="dc \{vicm\}"
savecurrent=false
}
C {gnd.sym} 60 300 0 0 {name=l4 lab=0}
C {vsource.sym} 340 240 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {gnd.sym} 340 300 0 0 {name=l5 lab=0}
C {vsource.sym} 560 240 0 0 {name=Vrefn
value="dc \{vcm-vref/2\}"
savecurrent=false
}
C {gnd.sym} 560 300 0 0 {name=l6 lab=0}
C {vsource.sym} 760 240 0 0 {name=Vrefp
value="dc \{vcm+vref/2\}"
savecurrent=false
}
C {gnd.sym} 760 300 0 0 {name=l7 lab=0}
C {ammeter.sym} -560 120 2 0 {name=Vmdd
}
C {res.sym} 760 140 0 0 {name=Rrefp
value=\{ref_r\}
m=1
}
C {ind.sym} 760 60 0 0 {name=Lrefp
value=\{ref_l\}
m=1
}
C {ammeter.sym} 760 -10 2 0 {name=Vmp
}
C {res.sym} 560 140 0 0 {name=Rrefn
value=\{ref_r\}
m=1
}
C {ind.sym} 560 60 0 0 {name=Lrefn
value=\{ref_l\}
m=1
}
C {ammeter.sym} 560 -10 2 0 {name=Vmn
}
C {vsource.sym} -460 -120 0 0 {name=Vinp
value="sin(0 \{beh_amp/2\} \{beh_fin\} 0 0 0)"
savecurrent=false
}
C {vsource.sym} -260 -120 0 0 {name=Vinn
value="sin(0 \{-beh_amp/2\} \{beh_fin\} 0 0 0)"
savecurrent=false
}
C {isource.sym} 440 150 2 0 {name=Iref
value=\{beh_iref\}
}
C {lab_pin.sym} 440 180 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {opin.sym} 500 20 0 0 {name=p9 lab=dout}
C {lab_wire.sym} -220 100 3 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_wire.sym} -170 -160 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_wire.sym} -300 -180 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_wire.sym} 390 60 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_wire.sym} -420 20 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -100 -220 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -560 180 3 0 {name=l16 sig_type=std_logic lab=vdd_s}
C {lab_wire.sym} 100 130 0 0 {name=l17 sig_type=std_logic lab=vicm}
C {lab_wire.sym} 270 160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 100 3 0 {name=l19 sig_type=std_logic lab=refn_l}
C {lab_wire.sym} 560 25 3 0 {name=l20 sig_type=std_logic lab=refn_m}
C {lab_wire.sym} 410 -20 0 0 {name=l21 sig_type=std_logic lab=vrefn}
C {lab_wire.sym} 560 190 3 0 {name=l22 sig_type=std_logic lab=vrefn_s}
C {lab_wire.sym} 760 100 3 0 {name=l23 sig_type=std_logic lab=refp_l}
C {lab_wire.sym} 760 25 3 0 {name=l24 sig_type=std_logic lab=refp_m}
C {lab_wire.sym} 500 -60 0 0 {name=l25 sig_type=std_logic lab=vrefp}
C {lab_wire.sym} 760 190 3 0 {name=l26 sig_type=std_logic lab=vrefp_s}
C {code_shown.sym} -560 400 0 0 {name=meters only_toplevel=false value="* charge of the supply and of each reference (1 V = 1 C), exact at every step
Fqdd 0 qdd Vmdd 1
Cqdd qdd 0 1
Bqdd qdd 0 I=(time > 0 ? 0 : 1)*v(qdd)
Fqrefp 0 qrefp Vmp 1
Cqrefp qrefp 0 1
Bqrefp qrefp 0 I=(time > 0 ? 0 : 1)*v(qrefp)
Fqrefn 0 qrefn Vmn 1
Cqrefn qrefn 0 1
Bqrefn qrefn 0 I=(time > 0 ? 0 : 1)*v(qrefn)"}
N -100 -220 200 -220 {lab=vdd}
N -170 -160 -80 -160 {lab=inn}
N -220 100 -220 210 {lab=clk}
N -220 270 -220 300 {lab=0}
N -220 60 -220 100 {lab=clk}
N -220 60 60 60 {lab=clk}
N -260 -160 -170 -160 {lab=inn}
N -260 -160 -260 -150 {lab=inn}
N -260 -90 -260 20 {lab=vcm}
N -260 20 60 20 {lab=vcm}
N -300 -180 -40 -180 {lab=inp}
N -380 20 -260 20 {lab=vcm}
N -380 20 -380 210 {lab=vcm}
N -380 270 -380 300 {lab=0}
N -40 -180 -40 -60 {lab=inp}
N -40 -60 60 -60 {lab=inp}
N -420 20 -380 20 {lab=vcm}
N -460 -180 -300 -180 {lab=inp}
N -460 -180 -460 -150 {lab=inp}
N -460 -90 -460 20 {lab=vcm}
N -460 20 -420 20 {lab=vcm}
N -560 -220 -100 -220 {lab=vdd}
N -560 -220 -560 90 {lab=vdd}
N -560 150 -560 180 {lab=vdd_s}
N -560 180 -560 210 {lab=vdd_s}
N -560 270 -560 300 {lab=0}
N -80 -160 -80 -20 {lab=inn}
N -80 -20 60 -20 {lab=inn}
N 100 130 140 130 {lab=vicm}
N 140 100 140 130 {lab=vicm}
N 200 -220 200 -100 {lab=vdd}
N 200 100 200 160 {lab=vss}
N 200 160 270 160 {lab=vss}
N 270 160 340 160 {lab=vss}
N 340 -20 410 -20 {lab=vrefn}
N 340 -60 500 -60 {lab=vrefp}
N 340 160 340 210 {lab=vss}
N 340 20 500 20 {lab=dout}
N 340 270 340 300 {lab=0}
N 340 60 390 60 {lab=iref}
N 390 60 440 60 {lab=iref}
N 410 -20 480 -20 {lab=vrefn}
N 440 60 440 120 {lab=iref}
N 480 -40 480 -20 {lab=vrefn}
N 480 -40 560 -40 {lab=vrefn}
N 500 -60 760 -60 {lab=vrefp}
N 560 100 560 110 {lab=refn_l}
N 560 170 560 190 {lab=vrefn_s}
N 560 190 560 210 {lab=vrefn_s}
N 560 20 560 25 {lab=refn_m}
N 560 25 560 30 {lab=refn_m}
N 560 270 560 300 {lab=0}
N 560 90 560 100 {lab=refn_l}
N 60 130 100 130 {lab=vicm}
N 60 130 60 210 {lab=vicm}
N 60 270 60 300 {lab=0}
N 760 -60 760 -40 {lab=vrefp}
N 760 100 760 110 {lab=refp_l}
N 760 170 760 190 {lab=vrefp_s}
N 760 190 760 210 {lab=vrefp_s}
N 760 20 760 25 {lab=refp_m}
N 760 25 760 30 {lab=refp_m}
N 760 270 760 300 {lab=0}
N 760 90 760 100 {lab=refp_l}
