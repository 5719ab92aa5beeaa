v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
template="name=N1 spiceprefix=N model=dsm_cmpm"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 40 -20 60 {}
L 4 0 -40 0 -60 {}
L 4 20 40 20 60 {}
L 4 -26 40 -20 32 {}
L 4 -20 32 -14 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=clk dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {+} -36 -30 0 0 0.2 0.2 {}
T {-} -36 10 0 0 0.2 0.2 {}
T {q} 26 -30 0 0 0.15 0.15 {}
T {qb} 20 10 0 0 0.15 0.15 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {cmp} -14 -8 0 0 0.2 0.2 {}
