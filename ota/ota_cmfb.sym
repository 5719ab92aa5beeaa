v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 80 -60 100 -60 {}
L 4 80 -80 100 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cmfb dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vocm dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=phi1 dir=in}
B 5 97.5 17.5 102.5 22.5 {name=phi1b dir=in}
B 5 97.5 37.5 102.5 42.5 {name=phi2 dir=in}
B 5 97.5 57.5 102.5 62.5 {name=phi2b dir=in}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.25 0.25 {}
T {vdd} 5 -98 0 0 0.18 0.18 {}
T {vss} 5 85 0 0 0.18 0.18 {}
T {outp} 75 -64 0 1 0.18 0.18 {}
T {outn} 75 -84 0 1 0.18 0.18 {}
T {cmfb} -75 -44 0 0 0.18 0.18 {}
T {vbn} -75 -4 0 0 0.18 0.18 {}
T {vocm} -75 36 0 0 0.18 0.18 {}
T {phi1} 75 -4 0 1 0.18 0.18 {}
T {phi1b} 75 16 0 1 0.18 0.18 {}
T {phi2} 75 36 0 1 0.18 0.18 {}
T {phi2b} 75 56 0 1 0.18 0.18 {}
