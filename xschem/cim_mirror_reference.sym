v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
T {@symname} -50 -130 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IN dir=inout}
L 4 -150 -60 -130 -60 {}
T {IN} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUT dir=inout}
L 4 150 -60 130 -60 {}
T {OUT} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VCAS dir=in}
L 4 -150 -20 -130 -20 {}
T {VCAS} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VBI dir=inout}
L 4 -150 20 -130 20 {}
T {VBI} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBO dir=inout}
L 4 -150 40 -130 40 {}
T {VBO} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VSS dir=inout}
L 4 -150 60 -130 60 {}
T {VSS} -125 56 0 0 0.2 0.2 {}
