v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm_tb_ron: each switch cell's on-resistance over the node voltage vx (.dc of Vx), its far end vdelta above} -300 -300 0 0 0.4 0.4 {}
T {drawn by dsm/dsm_sch.tcl; run by dsm/dsm_ron.tcl at every corner, against the tables' estimate (dsm/dsm_size.tcl)} -300 -270 0 0 0.3 0.3 {}
C {sw_tg095_420.sym} 0 0 0 0 {name=Xsw_tg095_420
}
C {lab_pin.sym} 0 -20 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 20 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -20 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 20 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -30 0 0 0 {name=l5 sig_type=std_logic lab=vx}
C {vsource.sym} 80 60 0 0 {name=Vd_sw_tg095_420
value="dc \{vdelta\}"
savecurrent=false
}
C {lab_wire.sym} 55 0 0 0 {name=l6 sig_type=std_logic lab=b_sw_tg095_420}
C {lab_pin.sym} 80 90 3 0 {name=l7 sig_type=std_logic lab=vx}
C {sw_n030.sym} 240 0 0 0 {name=Xsw_n030
}
C {lab_pin.sym} 240 -20 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 20 3 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 0 0 0 {name=l10 sig_type=std_logic lab=vx}
C {vsource.sym} 320 60 0 0 {name=Vd_sw_n030
value="dc \{vdelta\}"
savecurrent=false
}
C {lab_wire.sym} 295 0 0 0 {name=l11 sig_type=std_logic lab=b_sw_n030}
C {lab_pin.sym} 320 90 3 0 {name=l12 sig_type=std_logic lab=vx}
C {sw_p060.sym} 480 0 0 0 {name=Xsw_p060
}
C {lab_pin.sym} 480 -20 1 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 20 3 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 0 0 0 {name=l15 sig_type=std_logic lab=vx}
C {vsource.sym} 560 60 0 0 {name=Vd_sw_p060
value="dc \{vdelta\}"
savecurrent=false
}
C {lab_wire.sym} 535 0 0 0 {name=l16 sig_type=std_logic lab=b_sw_p060}
C {lab_pin.sym} 560 90 3 0 {name=l17 sig_type=std_logic lab=vx}
C {sw_tg030_135.sym} 720 0 0 0 {name=Xsw_tg030_135
}
C {lab_pin.sym} 720 -20 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 20 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -20 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 20 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 0 0 0 {name=l22 sig_type=std_logic lab=vx}
C {vsource.sym} 800 60 0 0 {name=Vd_sw_tg030_135
value="dc \{vdelta\}"
savecurrent=false
}
C {lab_wire.sym} 775 0 0 0 {name=l23 sig_type=std_logic lab=b_sw_tg030_135}
C {lab_pin.sym} 800 90 3 0 {name=l24 sig_type=std_logic lab=vx}
C {sw_p030.sym} 960 0 0 0 {name=Xsw_p030
}
C {lab_pin.sym} 960 -20 1 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 20 3 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 0 0 0 {name=l27 sig_type=std_logic lab=vx}
C {vsource.sym} 1040 60 0 0 {name=Vd_sw_p030
value="dc \{vdelta\}"
savecurrent=false
}
C {lab_wire.sym} 1015 0 0 0 {name=l28 sig_type=std_logic lab=b_sw_p030}
C {lab_pin.sym} 1040 90 3 0 {name=l29 sig_type=std_logic lab=vx}
C {vsource.sym} -240 100 0 0 {name=Vx
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} -240 70 1 0 {name=l30 sig_type=std_logic lab=vx}
C {gnd.sym} -240 160 0 0 {name=l31 lab=0}
C {vsource.sym} -360 100 0 0 {name=Vdd
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} -360 70 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {gnd.sym} -360 160 0 0 {name=l33 lab=0}
C {vsource.sym} -480 100 0 0 {name=Vss
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} -480 70 1 0 {name=l34 sig_type=std_logic lab=vss}
C {gnd.sym} -480 160 0 0 {name=l35 lab=0}
N -240 130 -240 160 {lab=0}
N -360 130 -360 160 {lab=0}
N -480 130 -480 160 {lab=0}
N 1015 0 1040 0 {lab=b_sw_p030}
N 1040 0 1040 30 {lab=b_sw_p030}
N 270 0 295 0 {lab=b_sw_n030}
N 295 0 320 0 {lab=b_sw_n030}
N 30 0 55 0 {lab=b_sw_tg095_420}
N 320 0 320 30 {lab=b_sw_n030}
N 510 0 535 0 {lab=b_sw_p060}
N 535 0 560 0 {lab=b_sw_p060}
N 55 0 80 0 {lab=b_sw_tg095_420}
N 560 0 560 30 {lab=b_sw_p060}
N 750 0 775 0 {lab=b_sw_tg030_135}
N 775 0 800 0 {lab=b_sw_tg030_135}
N 80 0 80 30 {lab=b_sw_tg095_420}
N 800 0 800 30 {lab=b_sw_tg030_135}
N 990 0 1015 0 {lab=b_sw_p030}
