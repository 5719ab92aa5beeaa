v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=dout dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=doutb dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=phi1 dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=phi1b dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=phi1e dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=phi2 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=phi2b dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=phi2e dir=out}
B 5 117.5 17.5 122.5 22.5 {name=phi2d dir=out}
B 5 117.5 37.5 122.5 42.5 {name=phi2db dir=out}
B 5 117.5 57.5 122.5 62.5 {name=phi2d_b dir=out}
B 5 117.5 77.5 122.5 82.5 {name=phi2db_b dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -80 -10 0 0 0.3 0.3 {}
T {@name} 105 -135 0 0 0.25 0.25 {}
T {clk} -95 -104 0 0 0.18 0.18 {}
T {dout} -95 56 0 0 0.18 0.18 {}
T {doutb} -95 76 0 0 0.18 0.18 {}
T {phi1} 95 -104 0 1 0.18 0.18 {}
T {phi1b} 95 -84 0 1 0.18 0.18 {}
T {phi1e} 95 -64 0 1 0.18 0.18 {}
T {phi2} 95 -44 0 1 0.18 0.18 {}
T {phi2b} 95 -24 0 1 0.18 0.18 {}
T {phi2e} 95 -4 0 1 0.18 0.18 {}
T {phi2d} 95 16 0 1 0.18 0.18 {}
T {phi2db} 95 36 0 1 0.18 0.18 {}
T {phi2d_b} 95 56 0 1 0.18 0.18 {}
T {phi2db_b} 95 76 0 1 0.18 0.18 {}
T {vdd} 5 -118 0 0 0.18 0.18 {}
T {vss} 5 105 0 0 0.18 0.18 {}
