body_diode bench, cascode p-well currents in a held read of a full column
* ============================================================================
* body_diode.sp  cascode body current, held reads at codes 16 and 0
* ============================================================================
* Each cascode sits in its own p-well in a deep n-well, with its body tied to
* its gate, VCAS. Each p-well is fed through its own probe, so every current
* is signed out of one device's p-well and a forward-biased source or drain
* junction counts positive.
*
* The p-well to deep n-well junction is left out. It is reverse biased by
* more than 1 V in every state, where the kit's diode_pw2dn passes a few pA,
* but ngspice's level 3 diode of that model card puts microamperes of false
* current into the well in a transient. With it, the operating point at ff,
* 1.98 V, 85 C lands at VCASC near 0.62 V with the well currents off by
* microamperes.
*
* Two columns, each with its own bias, read sixteen stored ones, one at
* code 16 and one at code 0, where the RBL clamp takes the read's excess. The
* read is held, so the body currents are DC. Each column first settles idle,
* and its read then starts from the levels that this leaves: the RBL clamp's
* hold node at the idle RBL level and HZ held by an ideal source at the idle
* equalize level VR. The transient of the held read shows that it is static.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice

* --------------------------------------------------------------------------
* Supply and controls
* --------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vhigh   high 0 {vdd}

* idle levels first; the .control section switches them to the read
Vre     re   0 0
Vreb    reb  0 {vdd}
Veq     eq   0 {vdd}
Veqb    eqb  0 0

* --------------------------------------------------------------------------
* Read at code 16
* --------------------------------------------------------------------------
Ibias16 ibias16 0 10u
xbias16 ibias16 vbp16 vbc16 vcasc16 vcasr16 vbn16 vdd 0 cim_bias

xcolumn16 high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 re reb
+       high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0
+       rbl16 vbp16 vbc16 vdd 0 cim_column
xreference16 high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 rblr16 vbp16 vbc16 vdd 0 cim_reference

* mirror inputs, and one probe per cascode p-well
Vin16   rbl16  rbl16_core  0
Vinr16  rblr16 rblr16_core 0
Vci16   vcasc16 bci16 0
Vco16   vcasc16 bco16 0
Vri16   vcasr16 bri16 0
Vro16   vcasr16 bro16 0
xcore16 rbl16_core rblr16_core vcasc16 vcasr16 bci16 bco16 bri16 bro16 eq eqb 0 dout16
+       vbn16 vbp16 hz16 vr16 vdd 0 cim_core

* HZ is free in the idle operating point and held at the idle VR level in
* the read, through Rhz16, which the .control section shorts.
Vlevel16 level16 0    0
Rhz16    level16 hz16 1e15

* The clamp's hold node floats in a read and is held at its idle level
* through Rhold16, which the .control section shorts.
Vhold16  hold16 0 0
Rhold16  hold16 xcolumn16.hold 1e15

* Stored ones are tied to the supply. A node set leaves the cells at their
* metastable point in the operating point.
Rstore16_0   xcolumn16.xcell0.q  vdd 1
Rstore16_1   xcolumn16.xcell1.q  vdd 1
Rstore16_2   xcolumn16.xcell2.q  vdd 1
Rstore16_3   xcolumn16.xcell3.q  vdd 1
Rstore16_4   xcolumn16.xcell4.q  vdd 1
Rstore16_5   xcolumn16.xcell5.q  vdd 1
Rstore16_6   xcolumn16.xcell6.q  vdd 1
Rstore16_7   xcolumn16.xcell7.q  vdd 1
Rstore16_8   xcolumn16.xcell8.q  vdd 1
Rstore16_9   xcolumn16.xcell9.q  vdd 1
Rstore16_10  xcolumn16.xcell10.q vdd 1
Rstore16_11  xcolumn16.xcell11.q vdd 1
Rstore16_12  xcolumn16.xcell12.q vdd 1
Rstore16_13  xcolumn16.xcell13.q vdd 1
Rstore16_14  xcolumn16.xcell14.q vdd 1
Rstore16_15  xcolumn16.xcell15.q vdd 1

* --------------------------------------------------------------------------
* Read at code 0
* --------------------------------------------------------------------------
* code 0 turns every T bit off and every top-up bit on
Ibias0  ibias0 0 10u
xbias0  ibias0 vbp0 vbc0 vcasc0 vcasr0 vbn0 vdd 0 cim_bias

xcolumn0 high high high high high high high high high high high high high high high high
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 re reb
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       high high high high high high high high
+       rbl0 vbp0 vbc0 vdd 0 cim_column
xreference0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       high high high high high high high high rblr0 vbp0 vbc0 vdd 0 cim_reference

Vin0    rbl0  rbl0_core  0
Vinr0   rblr0 rblr0_core 0
Vci0    vcasc0 bci0 0
Vco0    vcasc0 bco0 0
Vri0    vcasr0 bri0 0
Vro0    vcasr0 bro0 0
xcore0  rbl0_core rblr0_core vcasc0 vcasr0 bci0 bco0 bri0 bro0 eq eqb 0 dout0
+       vbn0 vbp0 hz0 vr0 vdd 0 cim_core

Vlevel0  level0  0    0
Rhz0     level0  hz0  1e15

Vhold0   hold0  0 0
Rhold0   hold0  xcolumn0.hold 1e15

Rstore0_0    xcolumn0.xcell0.q  vdd 1
Rstore0_1    xcolumn0.xcell1.q  vdd 1
Rstore0_2    xcolumn0.xcell2.q  vdd 1
Rstore0_3    xcolumn0.xcell3.q  vdd 1
Rstore0_4    xcolumn0.xcell4.q  vdd 1
Rstore0_5    xcolumn0.xcell5.q  vdd 1
Rstore0_6    xcolumn0.xcell6.q  vdd 1
Rstore0_7    xcolumn0.xcell7.q  vdd 1
Rstore0_8    xcolumn0.xcell8.q  vdd 1
Rstore0_9    xcolumn0.xcell9.q  vdd 1
Rstore0_10   xcolumn0.xcell10.q vdd 1
Rstore0_11   xcolumn0.xcell11.q vdd 1
Rstore0_12   xcolumn0.xcell12.q vdd 1
Rstore0_13   xcolumn0.xcell13.q vdd 1
Rstore0_14   xcolumn0.xcell14.q vdd 1
Rstore0_15   xcolumn0.xcell15.q vdd 1

.option klu

.control
set num_threads=1

* idle columns: hold nodes on RBL, HZ equalized to VR
op
let supply = v(vdd)
let vr16_idle = v(vr16)
let vr0_idle = v(vr0)
let hold16_idle = v(xcolumn16.hold)
let hold0_idle = v(xcolumn0.hold)

* read: rows through the read ports, equalize open, levels held
alter vre dc = $&supply
alter vreb dc = 0
alter veq dc = 0
alter veqb dc = $&supply
alter vlevel16 dc = $&vr16_idle
alter vlevel0 dc = $&vr0_idle
alter vhold16 dc = $&hold16_idle
alter vhold0 dc = $&hold0_idle
alter rhz16 = 1e-3
alter rhz0 = 1e-3
alter rhold16 = 1e-3
alter rhold0 = 1e-3

* the held read; the post script averages 20 ns to 40 ns
save v(vcasc16) v(vcasc0) i(vin16) i(vinr16) i(vin0) i(vinr0)
save i(vci16) i(vco16) i(vri16) i(vro16) i(vci0) i(vco0) i(vri0) i(vro0)
tran 1n 40n

* mirror currents and cascode gate levels at the end of the read
let column16_ua = i(vin16)[length(time) - 1] * 1e6
let reference16_ua = i(vinr16)[length(time) - 1] * 1e6
let column0_ua = i(vin0)[length(time) - 1] * 1e6
let reference0_ua = i(vinr0)[length(time) - 1] * 1e6
let vcasc16_mv = v(vcasc16)[length(time) - 1] * 1000
let vcasc0_mv = v(vcasc0)[length(time) - 1] * 1000
let vcasc16_drift_uv = (vecmax(v(vcasc16)) - vecmin(v(vcasc16))) * 1e6
let vcasc0_drift_uv = (vecmax(v(vcasc0)) - vecmin(v(vcasc0))) * 1e6
echo column16_ua = $&column16_ua
echo reference16_ua = $&reference16_ua
echo column0_ua = $&column0_ua
echo reference0_ua = $&reference0_ua
echo vcasc16_mv = $&vcasc16_mv
echo vcasc0_mv = $&vcasc0_mv
echo vcasc16_drift_uv = $&vcasc16_drift_uv
echo vcasc0_drift_uv = $&vcasc0_drift_uv

* a probe's current flows from VCAS into the p-well, so it is the p-well's
* outward current
let column_input_16 = i(vci16)
let column_output_16 = i(vco16)
let reference_input_16 = i(vri16)
let reference_output_16 = i(vro16)
let column_input_0 = i(vci0)
let column_output_0 = i(vco0)
let reference_input_0 = i(vri0)
let reference_output_0 = i(vro0)
set wr_singlescale
set wr_vecnames
wrdata body_diode.txt column_input_16 column_output_16 reference_input_16 reference_output_16 column_input_0 column_output_0 reference_input_0 reference_output_0
.endc

.end
