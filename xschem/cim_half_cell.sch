v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_half_cell.sch  half-unit steered source without storage
============================================================} -220 -860 0 0 0.3 0.3 {}
T {Ports} -220 -700 0 0 0.3 0.3 {}
T {Steering} 580 -700 0 0 0.3 0.3 {}
T {Read port} 1160 -700 0 0 0.3 0.3 {}
T {two inverters, minimum devices,
same gate order as the weight cell} 560 -230 0 0 0.18 0.18 {}
T {half the unit width at the same
L and overdrive, 49 um2} 1250 -600 0 0 0.18 0.18 {}
T {half the weight cell cascode,
same current density} 1250 -480 0 0 0.18 0.18 {}
T {half-width lvt switches,
same drop as the weight cell} 1250 -260 0 0 0.18 0.18 {}
C {devices/ipin.sym} -200 -640 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} -200 -610 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -580 0 0 {name=p3 lab=DUMP}
C {devices/ipin.sym} -200 -550 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=VBC}
C {devices/iopin.sym} -200 -490 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -440 0 0 {name=MP1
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
C {devices/lab_pin.sym} 640 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 640 -410 0 1 {name=l3 lab=out_gate}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l4 lab=VDD}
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
C {devices/lab_pin.sym} 640 -350 0 1 {name=l5 lab=out_gate}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l6 lab=SEL}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 0 {name=MP2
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
C {devices/lab_pin.sym} 840 -470 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l10 lab=out_gate}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l11 lab=dump_gate}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 -320 0 0 {name=MN2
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
C {devices/lab_pin.sym} 840 -350 0 1 {name=l13 lab=dump_gate}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l14 lab=out_gate}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MU
L=7
W=7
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
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l19 lab=unit_drain}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -440 0 0 {name=MC
L=0.7
W=2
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
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l21 lab=unit_drain}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l22 lab=VBC}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l23 lab=cascode_drain}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -320 0 0 {name=MSO
L=0.35
W=0.5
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
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l25 lab=cascode_drain}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l26 lab=out_gate}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -320 0 0 {name=MSD
L=0.35
W=0.5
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
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l29 lab=cascode_drain}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l30 lab=dump_gate}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l31 lab=DUMP}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -320 0 0 {name=MSX
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l34 lab=dump_gate}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l36 lab=VDD}
T {dummy on OUT, least width: turns on as MSO
turns off and takes back most of the charge
that MSO pushes into the bitline} 1650 -260 0 0 0.18 0.18 {}
