mirror_ac: column mirror AC at an 80 uA column current
* ==========================================================================
* mirror_ac.sp  column mirror bandwidth, body-biased and conventional
* ==========================================================================
* mirror_ac.txt holds one header line and three columns: frequency (Hz),
* |Iout/Iin| of cim_mirror and |Iout/Iin| of the conventional mirror.

.include $ROOT/spice/cim_column.spice

* --------------------------------------------------------------------------
* Conventional mirror
* --------------------------------------------------------------------------
* Same devices as cim_mirror, with each cascode body on its own source.
.subckt cim_mirror_conventional IN OUT VCAS VSS
XM1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.8 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM2 d2 IN VSS VSS sky130_fd_pr__nfet_01v8 L=1.8 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM3 IN VCAS d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=96 nf=8
+ ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+2)/2) * (W/nf + 0.29)' ps='2*int((nf+1)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM4 OUT VCAS d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=96 nf=8
+ ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+2)/2) * (W/nf + 0.29)' ps='2*int((nf+1)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XR1 g1 IN VSS sky130_fd_pr__res_high_po_0p69 L=4 mult=1
.ends cim_mirror_conventional

* --------------------------------------------------------------------------
* Supply and column controls
* --------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vhigh   high 0 {vdd}

* --------------------------------------------------------------------------
* Body-biased mirror on its own bias and column
* --------------------------------------------------------------------------
* Rows are steered onto RBL through the precharge path (T and REB high),
* which ignores the stored bit, because the write driver cannot write all
* sixteen rows at once in the operating point. The test source takes the
* half precharge unit (2.5 uA) back out, leaving 16 units and the pedestal.
Ibias   ibias 0 10u
xbias   ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 high
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl vbp vbc vdd 0 cim_column
Iin     0 rbl dc -2.5u ac 1
* cascode bodies tied to VCAS through a probe for their current
Vbody   vcasc vb 0
xmirror rbl hz vcasc vb 0 cim_mirror
* HZ held at VR
Vhz     hz 0 0.8

* --------------------------------------------------------------------------
* Conventional mirror on its own bias and column
* --------------------------------------------------------------------------
Ibias2  ibias2 0 10u
xbias2  ibias2 vbp2 vbc2 vcasc2 vcasr2 vbn2 vdd 0 cim_bias
xcolumn2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 high
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl2 vbp2 vbc2 vdd 0 cim_column
Iin2    0 rbl2 dc -2.5u ac 1
xconventional rbl2 hz2 vcasc2 0 cim_mirror_conventional
Vhz2    hz2 0 0.8

.control
set num_threads=1
save i(vhz) i(vhz2)
ac dec 100 1e6 1e10
let body = abs(i(vhz))
let conventional = abs(i(vhz2))
set wr_singlescale
set wr_vecnames
wrdata mirror_ac.txt body conventional
.endc

.end
