* ============================================================================
* harness.inc  supplies, bias and pin loads of the column benches
* ============================================================================

* supplies; pin drivers have their own so the read-out's power stands alone
vdd       vdd   0   {vdd}
vdrv      vdrv  0   {vdd}

* reference current drawn out of IBIAS
ibias     ibias 0   10u

* device under test
xdut      vdd 0 ibias clk
+         x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+         wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         din we code0 code1 code2 code3 code4 test dout cim_readout

* DOUT load: a kit inverter input and 20 fF of wire
xload     dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4
cdout     dout  0   20f

* The operating point has a second, false solution with VCASC below ground
* and the column mirror off, which the gmin steps reach at ff, 85 C. The
* node set starts the search at the real bias.
.nodeset v(xdut.vcasc)=0.85 v(xdut.vcasr)=0.85
