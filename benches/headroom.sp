headroom bench, Vds less Vdsat of the signal path at the read
* ============================================================================
* headroom.sp  saturation margin of every signal-path device
* ============================================================================
* The column holds sixteen ones and every X is high, so the read sums 16.
* CLK rises at 20 ns and stays high. The devices on RBL, RBLR and VGP are
* judged in the read, 5 ns after the edge. HZ has no DC level in a held read,
* so the column mirror's output cascode and the fold output are judged at
* the equalize level, just before the edge. Reads are made at code 0 (largest
* RBL against the smallest reference) and at code 16 (largest reference).
* The steering switches, the equalize and sample switches and the latch
* behind its preamplifier are left out because they work in triode or as
* switches by design, the HZ window string because it only sets the clamp
* gates, and the clamps because they are off while HZ stays in the window.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice

* --------------------------------------------------------------------------
* Read-out with its core built from the leaf blocks
* --------------------------------------------------------------------------
* The devices are judged by their schematic names, which the extracted core
* does not keep, so this bench holds its own copy of cim_core and
* cim_readout on the schematic. Headroom is a DC figure, and the drawn
* wiring adds only capacitance.
.subckt cim_core_leaves RBL RBLR VCASC VCASR EQ EQB STB DOUT VBN VBP HZ VR VDD VSS
xcolumn    RBL  HZ  VCASC VCASC VCASC VSS cim_mirror
xreference RBLR VGP VCASR VCASR VCASR VSS cim_mirror_reference
xfold      VGP HZ VS VR EQ EQB VBN VBP VDD VSS cim_fold
xlatch     HZ VS VR EQ EQB STB VBN DOUT VDD VSS cim_latch
.ends cim_core_leaves

.subckt cim_readout_leaves VDD VSS IBIAS CLK
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DIN WE CODE0 CODE1 CODE2 CODE3 CODE4 TEST DOUT
xbias      IBIAS VBP VBC VCASC VCASR VBN VDD VSS cim_bias
xcontrol   CLK CODE0 CODE1 CODE2 CODE3 CODE4 TEST VSS VSS VSS VSS VSS
+          T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+          U0 U1 U2 U3 U4 U5 U6 U7 RE REB EQ EQB STB VBP VDD VSS cim_control
xcolumn    X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+          WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+          DIN WE RE REB
+          T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+          U0 U1 U2 U3 U4 U5 U6 U7 RBL VBP VBC VDD VSS cim_column
xreference T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+          U0 U1 U2 U3 U4 U5 U6 U7 RBLR VBP VBC VDD VSS cim_reference
xcore      RBL RBLR VCASC VCASR EQ EQB STB DECISION VBN VBP HZ VR VDD VSS cim_core_leaves
xdout      DECISION VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_4
.ends cim_readout_leaves

* --------------------------------------------------------------------------
* Supplies, bias and pins
* --------------------------------------------------------------------------
vdd       vdd   0   {vdd}
vdrv      vdrv  0   {vdd}
ibias     ibias 0   10u
xdut      vdd 0 ibias clk
+         x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+         wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         din we code0 code1 code2 code3 code4 test dout cim_readout_leaves
xload     dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4
cdout     dout  0   20f
.nodeset v(xdut.vcasc)=0.85 v(xdut.vcasr)=0.85

* read code, 0 or 16, on the CODE4 pin alone
.param code=0

* pin sources through kit buffers on the driver supply
vclk_src  clk_src  0 pwl(0 0 19.95n 0 20.05n {vdd})
xclk_drv  clk_src  0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vrow_src  row_src  0 {vdd}
xrow_drv  row_src  0 0 vdrv vdrv row sky130_fd_sc_hd__buf_8
vlow_src  low_src  0 0
xlow_drv  low_src  0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
vcode_src code_src 0 {vdd*code/16}
xcode_drv code_src 0 0 vdrv vdrv code4 sky130_fd_sc_hd__buf_2
vx0  x0  row 0
vx1  x1  row 0
vx2  x2  row 0
vx3  x3  row 0
vx4  x4  row 0
vx5  x5  row 0
vx6  x6  row 0
vx7  x7  row 0
vx8  x8  row 0
vx9  x9  row 0
vx10 x10 row 0
vx11 x11 row 0
vx12 x12 row 0
vx13 x13 row 0
vx14 x14 row 0
vx15 x15 row 0
vwl0  wl0  low 0
vwl1  wl1  low 0
vwl2  wl2  low 0
vwl3  wl3  low 0
vwl4  wl4  low 0
vwl5  wl5  low 0
vwl6  wl6  low 0
vwl7  wl7  low 0
vwl8  wl8  low 0
vwl9  wl9  low 0
vwl10 wl10 low 0
vwl11 wl11 low 0
vwl12 wl12 low 0
vwl13 wl13 low 0
vwl14 wl14 low 0
vwl15 wl15 low 0
vdin  din  low 0
vwe   we   low 0
vtest test low 0
vcode0 code0 low 0
vcode1 code1 low 0
vcode2 code2 low 0
vcode3 code3 low 0

* sixteen stored ones
.ic v(xdut.xcolumn.xcell0.q)={vdd}  v(xdut.xcolumn.xcell0.qb)=0
.ic v(xdut.xcolumn.xcell1.q)={vdd}  v(xdut.xcolumn.xcell1.qb)=0
.ic v(xdut.xcolumn.xcell2.q)={vdd}  v(xdut.xcolumn.xcell2.qb)=0
.ic v(xdut.xcolumn.xcell3.q)={vdd}  v(xdut.xcolumn.xcell3.qb)=0
.ic v(xdut.xcolumn.xcell4.q)={vdd}  v(xdut.xcolumn.xcell4.qb)=0
.ic v(xdut.xcolumn.xcell5.q)={vdd}  v(xdut.xcolumn.xcell5.qb)=0
.ic v(xdut.xcolumn.xcell6.q)={vdd}  v(xdut.xcolumn.xcell6.qb)=0
.ic v(xdut.xcolumn.xcell7.q)={vdd}  v(xdut.xcolumn.xcell7.qb)=0
.ic v(xdut.xcolumn.xcell8.q)={vdd}  v(xdut.xcolumn.xcell8.qb)=0
.ic v(xdut.xcolumn.xcell9.q)={vdd}  v(xdut.xcolumn.xcell9.qb)=0
.ic v(xdut.xcolumn.xcell10.q)={vdd} v(xdut.xcolumn.xcell10.qb)=0
.ic v(xdut.xcolumn.xcell11.q)={vdd} v(xdut.xcolumn.xcell11.qb)=0
.ic v(xdut.xcolumn.xcell12.q)={vdd} v(xdut.xcolumn.xcell12.qb)=0
.ic v(xdut.xcolumn.xcell13.q)={vdd} v(xdut.xcolumn.xcell13.qb)=0
.ic v(xdut.xcolumn.xcell14.q)={vdd} v(xdut.xcolumn.xcell14.qb)=0
.ic v(xdut.xcolumn.xcell15.q)={vdd} v(xdut.xcolumn.xcell15.qb)=0

.save v(clk) v(xdut.rbl) v(xdut.rblr) v(xdut.hz)
* RBL is still settling when the read devices are judged; at reltol 1e-4
* every device came within 1.1 mV of a run at a 2 ps step, at sf and fs
.option klu reltol=1e-4

.control
* read devices: column and reference unit sources and cascodes, both
* mirrors but the column output cascode, the fold diode and the VR follower
set read = ( xcolumn.xcell15.xmu.msky130_fd_pr__pfet_01v8
+ xcolumn.xcell15.xmc.msky130_fd_pr__pfet_01v8_lvt
+ xcolumn.xhalf.xmu.msky130_fd_pr__pfet_01v8
+ xcolumn.xhalf.xmc.msky130_fd_pr__pfet_01v8_lvt
+ xcolumn.xpedestal0.xmu.msky130_fd_pr__pfet_01v8
+ xcolumn.xpedestal0.xmc.msky130_fd_pr__pfet_01v8_lvt
+ xreference.xcell15.xmu.msky130_fd_pr__pfet_01v8
+ xreference.xcell15.xmc.msky130_fd_pr__pfet_01v8_lvt
+ xreference.xhalf.xmu.msky130_fd_pr__pfet_01v8
+ xreference.xhalf.xmc.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xcolumn.xm1.msky130_fd_pr__nfet_01v8
+ xcore.xcolumn.xm2.msky130_fd_pr__nfet_01v8
+ xcore.xcolumn.xm3.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xreference.xm1.msky130_fd_pr__nfet_01v8
+ xcore.xreference.xm2.msky130_fd_pr__nfet_01v8
+ xcore.xreference.xm3.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xreference.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xfold.xmp1.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xfold.xmt.msky130_fd_pr__nfet_01v8
+ xcore.xfold.xma.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xfold.xmb.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xfold.xml1.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xfold.xml2.msky130_fd_pr__pfet_01v8_lvt )

* equalize devices: the two that drive HZ, and the latch preamplifier, whose
* inputs HZ and the sample sit at VR until the edge and which must have its
* gain where HZ crosses the sample
set idle = ( xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xfold.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xlatch.xmat.msky130_fd_pr__nfet_01v8
+ xcore.xlatch.xma1.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xlatch.xma2.msky130_fd_pr__nfet_01v8_lvt )

let least = 1e6
let missing = 0
foreach code 0 16
  alterparam code=$code
  reset

  * one transient a code, stopped before the edge for the idle devices
  delete all
  stop when time = 19.5n
  foreach phase 1 2
    if $phase = 1
      set state = idle
      set devices = ( $idle )
      tran 1n 25n
    else
      set state = read
      set devices = ( $read )
      resume
    end
    foreach device $devices
      * a lookup that fails leaves the old value, so both start below zero
      let vds = -1
      let vdsat = -1
      * braces keep [vds] from being read as an index into the list
      let vds = abs(@m.xdut.{$device}[vds])
      let vdsat = abs(@m.xdut.{$device}[vdsat])
      if vds < 0 or vdsat < 0
        echo "code $code $state $device has no operating point"
        let missing = missing + 1
      else
        let margin = (vds - vdsat) * 1000
        echo "code $code $state $device vds $&vds vdsat $&vdsat margin_mv $&margin"
        if margin < least
          let least = margin
        end
      end
    end
  end
end
if missing > 0
  echo "headroom incomplete, $&missing devices unread"
else
  echo "margin_mv = $&least"
end
.endc

.end
