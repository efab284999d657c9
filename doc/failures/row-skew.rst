=============================
Rows joining and leaving RBL
=============================

Cause
=====

The function bench at sf, 1.62 V, 0 C decided one read wrong: cycle 59, a
read of sum 8 from the top rows at code 8, right after a read of sum 1
(``signoff sim signoff/cim_readout.toml function --corner sf_1v62_0c``,
schematic). At ff, 1.98 V, 85 C three reads of sum equal to the code
decided 1. A rerun of the sf deck to 705 ns with HZ, its sample, VR, VGP,
RBL, VCASC, EQ, STB and the preamplifier outputs saved showed HZ falling
5 mV below its sample in the first 1.6 ns of cycle 59 and crossing back
only 0.4 ns before the strobe, with RBL 1.4 mV above its idle level right
after the edge.

In that read the eight precharged rows 0 to 7 leave RBL and rows 8 to 15
join it. Rows join when RE rises and leave when REB falls. RE came from one
inverter behind clk_n and REB from a buffer, so at the row gates the joins
led the leaves by 89 ps at tt, 146 ps at ss, 0 C, 154 ps at sf, 0 C and
66 ps at ff, 85 C, in a control bench with the row gates loaded. Eight
units for that time charged RBL ahead of the read, and the charge came out
of the column mirror in the window.

Fix
===

RE now goes through two more inv_2 stages, so the joins and leaves meet
within -19 to +45 ps at the five corners in the same bench. The function
and decision benches were run again at sf and ff.
