v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
template="name=N1 spiceprefix=N model=dsm_andm"
}
V {}
S {}
E {}
L 4 -30 -20 0 -20 {}
L 4 -30 20 0 20 {}
L 4 -30 -20 -30 20 {}
A 4 0 0 20 270 180 {}
L 4 -50 -10 -30 -10 {}
L 4 -50 10 -30 10 {}
L 4 20 0 50 0 {}
L 4 0 -20 0 -40 {}
L 4 0 20 0 40 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -30 -36 0 0 0.15 0.15 {}
