* ============================================================================
* cim_readout.spice  column read-out top level
* ============================================================================

.subckt cim_readout VDD VSS IBIAS CLK
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DIN WE CODE0 CODE1 CODE2 CODE3 CODE4 TEST DOUT

* bias
xbias     IBIAS VBP VBC VCASC VCASR VBN VDD VSS cim_bias

* code path and timing; the test sequencer is not built, so its code is held at 0
xcontrol  CLK CODE0 CODE1 CODE2 CODE3 CODE4 TEST VSS VSS VSS VSS VSS
+         T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RE REB EQ EQB STB VBP VDD VSS cim_control

* column and static reference
xcolumn   X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+         WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+         DIN WE RE REB
+         T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RBL VBP VBC VDD VSS cim_column
xreference T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+         U0 U1 U2 U3 U4 U5 U6 U7 RBLR VBP VBC VDD VSS cim_reference

* mirrors, fold and latch; cascode bodies tied to their gates
xcore     RBL RBLR VCASC VCASR VCASC VCASC VCASR VCASR EQ EQB STB DECISION VBN VBP HZ VR VDD VSS cim_core

* output pin driver
xdout     DECISION VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_4

.ends cim_readout
