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
current, from the ``body_diode`` bench at ff_1v98_85c on the extracted core
(first row: schematic, devices summed).

=============================================  ==========  ==========
Design                                          Column      Reference
=============================================  ==========  ==========
first landing, devices summed                   3.93 uA     2.29 uA
sources on the outer strips of all four         0.66 uA     0.43 uA
sources on the inner strips of all four         0.54 uA     0.83 uA
column inner, reference outer                   1.46 uA     1.59 uA
=============================================  ==========  ==========

The drawn core keeps the sources on the inner strips of all four cascodes,
two strips of source junction rather than three, as the schematic has it.
The three layouts differ only in which strips carry the sources, yet the
figures move both ways and by more than the change of area explains. The
window average is the residue of a well current that swings by tens of
microamperes with every edge (bench run time failure note), so at this
level the figure follows the step sequence as much as the junction. A
measurement in a held read state, where the well currents are DC, would
separate the two; it is not built.

Tying all four bodies to VSS in the offset_code1 deck at ff, 85 C left the
nominal offset unchanged (-0.320 unit either way), so the body current does
not set the offset.

Status
======

The rows stay on the pending list at 0.54 uA (column) and 0.83 uA
(reference) against 0.5 uA. The analysis above does not show the limit out
of reach, so neither row is claimed so.
