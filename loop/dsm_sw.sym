v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
template="name=N1 spiceprefix=N model=dsm_swm"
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
B 5 -32.5 -2.5 -27.5 2.5 {name=a dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=b dir=inout}
B 5 -2.5 -22.5 2.5 -17.5 {name=c dir=in}
T {@name} -25 6 0 0 0.15 0.15 {}
