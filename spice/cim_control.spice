* ==========================================================================
* cim_control.spice  code decoder, read enable and read timing
* ==========================================================================

.subckt cim_control CLK CODE0 CODE1 CODE2 CODE3 CODE4 TEST TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ U0 U1 U2 U3 U4 U5 U6 U7 RE REB EQ EQB STB VBP VDD VSS

* ----------------------------------------------------------------------
* Code select
* ----------------------------------------------------------------------
Xmux21     CODE0 TCODE0 TEST VSS VSS VDD VDD c0 sky130_fd_sc_hd__mux2_1
Xmux22     CODE1 TCODE1 TEST VSS VSS VDD VDD c1 sky130_fd_sc_hd__mux2_1
Xmux23     CODE2 TCODE2 TEST VSS VSS VDD VDD c2 sky130_fd_sc_hd__mux2_1
Xmux24     CODE3 TCODE3 TEST VSS VSS VDD VDD c3 sky130_fd_sc_hd__mux2_1
Xmux25     CODE4 TCODE4 TEST VSS VSS VDD VDD c4 sky130_fd_sc_hd__mux2_1

* ----------------------------------------------------------------------
* Three-bit thermometer of c2..c0
* ----------------------------------------------------------------------
Xor31      c0 c1 c2 VSS VSS VDD VDD p0 sky130_fd_sc_hd__or3_1
Xor21      c1 c2 VSS VSS VDD VDD p1 sky130_fd_sc_hd__or2_1
Xa21o1     c1 c0 c2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__a21o_1
Xo21a1     c1 c0 c2 VSS VSS VDD VDD p4 sky130_fd_sc_hd__o21a_1
Xand21     c2 c1 VSS VSS VDD VDD p5 sky130_fd_sc_hd__and2_1
Xand31     c2 c1 c0 VSS VSS VDD VDD p6 sky130_fd_sc_hd__and3_1

* ----------------------------------------------------------------------
* T bits, codes 16 to 31 give all ones
* ----------------------------------------------------------------------
Xor32      c4 c3 p0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__or3_2
Xor33      c4 c3 p1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__or3_2
Xor34      c4 c3 p2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__or3_2
Xor35      c4 c3 c2 VSS VSS VDD VDD T3 sky130_fd_sc_hd__or3_2
Xor36      c4 c3 p4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__or3_2
Xor37      c4 c3 p5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__or3_2
Xor38      c4 c3 p6 VSS VSS VDD VDD T6 sky130_fd_sc_hd__or3_2
Xor22      c4 c3 VSS VSS VDD VDD T7 sky130_fd_sc_hd__or2_2
Xa21o2     c3 p0 c4 VSS VSS VDD VDD T8 sky130_fd_sc_hd__a21o_2
Xa21o3     c3 p1 c4 VSS VSS VDD VDD T9 sky130_fd_sc_hd__a21o_2
Xa21o4     c3 p2 c4 VSS VSS VDD VDD T10 sky130_fd_sc_hd__a21o_2
Xa21o5     c3 c2 c4 VSS VSS VDD VDD T11 sky130_fd_sc_hd__a21o_2
Xa21o6     c3 p4 c4 VSS VSS VDD VDD T12 sky130_fd_sc_hd__a21o_2
Xa21o7     c3 p5 c4 VSS VSS VDD VDD T13 sky130_fd_sc_hd__a21o_2
Xa21o8     c3 p6 c4 VSS VSS VDD VDD T14 sky130_fd_sc_hd__a21o_2
Xbuf1      c4 VSS VSS VDD VDD T15 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Top-up bits, U_j = NOT T_(7-j)
* ----------------------------------------------------------------------
Xnor21     c4 c3 VSS VSS VDD VDD U0 sky130_fd_sc_hd__nor2_1
Xnor31     c4 c3 p6 VSS VSS VDD VDD U1 sky130_fd_sc_hd__nor3_1
Xnor32     c4 c3 p5 VSS VSS VDD VDD U2 sky130_fd_sc_hd__nor3_1
Xnor33     c4 c3 p4 VSS VSS VDD VDD U3 sky130_fd_sc_hd__nor3_1
Xnor34     c4 c3 c2 VSS VSS VDD VDD U4 sky130_fd_sc_hd__nor3_1
Xnor35     c4 c3 p2 VSS VSS VDD VDD U5 sky130_fd_sc_hd__nor3_1
Xnor36     c4 c3 p1 VSS VSS VDD VDD U6 sky130_fd_sc_hd__nor3_1
Xnor37     c4 c3 p0 VSS VSS VDD VDD U7 sky130_fd_sc_hd__nor3_1

* ----------------------------------------------------------------------
* Read enable
* ----------------------------------------------------------------------
* RE and REB drive 16 and2 inputs each and are sized for 50 fF of wire.
* A joining row's steering switch turns on late in the fall of its gate
* and a leaving row's turns off early in the rise, so joins must lead
* leaves at the row gates. REB's path has one pull-down stage more than
* RE's (the buffer), a lead that scales with the same nfet edges as the
* cells' falling gates. Equal drivers and two extra RE stages were both
* tried and moved the code 8 reads further off centre (row-skew failure
* note).
Xinv1      CLK VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_2
Xinv2      clk_n VSS VSS VDD VDD RE sky130_fd_sc_hd__inv_8
Xbuf2      clk_n VSS VSS VDD VDD REB sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------
* Equalize release
* ----------------------------------------------------------------------
Xrel1      CLK VSS VSS VDD VDD rel0 sky130_fd_sc_hd__clkdlybuf4s15_1
Xrel2      rel0 VSS VSS VDD VDD rel1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xclkinv1   rel1 VSS VSS VDD VDD EQ sky130_fd_sc_hd__clkinv_1
Xclkbuf1   rel1 VSS VSS VDD VDD EQB sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------
* Strobe, a unit-current ramp from the release, falls with CLK
* ----------------------------------------------------------------------
Xtiming    EQB VBP trip VDD VSS cim_timing
Xand22     CLK trip VSS VSS VDD VDD STB sky130_fd_sc_hd__and2_2

.ends cim_control
