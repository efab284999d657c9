=============================
Rows joining and leaving RBL
=============================

Cause
=====

The function bench at sf, 1.62 V, 0 C decided one read wrong: cycle 59, a
read of sum 8 from the top rows at code 8, right after a read of sum 1
(``signoff sim signoff/cim_readout.toml function --corner sf_1v62_0c``,
schematic). A rerun of the sf deck to 705 ns with HZ, its sample, VR, VGP,
RBL, VCASC, EQ, STB and the preamplifier outputs saved showed HZ falling
5 mV below its sample in the first 1.6 ns of cycle 59 and crossing back
only 0.4 ns before the strobe, with RBL 1.4 mV above its idle level right
after the edge.

In that read the eight precharged rows 0 to 7 leave RBL and rows 8 to 15
join it. Rows join when RE rises and leave when REB falls. RE comes from one
inverter behind clk_n and REB from a buffer, so at the row gates the joins
lead the leaves by 89 ps at tt, 146 ps at ss, 0 C, 154 ps at sf, 0 C and
66 ps at ff, 85 C, in the control bench with one active row gate on each
line and no wire, and by 47 ps to 94 ps with 50 fF of wire on each line.

Why joins must lead
===================

A cell steers its unit onto RBL through a pfet_01v8_lvt switch whose
source sits near the RBL level, about 0.69 V, so the switch conducts only
while its gate is below about 0.3 V. A joining row's gate falls from VDD
and the switch turns on late in that fall; a leaving row's gate rises from
0 V and the switch turns off early in the rise. Equal edges at the row
gates therefore take the leaving units off RBL before the joining ones
arrive, and RBL dips.

Attempts
========

Each attempt was judged by the decision bench at the five corners (0 C and
85 C) on the schematic, and by a cut of that deck to 145 ns at one
temperature a corner that prints HZ less its sample at the strobe for the
code 8 reads of sum 8 and sum 9 from the top rows (ideally about +16 mV and
-16 mV, the half unit either way).

1. RE behind two more inv_2 (commit "RE two inverter stages later"): joins
   and leaves within -19 to +45 ps. The decision row code8_sum9_top missed
   at ss, 1.62 V, at both temperatures and at sf, 85 C (decision runs at
   those corners).
2. Equal final drivers, REB one inv_8 from CLK and RE two: -20 to +18 ps
   with the wire and -19 to +28 ps without. The read of sum 9 at code 8
   decided late or not at all at tt, ss, sf and fs (decision runs at the
   five corners). The 145 ns cut gave +30.0 / -4.8 mV at tt, 0 C,
   +29.4 / -5.0 mV at sf, 0 C and +28.4 / -7.5 mV at ff, 85 C. A waveform run
   at tt, 0 C showed RBL dipping 6 mV at the read edge against 1.3 mV with
   the buffer, and recovering over about 1 ns, so HZ first moved 4.7 mV the
   wrong way. The two inv_8 on CLK also slowed its edge and moved the
   release 0.15 ns later.
3. The buffered REB kept and the release moved one clkdlybuf4s15_1 later
   (0.11 ns to 0.19 ns): sf, 0 C went from +10.4 / -23.0 mV to
   +11.7 / -23.6 mV, so the remaining offset of the code 8 reads at sf is
   no transient that a later release absorbs.

With the buffered REB the 145 ns cut gives +17.4 / -15.7 mV at tt, 0 C,
+18.7 / -15.8 mV at ss, 0 C, +10.4 / -23.0 mV at sf, 0 C,
+20.2 / -10.4 mV at fs, 0 C and +17.3 / -16.3 mV at ff, 85 C.

Fix
===

REB stays one buffer behind clk_n. Its path has one pull-down stage more
than RE's, a lead that grows and shrinks with the same nfet edges that set
how late a joining switch turns on. The code 8 reads stay centred within
1.5 mV at tt, ss and ff; at sf and fs they sit 6.3 mV and 4.9 mV off centre,
about 0.15 to 0.2 unit, the part of the cell's edge asymmetry that a logic
lead does not track. Steering gates with a swing centred on the switch
threshold would remove it in the cell; that change is not made. The decision
bench's code 8 reads from the top rows stay the test at every corner.
