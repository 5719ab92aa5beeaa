v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vcn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cmfb dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
T {vdd} 5 -78 0 0 0.18 0.18 {}
T {vss} 5 65 0 0 0.18 0.18 {}
T {inp} -75 -44 0 0 0.18 0.18 {}
T {inn} -75 -24 0 0 0.18 0.18 {}
T {outp} 75 -24 0 1 0.18 0.18 {}
T {outn} 75 16 0 1 0.18 0.18 {}
T {vbp} -75 -64 0 0 0.18 0.18 {}
T {vcp} -75 16 0 0 0.18 0.18 {}
T {vcn} -75 36 0 0 0.18 0.18 {}
T {cmfb} -75 56 0 0 0.18 0.18 {}
