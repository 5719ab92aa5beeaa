v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_ideal: STAND-IN for the clock generator (not a cell: ideal sources, bench use only)} -400 -400 0 0 0.4 0.4 {}
T {drawn by dsm/dsm_sch.tcl; phases on the clock plan (loop/loop_sizes.csv t_period, t_nov, t_early), edges clk_tr (dsm/dsm_sizes.csv)} -400 -370 0 0 0.25 0.25 {}
C {vsource.sym} -360 0 0 0 {name=Vphi1
value="pulse(\{vdd\} 0 \{t_period/2-t_nov-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2+t_nov-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} -360 -100 1 0 {name=p1 lab=phi1}
C {lab_pin.sym} -360 100 3 0 {name=l2 sig_type=std_logic lab=vss}
C {vsource.sym} -280 0 0 0 {name=Vphi1b
value="pulse(0 \{vdd\} \{t_period/2-t_nov-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2+t_nov-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} -280 -100 1 0 {name=p3 lab=phi1b}
C {lab_pin.sym} -280 100 3 0 {name=l4 sig_type=std_logic lab=vss}
C {vsource.sym} -200 0 0 0 {name=Vphi1e
value="pulse(\{vdd\} 0 \{t_period/2-t_nov-t_early-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2+t_nov+t_early-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} -200 -100 1 0 {name=p5 lab=phi1e}
C {lab_pin.sym} -200 100 3 0 {name=l6 sig_type=std_logic lab=vss}
C {vsource.sym} -120 0 0 0 {name=Vphi2
value="pulse(0 \{vdd\} \{t_period/2-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2-t_nov-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} -120 -100 1 0 {name=p7 lab=phi2}
C {lab_pin.sym} -120 100 3 0 {name=l8 sig_type=std_logic lab=vss}
C {vsource.sym} -40 0 0 0 {name=Vphi2b
value="pulse(\{vdd\} 0 \{t_period/2-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2-t_nov-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} -40 -100 1 0 {name=p9 lab=phi2b}
C {lab_pin.sym} -40 100 3 0 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} 40 0 0 0 {name=Vphi2e
value="pulse(0 \{vdd\} \{t_period/2-clk_tr/2\} \{clk_tr\} \{clk_tr\} \{t_period/2-t_nov-t_early-clk_tr\} \{t_period\})"
savecurrent=false
}
C {opin.sym} 40 -100 1 0 {name=p11 lab=phi2e}
C {lab_pin.sym} 40 100 3 0 {name=l12 sig_type=std_logic lab=vss}
C {bsource.sym} 120 0 0 0 {name=Bphi2d
VAR=V
FUNC="v(phi2,vss)*(v(dout,vss) > v(vdd,vss)/2 ? 1 : 0)"
}
C {opin.sym} 120 -100 1 0 {name=p13 lab=phi2d}
C {lab_pin.sym} 120 100 3 0 {name=l14 sig_type=std_logic lab=vss}
C {bsource.sym} 200 0 0 0 {name=Bphi2db
VAR=V
FUNC="v(phi2,vss)*(v(doutb,vss) > v(vdd,vss)/2 ? 1 : 0)"
}
C {opin.sym} 200 -100 1 0 {name=p15 lab=phi2db}
C {lab_pin.sym} 200 100 3 0 {name=l16 sig_type=std_logic lab=vss}
C {bsource.sym} 280 0 0 0 {name=Bphi2d_b
VAR=V
FUNC=v(vdd,vss)-v(phi2d,vss)
}
C {opin.sym} 280 -100 1 0 {name=p17 lab=phi2d_b}
C {lab_pin.sym} 280 100 3 0 {name=l18 sig_type=std_logic lab=vss}
C {bsource.sym} 360 0 0 0 {name=Bphi2db_b
VAR=V
FUNC=v(vdd,vss)-v(phi2db,vss)
}
C {opin.sym} 360 -100 1 0 {name=p19 lab=phi2db_b}
C {lab_pin.sym} 360 100 3 0 {name=l20 sig_type=std_logic lab=vss}
C {ipin.sym} -400 200 0 0 {name=p21 lab=clk}
C {ipin.sym} -400 240 0 0 {name=p22 lab=dout}
C {ipin.sym} -400 280 0 0 {name=p23 lab=doutb}
C {iopin.sym} -400 320 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p25 lab=vss}
N -120 -100 -120 -30 {lab=phi2}
N -120 30 -120 100 {lab=vss}
N -200 -100 -200 -30 {lab=phi1e}
N -200 30 -200 100 {lab=vss}
N -280 -100 -280 -30 {lab=phi1b}
N -280 30 -280 100 {lab=vss}
N -360 -100 -360 -30 {lab=phi1}
N -360 30 -360 100 {lab=vss}
N -40 -100 -40 -30 {lab=phi2b}
N -40 30 -40 100 {lab=vss}
N 120 -100 120 -30 {lab=phi2d}
N 120 30 120 100 {lab=vss}
N 200 -100 200 -30 {lab=phi2db}
N 200 30 200 100 {lab=vss}
N 280 -100 280 -30 {lab=phi2d_b}
N 280 30 280 100 {lab=vss}
N 360 -100 360 -30 {lab=phi2db_b}
N 360 30 360 100 {lab=vss}
N 40 -100 40 -30 {lab=phi2e}
N 40 30 40 100 {lab=vss}
