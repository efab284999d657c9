v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_cell.sch  weight cell with steered unit read port
============================================================} -220 -860 0 0 0.3 0.3 {}
T {Storage} 60 -640 0 0 0.3 0.3 {}
T {Steering, S = (q AND RD) OR PRE} 580 -700 0 0 0.3 0.3 {}
T {Read port} 1160 -700 0 0 0.3 0.3 {}
T {Ports} -220 -700 0 0 0.3 0.3 {}
T {pull-up weaker than access,
write through 16-cell bitlines} 140 -560 0 0 0.18 0.18 {}
T {minimum pull-down, read port
never loads q} 140 -370 0 0 0.18 0.18 {}
T {minimum access} 140 -200 0 0 0.18 0.18 {}
T {inverter, minimum} 960 -480 0 0 0.18 0.18 {}
T {AOI21 pull-up doubled so the
switch hand-over takes equal time
in both directions} 800 -620 0 0 0.18 0.18 {}
T {98 um2 for 0.4 % unit matching,
Vov near 0.3 V} 1250 -600 0 0 0.18 0.18 {}
T {lvt, L = 0.7 for the output
resistance the 0.8 V to 1.0 V
RBL range needs} 1250 -480 0 0 0.18 0.18 {}
T {lvt switches, triode drop
below 0.1 V at 5 uA} 1250 -260 0 0 0.18 0.18 {}
C {devices/ipin.sym} -200 -640 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -200 -610 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} -200 -580 0 0 {name=p3 lab=BLB}
C {devices/ipin.sym} -200 -550 0 0 {name=p4 lab=RD}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=PRE}
C {devices/iopin.sym} -200 -490 0 0 {name=p6 lab=RBL}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=DUMP}
C {devices/ipin.sym} -200 -430 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -200 -400 0 0 {name=p9 lab=VBC}
C {devices/iopin.sym} -200 -370 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -200 -340 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MNL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l5 lab=q}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=qb}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MNR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MAL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l17 lab=BL}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MAR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l27 lab=aoi_up}
C {devices/lab_pin.sym} 640 -560 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -560 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -590 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l30 lab=RD}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l31 lab=aoi_up}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -440 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l33 lab=aoi_up}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l34 lab=PRE}
C {devices/lab_pin.sym} 640 -410 0 1 {name=l35 lab=rbl_gate}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 -320 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l37 lab=rbl_gate}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l39 lab=aoi_down}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -220 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l41 lab=aoi_down}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l42 lab=RD}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -320 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l45 lab=rbl_gate}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l46 lab=PRE}
C {devices/lab_pin.sym} 780 -290 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 780 -320 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -440 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 900 -440 0 0 {name=l50 lab=rbl_gate}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l51 lab=dump_gate}
C {devices/lab_pin.sym} 940 -440 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -320 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l53 lab=dump_gate}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l54 lab=rbl_gate}
C {devices/lab_pin.sym} 940 -290 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MU
L=7
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l59 lab=unit_drain}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -440 0 0 {name=MC
L=0.7
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l61 lab=unit_drain}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l62 lab=VBC}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l63 lab=cascode_drain}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -320 0 0 {name=MSR
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l65 lab=cascode_drain}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l66 lab=rbl_gate}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l67 lab=RBL}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -320 0 0 {name=MSD
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l69 lab=cascode_drain}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l70 lab=dump_gate}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l71 lab=DUMP}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l72 lab=VDD}
