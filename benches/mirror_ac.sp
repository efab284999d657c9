mirror_ac: column mirror AC at an 80 uA column current
* ==========================================================================
* mirror_ac.sp  column mirror bandwidth, body-biased and conventional
* ==========================================================================
* mirror_ac.txt holds one header line and three columns: frequency (Hz),
* |Iout/Iin| of the column mirror in cim_core and |Iout/Iin| of the
* conventional mirror beside it.
*
* Both mirrors are measured in a read of sixteen stored ones at code 16.
* The operating point of the idle column is taken first, and the read then
* starts from the levels that it leaves: the RBL clamp's hold node at the
* idle RBL level, and each mirror output held by an ideal source at the
* idle equalize level VR, so that both outputs see an AC ground. Code 16
* leaves the highest hold level, which keeps the clamp furthest off.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice

* --------------------------------------------------------------------------
* Conventional mirror and its cascode bias
* --------------------------------------------------------------------------
* Same devices as cim_mirror and the VCASC branch of cim_bias, with each
* cascode body on its own source.
.subckt cim_mirror_conventional IN OUT VCAS VSS
XM1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.8 W=40 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM2 d2 IN VSS VSS sky130_fd_pr__nfet_01v8 L=1.8 W=40 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM3 IN VCAS d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=48 nf=4
+ ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+2)/2) * (W/nf + 0.29)' ps='2*int((nf+1)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM4 OUT VCAS d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=48 nf=4
+ ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+2)/2) * (W/nf + 0.29)' ps='2*int((nf+1)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XR1 g1 IN VSS sky130_fd_pr__res_high_po_0p69 L=1.25 mult=1
.ends cim_mirror_conventional

.subckt vcas_conventional VBP VCAS VDD VSS
XMU VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 L=7 W=28 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMK VCAS VCAS source source sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5.4 nf=2
+ ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+2)/2) * (W/nf + 0.29)' ps='2*int((nf+1)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMP source VCAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XCK VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
.ends vcas_conventional

* --------------------------------------------------------------------------
* Supply, bias and controls
* --------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vhigh   high 0 {vdd}
Ibias   ibias 0 10u
xbias   ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias

* idle levels first; the control block switches them to the read
Vre     re   0 0
Vreb    reb  0 {vdd}
Veq     eq   0 {vdd}
Veqb    eqb  0 0

* --------------------------------------------------------------------------
* Column mirror in the core
* --------------------------------------------------------------------------
* Every row input is high and every cell stores 1, so a read steers all
* sixteen units through the read ports. The reference sits at code 16.
xcolumn high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 re reb
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl vbp vbc vdd 0 cim_column
Iin     0 rbl dc 0 ac 1
xreference high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 rblr vbp vbc vdd 0 cim_reference
* cascode bodies tied to VCASC through a probe for their current
Vbody   vcasc vb 0
xcore   rbl rblr vcasc vcasr vb vb vcasr vcasr eq eqb 0 dout vbn vbp hz vr vdd 0 cim_core

* HZ is free in the idle operating point and held at the idle VR level in
* the read, through Rhz, which the control block shorts. The probes below
* share the level, which starts at half the supply: at 0 V their cascode
* wells forward-bias into their drains, pull VCASC down, and the idle
* operating point falls into a false state with the column mirror in triode.
Vlevel  level   0       {vdd/2}
Rhz     level   hz_feed 1e15
Vhz     hz_feed hz      0

* The clamp's hold node floats in a read. Its idle level is fed through
* Lhold, open at every swept frequency, and Rhold keeps the feed off the
* node in the idle operating point.
Vhold   hold_choke 0 0
Lhold   hold_choke hold_feed  1e9
Rhold   hold_feed  xcolumn.hold 1e15

* Stored ones are fed to every cell in the same way. A node set leaves
* the cells at their metastable point in the operating point.
Lstore_a0   xcolumn.xcell0.q  vdd 1e9
Lstore_a1   xcolumn.xcell1.q  vdd 1e9
Lstore_a2   xcolumn.xcell2.q  vdd 1e9
Lstore_a3   xcolumn.xcell3.q  vdd 1e9
Lstore_a4   xcolumn.xcell4.q  vdd 1e9
Lstore_a5   xcolumn.xcell5.q  vdd 1e9
Lstore_a6   xcolumn.xcell6.q  vdd 1e9
Lstore_a7   xcolumn.xcell7.q  vdd 1e9
Lstore_a8   xcolumn.xcell8.q  vdd 1e9
Lstore_a9   xcolumn.xcell9.q  vdd 1e9
Lstore_a10  xcolumn.xcell10.q vdd 1e9
Lstore_a11  xcolumn.xcell11.q vdd 1e9
Lstore_a12  xcolumn.xcell12.q vdd 1e9
Lstore_a13  xcolumn.xcell13.q vdd 1e9
Lstore_a14  xcolumn.xcell14.q vdd 1e9
Lstore_a15  xcolumn.xcell15.q vdd 1e9

* --------------------------------------------------------------------------
* Conventional mirror on its own column, terminated the same way
* --------------------------------------------------------------------------
xvcas2  vbp vcasc2 vdd 0 vcas_conventional
xcolumn2 high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 re reb
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl2 vbp vbc vdd 0 cim_column
Iin2    0 rbl2 dc 0 ac 1
xconventional rbl2 hz2 vcasc2 0 cim_mirror_conventional
Vhz2    level hz2 0

Vhold2  hold2_choke 0 0
Lhold2  hold2_choke hold2_feed  1e9
Rhold2  hold2_feed  xcolumn2.hold 1e15

Lstore_b0   xcolumn2.xcell0.q  vdd 1e9
Lstore_b1   xcolumn2.xcell1.q  vdd 1e9
Lstore_b2   xcolumn2.xcell2.q  vdd 1e9
Lstore_b3   xcolumn2.xcell3.q  vdd 1e9
Lstore_b4   xcolumn2.xcell4.q  vdd 1e9
Lstore_b5   xcolumn2.xcell5.q  vdd 1e9
Lstore_b6   xcolumn2.xcell6.q  vdd 1e9
Lstore_b7   xcolumn2.xcell7.q  vdd 1e9
Lstore_b8   xcolumn2.xcell8.q  vdd 1e9
Lstore_b9   xcolumn2.xcell9.q  vdd 1e9
Lstore_b10  xcolumn2.xcell10.q vdd 1e9
Lstore_b11  xcolumn2.xcell11.q vdd 1e9
Lstore_b12  xcolumn2.xcell12.q vdd 1e9
Lstore_b13  xcolumn2.xcell13.q vdd 1e9
Lstore_b14  xcolumn2.xcell14.q vdd 1e9
Lstore_b15  xcolumn2.xcell15.q vdd 1e9

* --------------------------------------------------------------------------
* Threshold probe, a schematic copy of the column mirror
* --------------------------------------------------------------------------
* The extracted core keeps no device names, so the cascode threshold is read
* from this copy at the same 90 uA, with its output held at the VR level.
Iprobe  vdd probe_in dc 90u
xprobe  probe_in probe_out vcasc vcasc vcasc 0 cim_mirror
Vprobe  probe_out level 0

* reference mirror copy at the same current, for gm/Id of both primaries
Iprobe_ref vdd probe_ref_in dc 90u
xprobe_ref probe_ref_in probe_ref_out vcasr vcasr vcasr 0 cim_mirror_reference
Vprobe_ref probe_ref_out level 0

.control
set num_threads=1

* idle column: hold nodes on RBL, HZ equalized to VR
op
let supply = v(vdd)
let vr_idle = v(vr)
let hold_idle = v(xcolumn.hold)
let hold2_idle = v(xcolumn2.hold)

* read: rows through the read ports, equalize open, levels held
alter vre dc = $&supply
alter vreb dc = 0
alter veq dc = 0
alter veqb dc = $&supply
alter vlevel dc = $&vr_idle
alter vhold dc = $&hold_idle
alter vhold2 dc = $&hold2_idle
alter rhz = 1e-3
alter rhold = 1e-3
alter rhold2 = 1e-3
op

* cascode threshold with the body on the gate against the body on the source
let vth_body = @m.xprobe.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_conventional = @m.xconventional.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_shift_mv = (vth_conventional - vth_body) * 1000
let vcas_mv = v(vcasc) * 1000
let vcas_conventional_mv = v(vcasc2) * 1000
let hz_mv = v(hz) * 1000
let rbl_mv = v(rbl) * 1000
let hold_mv = v(xcolumn.hold) * 1000
echo vth_shift_mv = $&vth_shift_mv
echo vcas_mv = $&vcas_mv
echo vcas_conventional_mv = $&vcas_conventional_mv
echo hz_mv = $&hz_mv
echo rbl_mv = $&rbl_mv
echo hold_mv = $&hold_mv
* gm/Id of the output primaries, column and reference
let gmid_column = @m.xprobe.xm2.msky130_fd_pr__nfet_01v8[gm] / @m.xprobe.xm2.msky130_fd_pr__nfet_01v8[id]
let gmid_reference = @m.xprobe_ref.xm2.msky130_fd_pr__nfet_01v8[gm] / @m.xprobe_ref.xm2.msky130_fd_pr__nfet_01v8[id]
echo gmid_column = $&gmid_column
echo gmid_reference = $&gmid_reference

save i(vhz) i(vhz2)
ac dec 100 1e3 1e10
let body = abs(i(vhz))
let conventional = abs(i(vhz2))
set wr_singlescale
set wr_vecnames
wrdata mirror_ac.txt body conventional
.endc

.end
