v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
cim_bias.sch  unit, cascode and sink biases from IBIAS
==========================================================} -420 -820 0 0 0.3 0.3 {}
T {Ports} -420 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -570 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=VBC}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=VCASC}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=VCASR}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
T {Every branch is a copy of IBIAS, so no start-up circuit is needed:
the bias cannot rest at zero current while the pin current flows.} -420 200 0 0 0.2 0.2 {}
T {Reference and unit copies} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -560 0 0 {name=MR0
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
C {devices/lab_pin.sym} 60 -530 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 60 -590 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 -560 0 1 {name=l4 lab=VDD}
T {IBIAS diode, two unit sources
at 5 uA each} 190 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -440 0 0 {name=MR1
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
C {devices/lab_pin.sym} 60 -410 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l8 lab=VDD}
T {second unit source} 190 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 -300 0 0 {name=RF
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l11 lab=VSS}
T {VBP filter with CP, 21 kOhm} 190 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -180 0 0 {name=CP
L=10
W=10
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
C {devices/lab_pin.sym} 60 -150 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l15 lab=VDD}
T {VBP decoupling to VDD, 0.8 pF} 190 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MU0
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l19 lab=VDD}
T {half unit, 2.5 uA to VBN} 750 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MU1
L=7
W=28
nf=4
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
C {devices/lab_pin.sym} 620 -410 0 1 {name=l20 lab=VCASC}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l23 lab=VDD}
T {two units to VCASC, so the cascode body
current at 85 C does not starve it} 750 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MU2
L=7
W=28
nf=4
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
C {devices/lab_pin.sym} 620 -290 0 1 {name=l24 lab=VCASR}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l27 lab=VDD}
T {two units to VCASR} 750 -350 0 0 0.18 0.18 {}
T {Sink bias VBN} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 40 0 0 {name=MN0
L=2
W=2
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
C {devices/lab_pin.sym} 60 10 0 1 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 20 40 0 0 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 60 70 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 60 40 0 1 {name=l31 lab=VSS}
T {VBN diode, 1.25 uA per um at L = 2} 190 10 0 0 0.18 0.18 {}
T {Cell cascode bias VBC} 1160 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -560 0 0 {name=RC
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l32 lab=cell_source}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1200 -560 0 0 {name=l34 lab=VSS}
T {5 uA drop sets the unit-source Vsd
0.34 V to 0.43 V over corners (bias op run)} 1370 -590 0 0 0.18 0.18 {}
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
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l35 lab=VBC}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l36 lab=VBC}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l37 lab=cell_source}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l38 lab=VDD}
T {cell cascode replica at 5 uA} 1350 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MN1
L=2
W=4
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
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l39 lab=VBC}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l40 lab=VBN}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l42 lab=VSS}
T {5 uA sink, twice MN0} 1350 -350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -180 0 0 {name=CBC
model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l43 lab=VBC}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l44 lab=VDD}
T {VBC decoupling, 0.8 pF} 1370 -210 0 0 0.18 0.18 {}
T {Mirror cascode biases VCASC and VCASR} 1760 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -560 0 0 {name=MKC
L=0.35
W=5.4
nf=2
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l45 lab=VCASC}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l46 lab=VCASC}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l47 lab=vcasc_source}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l48 lab=VCASC}
T {column cascode replica, gate on body
10 uA in 5.4 um against 90 uA in 48 um} 1950 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -440 0 0 {name=MPC
L=2
W=2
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
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l49 lab=vcasc_source}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l50 lab=VCASC}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l52 lab=VSS}
T {primary replica below the column density
puts D1 near Vdsat + 0.15 V} 1950 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -300 0 0 {name=CKC
model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l53 lab=VCASC}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l54 lab=VSS}
T {own 1.3 pF, so a column read
never reaches VCASR} 1970 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -560 0 0 {name=MKR
L=0.35
W=5.4
nf=2
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l55 lab=VCASR}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l56 lab=VCASR}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l57 lab=vcasr_source}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l58 lab=VCASR}
T {reference cascode replica, gate on body
the column replica's density} 2550 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -440 0 0 {name=MPR
L=4
W=4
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
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l59 lab=vcasr_source}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l60 lab=VCASR}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l62 lab=VSS}
T {primary replica at the reference primary's
W/L and length} 2550 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -300 0 0 {name=CKR
model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l63 lab=VCASR}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l64 lab=VSS}
T {own 1.3 pF} 2570 -330 0 0 0.18 0.18 {}
