v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
template="name=N1 spiceprefix=N model=dsm_otam"
}
V {}
S {}
E {}
L 4 -40 -50 -40 50 {}
L 4 -40 -50 40 0 {}
L 4 -40 50 40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 8 -20 60 -20 {}
L 4 8 20 60 20 {}
L 4 0 25 0 60 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vcm dir=inout}
T {-} -35 -32 0 0 0.3 0.3 {}
T {+} -35 8 0 0 0.3 0.3 {}
T {+} 14 -40 0 0 0.2 0.2 {}
T {-} 14 22 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
T {vcm} 4 40 0 0 0.15 0.15 {}
