v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name %%vd(\[ @@op @@ip @@on @@in \]) @model"
template="name=A1 spiceprefix=A model=nz_x"
}
V {}
S {}
E {}
A 4 0 -20 10 0 360 {}
A 4 0 20 10 0 360 {}
L 4 -30 -20 -10 -20 {}
L 4 10 -20 30 -20 {}
L 4 -30 20 -10 20 {}
L 4 10 20 30 20 {}
L 4 -5 -20 5 -20 {}
L 4 -5 20 5 20 {}
L 4 0 -25 0 -15 {}
B 5 -32.5 -22.5 -27.5 -17.5 {name=ip dir=inout}
B 5 27.5 -22.5 32.5 -17.5 {name=op dir=inout}
B 5 -32.5 17.5 -27.5 22.5 {name=in dir=inout}
B 5 27.5 17.5 32.5 22.5 {name=on dir=inout}
T {@name} -20 -45 0 0 0.15 0.15 {}
T {@model} -20 35 0 0 0.15 0.15 {}
