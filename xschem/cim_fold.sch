v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_fold.sch  reference fold, VR replica, HZ clamp, equalize
============================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VGP}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=HZ}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VR}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=EQ}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=EQB}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
T {Fold mirror} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP1
L=4
W=250
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {1000 um2 for 0.37 % gain sigma at 92.5 uA} 140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2
L=4
W=250
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matched to MP1, ten fingers each} 440 36 0 0 0.2 0.2 {}
T {VR replica} 0 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=MR
L=4
W=48
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 250 0 1 {name=l10 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 120 280 0 0 {name=l11 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 120 250 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MP1 current density at 10.5 units} 140 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MS
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 0 0 {name=l13 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 80 400 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 430 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {same density as the VBN diode, 2.5 uA} 140 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l17 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 400 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {absorbs the equalize charge} 420 336 0 0 0.2 0.2 {}
T {HZ window clamp, lower edge} 900 -80 0 0 0.25 0.25 {}
T {GA and GB are rebiased while EQ is high, so the trip points track VR and need no DC path from HZ.} 900 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CA model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=GA}
T {couples HZ steps to MA} 1020 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=SA
L=0.35
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {rebiases GA while equalizing} 1240 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MAB
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l26 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {replica of MA} 1540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MAS
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l29 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1480 150 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.21 of the VBN diode, 2 uA} 1540 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MA
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {current grows as HZ falls} 1840 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MD
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l37 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1780 150 0 1 {name=l38 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MLM
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l41 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l42 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MLR
L=0.5
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l46 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l47 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {trips at three times the MA rest current} 2140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MLK
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l50 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {takes the excess of MA over MLR} 2440 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MLO
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l54 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l55 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {twice MLK, regular Vt for low leakage;
ten times overshot HZ past the latch sample} 2740 36 0 0 0.2 0.2 {}
T {HZ window clamp, upper edge} 900 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 350 0 0 {name=CB model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l57 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l58 sig_type=std_logic lab=GB}
T {couples HZ steps to MB} 1020 386 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=SB
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l59 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l60 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l61 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {rebiases GB while equalizing} 1240 386 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MBB
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l63 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l64 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {replica of MB} 1540 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 350 0 0 {name=MBS
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l68 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l69 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {copy of MAB} 1540 386 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MB
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l71 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1780 500 0 1 {name=l72 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {current grows as HZ rises} 1840 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 350 0 0 {name=MBP
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l76 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l77 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 350 0 0 {name=MBQ
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l80 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l81 sig_type=std_logic lab=YU}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MUR
L=0.5
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l83 sig_type=std_logic lab=YU}
C {devices/lab_pin.sym} 2080 500 0 1 {name=l84 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {trips at three times the MB rest current} 2140 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MUK
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l87 sig_type=std_logic lab=YU}
C {devices/lab_pin.sym} 2380 500 0 1 {name=l88 sig_type=std_logic lab=YU}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {takes the excess of MB over MUR} 2440 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MUO
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l91 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2680 500 0 1 {name=l92 sig_type=std_logic lab=YU}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {twice MUK, see MLO} 2740 536 0 0 0.2 0.2 {}
T {Equalize} 0 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MEN
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 670 0 0 {name=l95 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 80 700 0 1 {name=l96 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 120 730 0 0 {name=l97 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 120 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {with MEP, returns HZ from a full
swing before the next edge} 140 736 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MEP
L=0.35
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 670 0 0 {name=l99 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 380 700 0 1 {name=l100 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 420 730 0 0 {name=l101 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 700 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {W = 2 left HZ 9 mV off VR after
a full swing, a 0.3-unit memory} 440 736 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 850 0 0 {name=MED
L=0.35
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 820 0 0 {name=l103 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 680 850 0 1 {name=l104 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 720 880 0 0 {name=l105 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 720 850 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {takes back most of the channel charge of MEP;
W = 3 centres the threshold at tt} 740 886 0 0 0.2 0.2 {}
