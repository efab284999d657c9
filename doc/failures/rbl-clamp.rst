===================
RBL excursion clamp
===================

Cause
=====

A passive clamp (a diode or a source follower from a fixed bias) cannot
hold RBL within the excursion budget. Its threshold spread over the corners
is larger than the window that it must keep, and it conducts in normal reads
at one end of the corner range while it never acts at the other.

Fix
===

The clamp is active. The idle RBL level is sampled on a small hold capacitor
while RE is low and held during the read. Two scaled copies of the mirror
primary compare the RBL current with 1.31 times the idle current, and the
excess is mirrored, about four times larger, into a pull-down on RBL. The
clamp gate is grounded while RE is low. In the block bench of the first cut
at tt (not kept in the project) the clamp drew about 13.6 uA at full
excursion and left a residue of 0.155 unit at the next edge, against 0.05
unit in the plan. The decision and function benches judge its effect on the
whole column.
