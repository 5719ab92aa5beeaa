v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
template="name=N1 spiceprefix=N model=dsm_clkm"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -50 0 -60 {}
L 4 0 50 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=phi1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=phi1e dir=out}
B 5 77.5 7.5 82.5 12.5 {name=phi2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=phi2e dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -55 -8 0 0 0.18 0.18 {}
T {phi1} 20 -38 0 0 0.18 0.18 {}
T {phi1e} 20 -18 0 0 0.18 0.18 {}
T {phi2} 20 2 0 0 0.18 0.18 {}
T {phi2e} 20 22 0 0 0.18 0.18 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {non-overlap} -50 30 0 0 0.15 0.15 {}
