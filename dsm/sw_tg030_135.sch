v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_tg030_135: transmission gate} -160 -220 0 0 0.35 0.35 {}
T {drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv: do not edit} -160 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 1 0 {name=MN
l=0.45u
w=0.30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 3 0 {name=MP
l=0.4u
w=1.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} -120 0 0 1 {name=p1 lab=a}
C {iopin.sym} 120 0 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -140 1 0 {name=p3 lab=c}
C {iopin.sym} 60 -40 0 0 {name=p4 lab=vss}
C {ipin.sym} 0 140 3 0 {name=p5 lab=cb}
C {iopin.sym} 60 40 0 0 {name=p6 lab=vdd}
N -120 0 -30 0 {lab=a}
N -30 -60 -30 0 {lab=a}
N -30 0 -30 60 {lab=a}
N 0 -140 0 -100 {lab=c}
N 0 -40 60 -40 {lab=vss}
N 0 -60 0 -40 {lab=vss}
N 0 100 0 140 {lab=cb}
N 0 40 0 60 {lab=vdd}
N 0 40 60 40 {lab=vdd}
N 30 -60 30 0 {lab=b}
N 30 0 120 0 {lab=b}
N 30 0 30 60 {lab=b}
