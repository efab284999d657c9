============
Power budget
============

Cause
=====

The larger equalize and sampling switches (see the note on memory between
reads) raised the supply power at tt from 0.893 mW to 0.901 mW against the
0.9 mW limit (``signoff sim`` power runs at tt, on the schematic). Their
gates are switched every cycle.

Fix
===

The VBN branch of the bias was halved to 2.5 uA, with the VBN diode halved
so that VBN stays where it was. The cell cascode branch VBC was halved as
well at first, but the function bench at tt then still decided wrong, and
VBC went back to 5 uA. The RBL clamp sense devices were then halved, first
by doubling their length. The longer gate loaded RBL enough that the mirror
bandwidth at fs, 85 C fell from 257 MHz to 239 MHz (mirror_ac at fs), below
the 250 MHz limit, so the sense devices were halved in width at L = 1 um
instead, which gave 254 MHz there. The power at tt is 0.893 mW in the CI
sign-off run.
