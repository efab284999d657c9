v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
T {@symname} -50 -150 0 0 0.3 0.3 {}
T {@name} 135 -140 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=IBIAS dir=inout}
L 4 -150 -80 -130 -80 {}
T {IBIAS} -125 -84 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VBP dir=out}
L 4 150 -80 130 -80 {}
T {VBP} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VBC dir=out}
L 4 150 -40 130 -40 {}
T {VBC} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VCASC dir=out}
L 4 150 0 130 0 {}
T {VCASC} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VCASR dir=out}
L 4 150 40 130 40 {}
T {VCASR} 125 36 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=VBN dir=out}
L 4 150 80 130 80 {}
T {VBN} 125 76 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout}
L 4 -150 -40 -130 -40 {}
T {VDD} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VSS dir=inout}
L 4 -150 0 -130 0 {}
T {VSS} -125 -4 0 0 0.2 0.2 {}
