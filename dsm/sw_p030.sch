v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_p030: PMOS switch (gate active low)} -160 -220 0 0 0.35 0.35 {}
T {drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv: do not edit} -160 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 3 1 {name=MP
l=0.4u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} -120 20 0 1 {name=p1 lab=a}
C {iopin.sym} 120 20 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -60 1 0 {name=p3 lab=c}
C {iopin.sym} 60 40 0 0 {name=p4 lab=vdd}
N -120 20 -30 20 {lab=a}
N 0 -60 0 -20 {lab=c}
N 0 20 0 40 {lab=vdd}
N 0 40 60 40 {lab=vdd}
N 30 20 120 20 {lab=b}
