control bench, equalize release, strobe and integration window of a read edge
* ============================================================================
* control.sp  read timing of cim_control on its fold and latch loads
* ============================================================================

.include $ROOT/spice/cim_control.spice

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
* The control has its own supply, so its current stands alone.
vdd       vdd   0   {vdd}
vctl      vctl  0   {vdd}
vdrv      vdrv  0   {vdd}

ibias     ibias 0   10u
xbias     ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias

* VBP carries the unit sources of both columns, 32 cells and 42 half cells,
* here as one device of 53 units' width, so that a kick on the line is as
* small as in the read-out
xunits    0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=7 W=742 nf=53
+         ad=109.62 as=109.62 pd=771.66 ps=771.66 nrd=0.00039 nrs=0.00039 sa=0 sb=0 sd=0 mult=1

* --------------------------------------------------------------------------
* Pin sources through kit buffers on the driver supply
* --------------------------------------------------------------------------
* CLK is low to 10 ns, then 100 MHz with 5 ns high. The third edge (30 ns)
* is judged, after two reads and resets.
vclk_src  clk_src 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
xclk_drv  clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vlow_src  low_src 0 0
xlow_drv  low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------------
* Device under test, code 0
* --------------------------------------------------------------------------
xdut      clk low low low low low low low low low low low
+         t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+         u0 u1 u2 u3 u4 u5 u6 u7 re reb eq eqb stb vbp vctl 0 cim_control

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* EQ, EQB and STB drive the real fold and latch. The fold mirror is held
* off (VGP on VDD), so HZ rests at VR, and a half unit into HZ gives the
* latch a decision to make at each strobe.
xfold     vdd hz vs vr eq eqb vbn vbp vdd 0 cim_fold
xlatch    hz vs vr eq eqb stb vbn dout vdd 0 cim_latch
xdout     dout 0 0 vdd vdd dout_pin sky130_fd_sc_hd__buf_4
xhalf     hz vbp vdd vdd sky130_fd_pr__pfet_01v8 L=7 W=7 nf=1
+         ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041 sa=0 sb=0 sd=0 mult=1

* read and precharge gates of the column on RE and REB
xre0      low re 0 0 vdd vdd re_load0 sky130_fd_sc_hd__and2_1
xre1      low re 0 0 vdd vdd re_load1 sky130_fd_sc_hd__and2_1
xre2      low re 0 0 vdd vdd re_load2 sky130_fd_sc_hd__and2_1
xre3      low re 0 0 vdd vdd re_load3 sky130_fd_sc_hd__and2_1
xre4      low re 0 0 vdd vdd re_load4 sky130_fd_sc_hd__and2_1
xre5      low re 0 0 vdd vdd re_load5 sky130_fd_sc_hd__and2_1
xre6      low re 0 0 vdd vdd re_load6 sky130_fd_sc_hd__and2_1
xre7      low re 0 0 vdd vdd re_load7 sky130_fd_sc_hd__and2_1
xre8      low re 0 0 vdd vdd re_load8 sky130_fd_sc_hd__and2_1
xre9      low re 0 0 vdd vdd re_load9 sky130_fd_sc_hd__and2_1
xre10     low re 0 0 vdd vdd re_load10 sky130_fd_sc_hd__and2_1
xre11     low re 0 0 vdd vdd re_load11 sky130_fd_sc_hd__and2_1
xre12     low re 0 0 vdd vdd re_load12 sky130_fd_sc_hd__and2_1
xre13     low re 0 0 vdd vdd re_load13 sky130_fd_sc_hd__and2_1
xre14     low re 0 0 vdd vdd re_load14 sky130_fd_sc_hd__and2_1
xre15     low re 0 0 vdd vdd re_load15 sky130_fd_sc_hd__and2_1
xreb0     low reb 0 0 vdd vdd reb_load0 sky130_fd_sc_hd__and2_1
xreb1     low reb 0 0 vdd vdd reb_load1 sky130_fd_sc_hd__and2_1
xreb2     low reb 0 0 vdd vdd reb_load2 sky130_fd_sc_hd__and2_1
xreb3     low reb 0 0 vdd vdd reb_load3 sky130_fd_sc_hd__and2_1
xreb4     low reb 0 0 vdd vdd reb_load4 sky130_fd_sc_hd__and2_1
xreb5     low reb 0 0 vdd vdd reb_load5 sky130_fd_sc_hd__and2_1
xreb6     low reb 0 0 vdd vdd reb_load6 sky130_fd_sc_hd__and2_1
xreb7     low reb 0 0 vdd vdd reb_load7 sky130_fd_sc_hd__and2_1
xreb8     low reb 0 0 vdd vdd reb_load8 sky130_fd_sc_hd__and2_1
xreb9     low reb 0 0 vdd vdd reb_load9 sky130_fd_sc_hd__and2_1
xreb10    low reb 0 0 vdd vdd reb_load10 sky130_fd_sc_hd__and2_1
xreb11    low reb 0 0 vdd vdd reb_load11 sky130_fd_sc_hd__and2_1
xreb12    low reb 0 0 vdd vdd reb_load12 sky130_fd_sc_hd__and2_1
xreb13    low reb 0 0 vdd vdd reb_load13 sky130_fd_sc_hd__and2_1
xreb14    low reb 0 0 vdd vdd reb_load14 sky130_fd_sc_hd__and2_1
xreb15    low reb 0 0 vdd vdd reb_load15 sky130_fd_sc_hd__and2_1
xreb16    low reb 0 0 vdd vdd reb_load16 sky130_fd_sc_hd__and2_1

.save v(clk) v(eq) v(stb) v(vctl) i(vctl)
* at tt, 0 C these edges matched a 1 ps step at reltol 1e-5 within 2 ps
.option reltol=1e-4
.tran 10p 41n

.control
run

* --------------------------------------------------------------------------
* Edges at half the supply
* --------------------------------------------------------------------------
* A failed measure keeps its starting value, so each starts out of range
* and all are checked before a figure is printed. The first edge follows the
* operating point, and the judged read starts at the third.
let half         = v(vctl)[0] / 2
let first_edge   = -1
let first_strobe = -1
let clock_edge   = -1
let next_edge    = -1
let release_time = -1
let strobe_time  = -1
let charge       = 1
meas tran first_edge   when v(clk)=$&half rise=1
meas tran first_strobe when v(stb)=$&half rise=1
meas tran clock_edge   when v(clk)=$&half rise=1 td=27n
meas tran next_edge    when v(clk)=$&half rise=1 td=37n
meas tran release_time when v(eq)=$&half  fall=1 td=27n
meas tran strobe_time  when v(stb)=$&half rise=1 td=27n

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
if first_edge < 0 or first_strobe < 0 or clock_edge < 0 or next_edge < 0
  echo "control incomplete, a clock or strobe edge is missing"
else
  if release_time < 0 or strobe_time < 0
    echo "control incomplete, the release or the strobe is missing"
  else
    * supply current of the control over the judged cycle
    meas tran charge integ i(vctl) from=$&clock_edge to=$&next_edge
    if charge > 0
      echo "control incomplete, no supply charge over the cycle"
    else
      let release_ns = (release_time - clock_edge) * 1e9
      let strobe_ns  = (strobe_time - clock_edge) * 1e9
      let window_ns  = strobe_ns - release_ns
      * the judged read's strobe less the first read's
      let shift_ps   = (strobe_ns - (first_strobe - first_edge) * 1e9) * 1e3
      let supply_ua  = -charge / (next_edge - clock_edge) * 1e6
      echo "release_ns = $&release_ns"
      echo "strobe_ns = $&strobe_ns"
      echo "window_ns = $&window_ns"
      echo "strobe_shift_ps = $&shift_ps"
      echo "supply_ua = $&supply_ua"
    end
  end
end
.endc

.end
