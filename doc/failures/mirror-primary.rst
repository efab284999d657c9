=====================
Column mirror primary
=====================

Cause
=====

Primaries of about 20 um2 did not reach 250 MHz at the worst bandwidth
corner once the cascodes' deep n-well junctions and the complete RBL load
were included. The worst corner was fs at 85 C, not ff as assumed in the plan.

Fix
===

The primaries are nfet_01v8 of W = 16 um, L = 1.8 um, four fingers
(28.8 um2), and the cascodes are nfet_01v8_lvt of W = 96 um, L = 0.35 um,
eight fingers. A res_high_po_0p69 of L = 4 um (about 2.4 kOhm at tt) sits
in series with the gate of M1 and keeps peaking below 1 dB at ss, 0 C. The
block bench of the first cut gave 373 MHz at tt and 270 MHz at fs, 85 C,
with peaking of at most 0.6 dB (not kept in the project). The current
figures are the ``mirror_ac`` rows of the sign-off run.
