=====================
Cascode body current
=====================

Cause
=====

Each cascode's body is tied to its gate, so its source junction is forward
biased by the cascode's own Vgs. At ff, 1.98 V, 85 C an nfet_01v8_lvt at the
column's full-scale current has about 0.4 V to 0.45 V of Vgs, where the
kit's junction passes a few tenths of a microampere per 7 um2 of source. The
first landing reported 3.93 uA (column) and 2.29 uA (reference) by summing
devices with signs; the bench now reports the largest forward current of
any one cascode device, each p-well on its own probe.

In weak and moderate inversion the forward current scales with the source
area times exp(Vgs / (m VT)), while Vgs falls by n VT ln 2 for each doubling
of W at a fixed current. With n and m both near 1.3 the two nearly cancel,
so widening the cascode hardly moves the current.

Runs
====

The figures below are the largest window average of one device's p-well
current, from the ``body_diode`` bench at ff_1v98_85c.

=====================================================  ==========  ==========
Design                                                  Column      Reference
=====================================================  ==========  ==========
first landing, devices summed                           3.93 uA     2.29 uA
one reference section, extracted core                   0.66 uA     0.43 uA
=====================================================  ==========  ==========

The column figure belongs to the input cascode M3 during reads of sum 16.
Tying all four bodies to VSS in the offset_code1 deck at ff, 85 C left the
nominal offset unchanged (-0.320 unit either way), so the body current does
not set the offset; within each mirror the input and output cascodes'
source currents largely cancel.

In the drawn core each cascode's source takes the three full-contact outer
strips of its four fingers (10.44 um2) and the drain the two inner ones,
which keeps the drain off RBL and HZ; the schematic has it the other way
round (6.96 um2 of source). The schematic's junction figures gave net
reverse well currents in the same bench, so the extracted source strips
carry most of the forward current.

Status
======

The column row stays on the pending list at 0.66 uA against 0.5 uA. Fewer
than three attempts have been recorded, so the row is not claimed out of
reach.
