body_diode bench, p-well current of each mirror cascode at full column
* ============================================================================
* body_diode.sp  cascode body current, full column at codes 0 and 16
* ============================================================================
* Each cascode sits in its own p-well in a deep n-well, with its body tied to
* its gate, VCAS. The p-well carries the device's source and drain junctions
* and the p-well to deep n-well junction, which the MOSFET model leaves out
* and this bench adds as the kit's diode_pw2dn on each well. Each p-well is
* fed through its own probe, so every current is signed out of one device's
* p-well and a forward-biased junction counts positive.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/benches/stimulus/body_diode.inc

* --------------------------------------------------------------------------
* The read-out's top level with the four cascode bodies on probes
* --------------------------------------------------------------------------
* Same as cim_readout but for the body connections of xcore.
.subckt cim_readout_probed VDD VSS IBIAS CLK
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DIN WE CODE0 CODE1 CODE2 CODE3 CODE4 TEST DOUT
xbias     IBIAS VBP VBC VCASC VCASR VBN VDD VSS cim_bias
xcontrol  CLK CODE0 CODE1 CODE2 CODE3 CODE4 TEST VSS VSS VSS VSS VSS
+         T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RE REB EQ EQB STB VBP VDD VSS cim_control
xcolumn   X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+         WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+         DIN WE RE REB
+         T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RBL VBP VBC VDD VSS cim_column
xreference T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RBLR VBP VBC VDD VSS cim_reference
xcore     RBL RBLR VCASC VCASR BCI BCO BRI BRO EQ EQB STB DECISION VBN VBP HZ VR VDD VSS cim_core
xdout     DECISION VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_4

* probes, then p-well to deep n-well: about 14 um x 6 um of p-well around
* the four 12 um fingers, 40 um round; the deep n-wells sit at VDD
vci VCASC BCI 0
vco VCASC BCO 0
vri VCASR BRI 0
vro VCASR BRO 0
xwci BCI VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
xwco BCO VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
xwri BRI VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
xwro BRO VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
.ends cim_readout_probed

* --------------------------------------------------------------------------
* Harness
* --------------------------------------------------------------------------
vdd       vdd   0   {vdd}
vdrv      vdrv  0   {vdd}
ibias     ibias 0   10u
xdut      vdd 0 ibias clk
+         x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+         wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         din we code0 code1 code2 code3 code4 test dout cim_readout_probed
xload     dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4
cdout     dout  0   20f

* The operating point has a second, false solution with VCASC below ground
* and the column mirror off, which the gmin steps reach at ff, 85 C. The
* node set starts the search at the real bias.
.nodeset v(xdut.vcasc)=0.85 v(xdut.vcasr)=0.85

.save v(clk) v(dout) v(xdut.hz) v(xdut.vcasc)
+ i(v.xdut.vci) i(v.xdut.vco) i(v.xdut.vri) i(v.xdut.vro)
* averages: default tolerances, with trtol 1 as in the decision benches
.option klu trtol=1
.tran 1n {tstop}

.control
run
* a probe's current flows from VCAS into the p-well, so it is the p-well's
* outward current
let column_input = i(v.xdut.vci)
let column_output = i(v.xdut.vco)
let reference_input = i(v.xdut.vri)
let reference_output = i(v.xdut.vro)
* HZ may never fall more than 0.3 V below VCASC
let margin = v(xdut.hz) - v(xdut.vcasc) + 0.3
let hz_margin_mv = vecmin(margin) * 1000
echo hz_margin_mv = $&hz_margin_mv
set wr_singlescale
set wr_vecnames
wrdata body_diode.txt v(clk) v(dout) column_input column_output reference_input reference_output
.endc

.end
