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

None in the first cut. The offset row (30 fixed-seed samples at code 16)
measures the whole decision offset in units, which is the figure that the
specification limits. Where it fails, the row stays on the pending list with
its figure.
