=====================
Static unit leakage
=====================

Cause
=====

To save supply current, the reference cells that hold 0 and every
unselected top-up unit first had their dump line tied to VDD, which turns
the unit off. The cascode drain of an off unit then sits at VDD, and its
lvt steering switch leaks from there into the bitline. At fs_1v62_0c and
85 C each off switch (W = 1 um) carried about 0.4 uA, and the on reference
cells gained as much through their off dump switch, so the reference column
delivered about 6 % more current than the column (an operating point of the
mirror_ac bench at fs_1v62_0c, 85 C, schematic). The equalize level then
left VGP by 185 mV because the follower could not sink the difference.

Fix
===

Leakage that appears alike on both bitlines cancels, and leakage through a
switch with no drain-source voltage vanishes. The reference cells dump into
their own diodes at the bitline level, as the column's cells do. The top-up
units, which are static in both columns, keep the dump line at VDD on both
sides, so their leakage is the same on RBL and RBLR. The always-on half
units and pedestals tie the dump switch across itself. The supply power at
tt fell from 0.893 mW to 0.753 mW (``signoff sim`` power run at tt, schematic).
