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
in units at code 16 over 30 fixed-seed samples. An early run at tt, at the
default tolerance and before the equalize and sampling switches were
enlarged, gave a sigma of 0.285 unit. The CI sign-off run at tt on the
schematic gave 0.167 unit against 0.15 unit, with a mean of -0.24 unit and
samples from -0.60 to +0.16 unit. The row stands on the pending list with
its figure, and the latch input pair is the first term to recover.
