v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_n030: NMOS switch} -160 -220 0 0 0.35 0.35 {}
T {drawn by dsm/dsm_sch.tcl from dsm/dsm_switches.csv: do not edit} -160 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 1 0 {name=MN
l=0.45u
w=0.30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -120 20 0 1 {name=p1 lab=a}
C {iopin.sym} 120 20 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -60 1 0 {name=p3 lab=c}
C {iopin.sym} 60 40 0 0 {name=p4 lab=vss}
N -120 20 -30 20 {lab=a}
N 0 -60 0 -20 {lab=c}
N 0 20 0 40 {lab=vss}
N 0 40 60 40 {lab=vss}
N 30 20 120 20 {lab=b}
