v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_latch.sch  sample node, StrongARM and SR latch
============================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=HZ}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VR}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=EQ}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=EQB}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=STB}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=DOUT}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=VSS}
T {Sample node, equalized beside HZ} 0 -80 0 0 0.25 0.25 {}
T {VS is equalized to VR by a twin of the fold equalize switch and released with it, so the release charge is common mode.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=TEN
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {twin of MEN} 140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=TEP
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {twin of MEP} 440 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=TED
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l10 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {twin of MED} 740 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 30 0 0 {name=CS model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l13 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {matches the HZ capacitance, so kickback and release charge are common mode} 1020 66 0 0 0.2 0.2 {}
T {Preamplifier, always on} 0 900 0 0 0.25 0.25 {}
T {The StrongARM tail node drops by VR less a threshold at the strobe, which would kick HZ and VS by over 100 mV through the input pair. The preamplifier takes that kick on A1 and A2, and its gain divides the latch offset.} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MAT
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 120 1170 0 0 {name=l15 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {20 uA, eight times the VBN diode; at 10 uA the preamplifier had settled to half its gain at the strobe} 140 1236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1050 0 0 {name=MA1
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 420 1020 0 0 {name=l19 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 380 1050 0 1 {name=l20 sig_type=std_logic lab=HZ}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l21 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {lvt keeps MAT in saturation with VR at 0.72 V; 16 um2 for the offset of an 8 um2 standard pair} 440 1086 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1050 0 0 {name=MA2
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 720 1020 0 0 {name=l23 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 680 1050 0 1 {name=l24 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l25 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {matches MA1} 740 1086 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 950 0 0 {name=RA1
L=14
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 920 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 980 0 0 {name=l28 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 380 950 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {about 15 kOhm, gain near 4, 0.15 V of drop, pole near 200 MHz} 420 986 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 950 0 0 {name=RA2
L=14
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 920 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 980 0 0 {name=l31 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 680 950 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches RA1} 720 986 0 0 0.2 0.2 {}
T {NMOS StrongARM on the preamplifier outputs, reset while STB is low} 0 170 0 0 0.25 0.25 {}
T {A1 and A2 sit 0.15 V below VDD, so the NMOS pair has headroom at every corner.} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MT
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 120 670 0 0 {name=l33 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 80 700 0 1 {name=l34 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 120 730 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tail} 140 736 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M1
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 420 520 0 0 {name=l37 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 380 550 0 1 {name=l38 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 420 580 0 0 {name=l39 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 420 550 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {4 um2; its offset is divided by the preamplifier gain} 440 586 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=M2
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 720 520 0 0 {name=l41 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 680 550 0 1 {name=l42 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 720 580 0 0 {name=l43 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 550 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matches M1; the preamplifier inverts, so M2 takes A1} 740 586 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M3
L=0.3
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
C {devices/lab_pin.sym} 420 370 0 0 {name=l45 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 380 400 0 1 {name=l46 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 420 430 0 0 {name=l47 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {latch pair at L = 0.3 to keep its offset below the input pair} 440 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M4
L=0.3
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
C {devices/lab_pin.sym} 720 370 0 0 {name=l49 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 680 400 0 1 {name=l50 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 720 430 0 0 {name=l51 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 720 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M5
L=0.3
W=4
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
C {devices/lab_pin.sym} 420 220 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 250 0 1 {name=l54 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 420 280 0 0 {name=l55 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=M6
L=0.3
W=4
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
C {devices/lab_pin.sym} 720 220 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 250 0 1 {name=l58 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 720 280 0 0 {name=l59 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 720 250 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MR1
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
C {devices/lab_pin.sym} 1020 220 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 250 0 1 {name=l62 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l63 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {reset high} 1040 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MR2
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
C {devices/lab_pin.sym} 1320 220 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l66 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l67 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MR3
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
C {devices/lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l70 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MR4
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
C {devices/lab_pin.sym} 1320 370 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l74 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l75 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {Strobe buffer} 1000 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MIP
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 600 0 1 {name=l78 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l79 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1020 720 0 0 {name=l81 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 980 750 0 1 {name=l82 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MBUFP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l86 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l87 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {drives the tail and the four resets} 1340 636 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=MBUFN
L=0.15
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
C {devices/lab_pin.sym} 1320 720 0 0 {name=l89 sig_type=std_logic lab=STBD}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l90 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Isolation and SR latch, NOR pair, set by O2 falling} 1600 170 0 0 0.25 0.25 {}
T {The inverters give O1 and O2 the same load whatever the latch holds, so the last decision leaves no offset in the next.} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=MIP1
L=0.15
W=2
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
C {devices/lab_pin.sym} 1720 220 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l94 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l95 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {drives the NOR gates and their wire, 10 to 12 fF extracted} 1740 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 1720 370 0 0 {name=l97 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l98 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MIP2
L=0.15
W=2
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
C {devices/lab_pin.sym} 2020 220 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 250 0 1 {name=l102 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l103 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 2020 370 0 0 {name=l105 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l106 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 250 0 0 {name=MQP1
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 2320 220 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 250 0 1 {name=l110 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l111 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {stacked pair at twice the nfet width per device, so Q rises as fast as it falls} 2340 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MQP2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 2320 370 0 0 {name=l113 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 2280 400 0 1 {name=l114 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l115 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MQN1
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
C {devices/lab_pin.sym} 2620 220 0 0 {name=l117 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2580 250 0 1 {name=l118 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {with the SR latch at 0.42 um nfets the decision took 0.44 ns more at ss, 0 C on the extracted wire} 2640 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MQN2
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
C {devices/lab_pin.sym} 2620 370 0 0 {name=l121 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2580 400 0 1 {name=l122 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MBP1
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 2320 570 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 600 0 1 {name=l126 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l127 sig_type=std_logic lab=QC}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 750 0 0 {name=MBP2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 2320 720 0 0 {name=l129 sig_type=std_logic lab=QC}
C {devices/lab_pin.sym} 2280 750 0 1 {name=l130 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l131 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 2620 570 0 0 {name=l133 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2580 600 0 1 {name=l134 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 750 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 2620 720 0 0 {name=l137 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l138 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2620 780 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 750 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Output buffer} 2900 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MOP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 250 0 1 {name=l142 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3020 280 0 0 {name=l143 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {DOUT is high when QB is low} 3040 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MON
L=0.15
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
C {devices/lab_pin.sym} 3020 370 0 0 {name=l145 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2980 400 0 1 {name=l146 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l148 sig_type=std_logic lab=VSS}
