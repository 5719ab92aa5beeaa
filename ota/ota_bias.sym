v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=vbp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vcp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vcn dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vbn dir=out}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.25 0.25 {}
T {vdd} 5 -78 0 0 0.18 0.18 {}
T {vss} 5 65 0 0 0.18 0.18 {}
T {iref} -55 -4 0 0 0.18 0.18 {}
T {vbp} 55 -64 0 1 0.18 0.18 {}
T {vcp} 55 16 0 1 0.18 0.18 {}
T {vcn} 55 36 0 1 0.18 0.18 {}
T {vbn} 55 56 0 1 0.18 0.18 {}
