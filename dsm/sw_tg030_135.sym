v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -30 0 -12 0 {}
L 4 12 0 30 0 {}
L 4 -12 0 10 -10 {}
A 4 -12 0 2 0 360 {}
A 4 12 0 2 0 360 {}
L 4 0 -20 0 -6 {}
L 4 0 6 0 20 {}
A 4 0 10 2 0 360 {}
L 4 -20 -20 -20 -6 {}
L 4 -20 6 -20 20 {}
B 5 -32.5 -2.5 -27.5 2.5 {name=a dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=b dir=inout}
B 5 -2.5 -22.5 2.5 -17.5 {name=c dir=in}
B 5 -2.5 17.5 2.5 22.5 {name=cb dir=in}
B 5 -22.5 -22.5 -17.5 -17.5 {name=vdd dir=inout}
B 5 -22.5 17.5 -17.5 22.5 {name=vss dir=inout}
T {tg} 4 2 0 0 0.15 0.15 {}
T {@name} -25 -32 0 0 0.15 0.15 {}
