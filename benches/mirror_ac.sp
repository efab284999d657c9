mirror_ac: column mirror AC at an 80 uA column current
* ==========================================================================
* mirror_ac.sp  column mirror bandwidth, body-biased and conventional
* ==========================================================================
* mirror_ac.txt holds one header line and three columns: frequency (Hz),
* |Iout/Iin| of the column mirror in cim_core and |Iout/Iin| of the
* conventional mirror beside it.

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
XR1 g1 IN VSS sky130_fd_pr__res_high_po_0p69 L=1.4 mult=1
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

* --------------------------------------------------------------------------
* Column mirror in the core, idle with HZ held at VR
* --------------------------------------------------------------------------
* Rows are steered onto RBL through the precharge path (T and REB high),
* which ignores the stored bit, because the write driver cannot write all
* sixteen rows at once in the operating point. The test source takes the
* half precharge unit (2.5 uA) back out, so the mirror carries the 16 units
* and the 2-unit pedestal. The reference sits at code 16, and the 2.5 uA
* that the fold carries above the column flows into VR.
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 high
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl vbp vbc vdd 0 cim_column
Iin     0 rbl dc -2.5u ac 1
xreference high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 rblr vbp vbc vdd 0 cim_reference
* cascode bodies tied to VCASC through a probe for their current
Vbody   vcasc vb 0
xcore   rbl rblr vcasc vcasr vb vb vcasr vcasr high 0 0 dout vbn vbp hz vr vdd 0 cim_core
Vhz     hz vr 0

* --------------------------------------------------------------------------
* Conventional mirror on its own column, HZ held at the level of VR
* --------------------------------------------------------------------------
* A follower of VR holds the output, because this mirror has no fold to
* supply its 90 uA.
xvcas2  vbp vcasc2 vdd 0 vcas_conventional
xcolumn2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 high
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl2 vbp vbc vdd 0 cim_column
Iin2    0 rbl2 dc -2.5u ac 1
xconventional rbl2 hz2 vcasc2 0 cim_mirror_conventional
Ehz2    hz2_level 0 vr 0 1
Vhz2    hz2 hz2_level 0

* --------------------------------------------------------------------------
* Threshold probe, a schematic copy of the column mirror
* --------------------------------------------------------------------------
* The extracted core keeps no device names, so the cascode threshold is read
* from this copy at the same 90 uA, with its output held at the VR level.
Iprobe  vdd probe_in dc 90u
xprobe  probe_in probe_out vcasc vcasc vcasc 0 cim_mirror
Eprobe  probe_level 0 vr 0 1
Vprobe  probe_out probe_level 0

* reference mirror copy at the same current, for gm/Id of both primaries
Iprobe_ref vdd probe_ref_in dc 90u
xprobe_ref probe_ref_in probe_ref_out vcasr vcasr vcasr 0 cim_mirror_reference
Vprobe_ref probe_ref_out probe_level 0

.control
set num_threads=1
op
* cascode threshold with the body on the gate against the body on the source
let vth_body = @m.xprobe.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_conventional = @m.xconventional.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_shift_mv = (vth_conventional - vth_body) * 1000
let vcas_mv = v(vcasc) * 1000
let vcas_conventional_mv = v(vcasc2) * 1000
let hz_mv = v(vr) * 1000
echo vth_shift_mv = $&vth_shift_mv
echo vcas_mv = $&vcas_mv
echo vcas_conventional_mv = $&vcas_conventional_mv
echo hz_mv = $&hz_mv
* gm/Id of the output primaries, column and reference
let gmid_column = @m.xprobe.xm2.msky130_fd_pr__nfet_01v8[gm] / @m.xprobe.xm2.msky130_fd_pr__nfet_01v8[id]
let gmid_reference = @m.xprobe_ref.xm2.msky130_fd_pr__nfet_01v8[gm] / @m.xprobe_ref.xm2.msky130_fd_pr__nfet_01v8[id]
echo gmid_column = $&gmid_column
echo gmid_reference = $&gmid_reference
save i(vhz) i(vhz2)
ac dec 100 1e6 1e10
let body = abs(i(vhz))
let conventional = abs(i(vhz2))
set wr_singlescale
set wr_vecnames
wrdata mirror_ac.txt body conventional
.endc

.end
