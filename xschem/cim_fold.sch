v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_fold.sch  fold mirror, VR follower, HZ clamps, equalize
============================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VGP}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=HZ}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VS}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VR}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=EQ}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=EQB}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=VSS}
T {Fold mirror} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP1
L=4
W=180
nf=6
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
T {720 um2, the fold gain sigma about 0.2 % at 92.5 uA} 140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2
L=4
W=180
nf=6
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
T {matched to MP1, six fingers each; its drain is most of the HZ load} 440 36 0 0 0.2 0.2 {}
T {Equalize level VR, a follower of VGP} 0 170 0 0 0.25 0.25 {}
T {HZ equalizes to the fold gate level, so MP2 sees the Vsd of MP1 and the follower sinks or sources the idle difference.} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MT
L=2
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
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 500 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 530 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5 uA tail, twice the VBN diode} 140 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MA
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 270 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 80 300 0 1 {name=l14 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 120 330 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {lvt pair: VGP is 0.75 V at sf, 1.62 V, 0 C} 140 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MB
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 380 300 0 1 {name=l18 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {output fed back to the inverting input} 440 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 220 0 0 {name=ML1
L=1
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
C {devices/lab_pin.sym} 120 190 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 220 0 1 {name=l22 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 120 250 0 0 {name=l23 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 120 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=ML2
L=1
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
C {devices/lab_pin.sym} 420 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 220 0 1 {name=l26 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 420 250 0 0 {name=l27 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {sources or sinks up to the tail current} 440 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l29 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 700 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1.8 pF, dominant pole and equalize charge} 720 336 0 0 0.2 0.2 {}
T {HZ window edges} 1000 -80 0 0 0.25 0.25 {}
T {SU and SL sit one resistor drop above and below VR. MSU and MSL carry the same current, so the string draws almost nothing from VR.} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSU
L=7
W=7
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
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l33 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {half unit into the string} 1140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 150 0 0 {name=RU
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l35 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l36 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {about 60 kOhm, 0.15 V at 2.5 uA} 1120 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 300 0 0 {name=RL
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l38 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l39 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches RU} 1120 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MSL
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
C {devices/lab_pin.sym} 1120 420 0 0 {name=l41 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {half unit out of the string} 1140 486 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MSU2
L=7
W=1.5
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l47 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {feeds the replica MRU, 0.54 uA} 1440 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=MRU
L=1
W=15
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
C {devices/lab_pin.sym} 1420 120 0 0 {name=l49 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l50 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l51 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {clamp replica, weak inversion at 0.5 uA} 1440 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MKU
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
C {devices/lab_pin.sym} 1420 270 0 0 {name=l53 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {replica sink, 0.52 uA} 1440 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MKL
L=7
W=1.5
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
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l59 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {replica feed, 0.54 uA} 1740 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 150 0 0 {name=MRL
L=0.35
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l61 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l62 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l63 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {clamp replica, weak inversion at 0.5 uA} 1740 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MSL2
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
C {devices/lab_pin.sym} 1720 270 0 0 {name=l65 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {returns the replica current} 1740 336 0 0 0.2 0.2 {}
T {HZ window clamps} 2000 -80 0 0 0.25 0.25 {}
T {Each clamp is a follower four times its replica, so it carries about 2 uA when HZ reaches SU or SL and tens of nA at VR.} 2000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CGU model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l69 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {holds GU against the clamp Cgs as HZ swings} 2420 636 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=CGL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l71 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {holds GL likewise} 2720 636 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MCU
L=1
W=60
nf=4
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l73 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l74 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {upper edge, sinks up to 78 uA of fold excess; L = 1 cuts the DIBL leak at 85 C} 2140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MCL
L=0.35
W=40
nf=4
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 1 {name=l78 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l79 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {lower edge, sources up to 78 uA of column excess} 2140 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=MCUS
L=1
W=60
nf=4
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l81 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 2080 400 0 1 {name=l82 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {twin of MCU on the sample node; at 85 C the clamps leak several hundred nA at VR, and the twins make that leak common mode} 2140 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MCLS
L=0.35
W=40
nf=4
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 1 {name=l86 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l87 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {twin of MCL} 2140 636 0 0 0.2 0.2 {}
T {Equalize switch} 2400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MEN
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
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l89 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l90 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l91 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {the latch holds a twin of these three} 2540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=MEP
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
C {devices/lab_pin.sym} 2520 170 0 0 {name=l93 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2480 200 0 1 {name=l94 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l95 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {lvt: at VR near mid-supply MEN and a standard PMOS are both weak} 2540 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 400 0 0 {name=MED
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
C {devices/lab_pin.sym} 2520 370 0 0 {name=l97 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2480 400 0 1 {name=l98 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l99 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {dummy, takes back part of the channel charge} 2540 436 0 0 0.2 0.2 {}
