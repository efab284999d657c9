v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cim_timing.sch  strobe delay, a unit-current ramp
============================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=EQB}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=TRIP}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
T {The ramp falls at 5 uA from the release, so the delay is C x V / I with I a
copy of IBIAS, and it does not follow logic speed.} -40 -170 0 0 0.25 0.25 {}
T {Sink bias} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MU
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {half unit of 2.5 uA, the cell source
at half width and the same L} 140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MD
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sink diode at the VBN diode density} 440 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=CG
L=10
W=10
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l10 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {0.8 pF holds the sink gate against the ramp
edges. At W = L = 5 the first read after idle
was 60 ps later than the next ones.} 740 36 0 0 0.2 0.2 {}
T {Ramp} 0 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MR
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
C {devices/lab_pin.sym} 120 220 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 250 0 1 {name=l14 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 120 280 0 0 {name=l15 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 120 250 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {holds the ramp at VDD
while EQB is low} 140 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS
L=2
W=4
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
C {devices/lab_pin.sym} 420 220 0 0 {name=l17 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 380 250 0 1 {name=l18 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 420 280 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 250 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {two diode widths for 5 uA, with
one shared drain on the ramp} 440 286 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 280 0 0 {name=CW m=1 value=1.8f}
C {devices/lab_pin.sym} 700 250 0 0 {name=l21 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 700 310 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {ramp, 15 um met1 at 0.12 fF/um} 720 316 0 0 0.2 0.2 {}
T {Detector} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MIP
L=0.5
W=0.64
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
C {devices/lab_pin.sym} 120 470 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 500 0 1 {name=l24 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 120 530 0 0 {name=l25 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 120 500 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {weak and long, so the trip sits low
and the ramp swings over most of VDD} 140 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MIN
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 420 470 0 0 {name=l27 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 380 500 0 1 {name=l28 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 420 530 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {holds TRIP low until the ramp
nears the NMOS threshold} 440 536 0 0 0.2 0.2 {}
