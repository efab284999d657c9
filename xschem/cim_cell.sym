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
B 5 -152.5 -102.5 -147.5 -97.5 {name=WL dir=in}
L 4 -150 -100 -130 -100 {}
T {WL} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=BL dir=inout}
L 4 -150 -80 -130 -80 {}
T {BL} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=BLB dir=inout}
L 4 -150 -60 -130 -60 {}
T {BLB} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RD dir=in}
L 4 -150 -40 -130 -40 {}
T {RD} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PRE dir=in}
L 4 -150 -20 -130 -20 {}
T {PRE} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=RBL dir=inout}
L 4 130 -100 150 -100 {}
T {RBL} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=DUMP dir=inout}
L 4 130 -80 150 -80 {}
T {DUMP} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VBP dir=in}
L 4 -150 20 -130 20 {}
T {VBP} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBC dir=in}
L 4 -150 40 -130 40 {}
T {VBC} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VDD dir=inout}
L 4 -150 80 -130 80 {}
T {VDD} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VSS dir=inout}
L 4 -150 100 -130 100 {}
T {VSS} -125 96 0 0 0.2 0.2 {}
