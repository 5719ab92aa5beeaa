v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 80 -60 100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=vrefp dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=vrefn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vcm dir=in}
B 5 137.5 57.5 142.5 62.5 {name=iref dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=clk dir=in}
B 5 137.5 17.5 142.5 22.5 {name=dout dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=vicm dir=in}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 70 -105 0 0 0.25 0.25 {}
T {vdd} 5 -78 0 0 0.18 0.18 {}
T {vss} 5 65 0 0 0.18 0.18 {}
T {inp} -115 -68 0 0 0.18 0.18 {}
T {inn} -115 -28 0 0 0.18 0.18 {}
T {vcm} -115 12 0 0 0.18 0.18 {}
T {clk} -115 52 0 0 0.18 0.18 {}
T {vrefp} 75 -68 0 0 0.18 0.18 {}
T {vrefn} 75 -28 0 0 0.18 0.18 {}
T {dout} 80 12 0 0 0.18 0.18 {}
T {iref} 85 52 0 0 0.18 0.18 {}
T {vicm} -55 65 0 0 0.18 0.18 {}
