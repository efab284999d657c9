v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
cim_mirror_reference.sch  static reference cascode mirror
==========================================================} -420 -620 0 0 0.3 0.3 {}
T {The column mirror's topology with four times its primary area. The reference
current changes only with CODE, so the larger, slower primaries cost no read time.} -420 -520 0 0 0.2 0.2 {}
T {M3 and M4 each sit in their own deep n-well, with the p-wells on VBI and VBO. Well diodes
are not drawn because LVS extraction has none. They are reverse biased by over 1 V and pass a few pA.} -420 120 0 0 0.2 0.2 {}
T {Ports} -420 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=VBI}
C {devices/iopin.sym} -400 -190 0 0 {name=p6 lab=VBO}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
T {Input side} 0 -380 0 0 0.3 0.3 {}
T {Output side} 920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -280 0 0 {name=M3
L=0.35
W=48
nf=4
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
C {devices/lab_pin.sym} 120 -310 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l3 lab=d1}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l4 lab=VBI}
T {lvt in its own deep n-well, sources inside
ff 1.98 V 85 C op run: Vbs 0.39 V, body 0.23 uA} 250 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M1
L=3.6
W=80
nf=20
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
C {devices/lab_pin.sym} 120 -110 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l6 lab=g1}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l8 lab=VSS}
T {primary, four times the column primary's area at its W/L,
so its Vov and gm/Id match and its mismatch is half} 250 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 -80 0 0 {name=R1
L=1.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l9 lab=g1}
C {devices/lab_pin.sym} 560 -110 0 1 {name=l10 lab=IN}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l11 lab=VSS}
T {as in the column mirror; the reference is static,
so only its settling after a code change matters} 710 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -280 0 0 {name=M4
L=0.35
W=48
nf=4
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
C {devices/lab_pin.sym} 1040 -310 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l13 lab=VCAS}
C {devices/lab_pin.sym} 1040 -250 0 1 {name=l14 lab=d2}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l15 lab=VBO}
T {matches M3, so M1 and M2 see one Vds} 1170 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -80 0 0 {name=M2
L=3.6
W=80
nf=20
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
C {devices/lab_pin.sym} 1040 -110 0 1 {name=l16 lab=d2}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1040 -80 0 1 {name=l19 lab=VSS}
T {matches M1} 1170 -110 0 0 0.18 0.18 {}
