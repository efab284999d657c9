v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
T {@symname} -70 -110 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=SEL dir=in}
L 4 -150 -60 -130 -60 {}
T {SEL} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUT dir=inout}
L 4 130 -60 150 -60 {}
T {OUT} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=DUMP dir=inout}
L 4 130 -40 150 -40 {}
T {DUMP} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VBP dir=in}
L 4 -150 -20 -130 -20 {}
T {VBP} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VBC dir=in}
L 4 -150 0 -130 0 {}
T {VBC} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VDD dir=inout}
L 4 -150 40 -130 40 {}
T {VDD} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VSS dir=inout}
L 4 -150 60 -130 60 {}
T {VSS} -125 56 0 0 0.2 0.2 {}
