============
Latch offset
============

Cause
=====

The PMOS StrongARM of the first cut showed an input offset of about 7.5 mV
sigma in its block bench (not kept in the project), against 2 mV in the
offset budget of the plan. Its input pair was sized for speed at ss, 85 C.

Fix
===

None in the first cut. The offset row measures the whole decision offset
in units at code 16 over 30 fixed-seed samples. The run at tt
(``signoff sim signoff/cim_readout.toml offset --corner tt_1v80_27c``, on
the schematic) gave a sigma of 0.285 unit against 0.15 unit, with a mean of
-0.16 unit and samples from -0.76 to +0.48 unit. At about 35 mV of HZ
difference per unit at the strobe, the latch alone accounts for about 0.2
unit, so the latch input pair and the HZ signal per unit are where the row
must be recovered. The row stands on the pending list with its figure.
