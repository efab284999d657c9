========================================
Junction area of the tied dummy switches
========================================

Cause
=====

The equalize dummies MED (on HZ) and TED (on VS) have source and drain on
one net. Magic's extraction, both the one that sign-off runs and the
project's own ``make layout``, gives such a device the whole net's pfet
diffusion as its source area, on top of the areas that the other devices
on the net already carry. In the extracted core MED's source reads
as = 38.86 um2 and ps = 272.6 um, the sum of every pfet diffusion on HZ,
and TED's reads 4.06 um2 on VS against its own 0.87 um2. HZ therefore
carries its pfet junctions twice and VS a little more than its own, which
the schematic does not.

In a rerun of the offset_code1 deck at ff, 1.98 V, 85 C on the extracted
core with only those two source areas set to the dummies' own 0.87 um2 and
6.58 um, the nominal offset moved from -0.320 unit to -0.258 unit
(scratch rerun of the ``offset_code1`` run at ff_1v98_85c).

Fix
===

None in the circuit or the drawing. The dummies are what the release
charge cancellation needs, and the sign-off figures are those of the
extraction as it is run, so every extracted figure in the README includes
this extra junction. The offset figures on the pending list note it.
