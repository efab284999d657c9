v {xschem version=3.4.5 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 40 80 40 {}
L 4 -80 -20 -80 40 {}
L 4 80 -20 80 40 {}
T {@symname} -40 45 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EQB dir=in}
L 4 -100 0 -80 0 {}
T {EQB} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
L 4 -100 20 -80 20 {}
T {VBP} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=TRIP dir=out}
L 4 80 0 100 0 {}
T {TRIP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
