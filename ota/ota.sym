v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 100 140 100 160 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 80 -120 80 {}
L 4 120 80 140 80 {}
L 4 120 -80 140 -80 {}
L 4 -40 -160 -40 -140 {}
L 4 -100 140 -100 160 {}
L 4 -60 140 -60 160 {}
L 4 -20 140 -20 160 {}
L 4 20 140 20 160 {}
L 4 60 140 60 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=inn dir=in}
B 5 137.5 77.5 142.5 82.5 {name=outp dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=outn dir=out}
B 5 -42.5 -162.5 -37.5 -157.5 {name=iref dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=vocm dir=in}
B 5 -62.5 157.5 -57.5 162.5 {name=phi1 dir=in}
B 5 -22.5 157.5 -17.5 162.5 {name=phi1b dir=in}
B 5 17.5 157.5 22.5 162.5 {name=phi2 dir=in}
B 5 57.5 157.5 62.5 162.5 {name=phi2b dir=in}
T {@symname} -100 -10 0 0 0.3 0.3 {}
T {@name} 125 -155 0 0 0.25 0.25 {}
T {vdd} 5 -138 0 0 0.18 0.18 {}
T {vss} 105 125 0 0 0.18 0.18 {}
T {inp} -115 -84 0 0 0.18 0.18 {}
T {inn} -115 76 0 0 0.18 0.18 {}
T {outp} 115 76 0 1 0.18 0.18 {}
T {outn} 115 -84 0 1 0.18 0.18 {}
T {iref} -35 -138 0 0 0.18 0.18 {}
T {vocm} -95 125 0 0 0.18 0.18 {}
T {phi1} -55 125 0 0 0.18 0.18 {}
T {phi1b} -15 125 0 0 0.18 0.18 {}
T {phi2} 25 125 0 0 0.18 0.18 {}
T {phi2b} 65 125 0 0 0.18 0.18 {}
