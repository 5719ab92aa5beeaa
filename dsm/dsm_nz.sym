v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name %%vd(\[ @@op @@ip \]) @model"
template="name=A1 spiceprefix=A model=nz_x"
}
V {}
S {}
E {}
A 4 0 0 10 0 360 {}
L 4 -30 0 -10 0 {}
L 4 10 0 30 0 {}
L 4 -5 0 5 0 {}
L 4 0 -5 0 5 {}
B 5 -32.5 -2.5 -27.5 2.5 {name=ip dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=op dir=inout}
T {@name} -20 -25 0 0 0.15 0.15 {}
T {@model} -20 15 0 0 0.15 0.15 {}
