==========================
Reference bitline driver
==========================

Cause
=====

The reference cells have their word lines tied high, so each cell and its
two bitline inverters form a latch that the inverters must always win. With
inv_1 drivers, the operating point of the decision bench at sf_1v62_0c, 0 C
held every reference cell at 1 while the code was 0: the driver of BLB could
not pull its bitline above 0.43 V against the cell's pull-down and access
devices in series, and the second driver then confirmed the wrong level on
BL. The reference column carried 26 units in place of 10.5, and the equalize
level followed the excess to the supply (a ``signoff sim`` decision run at
sf_1v62_0c with the nodes of the read saved, schematic).

Fix
===

The bitline drivers of the reference column are inv_2, whose pull-up is
about three times stronger than the cell's pull-down path.
