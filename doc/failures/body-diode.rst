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
devices with signs; the bench then reported the largest forward current of
any one cascode device, each p-well on its own probe.

In weak and moderate inversion the forward current scales with the source
area times exp(Vgs / (m VT)), while Vgs falls by n VT ln 2 for each doubling
of W at a fixed current. With n and m both near 1.3 the two nearly cancel,
so widening the cascode hardly moves the current.

False figures from the well diodes
==================================

The bench then averaged the well currents of a clocked transient over two
windows, and added the kit's diode_pw2dn on each p-well for the p-well to
deep n-well junction. Its figures moved with the layout by more than the
junction areas explain, and with the print step alone: the same deck gave
0.94 uA and 1.40 uA for the column at print steps of 1.001 ns and 0.999 ns
(mirror peaking in a read failure note).

The well diodes were the cause. A single diode_pw2dn of the bench's size,
reverse biased by 1.28 V from ideal sources at ff, 85 C, passes -2.9 pA in
its operating point but -10.4 uA through every step of a transient under
the trapezoidal rule (0 A under Gear), and the instance reports a
conductance of 73 uS against its 2.9 pA. In the whole column its operating
point put VCASC at about 0.62 V against the 0.82 V that the bias makes, with
4.3 uA on each well probe where the four cascode devices of the well passed
0.26 uA between them. A transient from that point moves for hundreds of
nanoseconds (in the held read with the diodes, VCASC passed 0.84 V at
40 ns and came to rest at 0.73 V), and its well currents carry the false
diode current.

Fix
===

The bench now holds a read of sixteen stored ones at codes 16 and 0 as a
DC state, with HZ held at the idle VR level, and leaves the well diodes
out. The p-well to deep n-well junction is reverse biased by more than 1 V
in every state, where it passes a few pA. The held read is static through
its 40 ns transient (VCASC moves by under 0.5 uV), and its figures agree to
six digits with print steps of 0.999 ns, 1 ns, 1.001 ns and 0.1 ns and
with a largest step of 0.1 ns. The hz_swing bench, which keeps the clocked
reads for the HZ margin, leaves the well diodes out for the same reason.

Runs
====

The figures below are the largest forward current of one device's p-well,
from ``body_diode`` at ff_1v98_85c on the extracted core. The first rows
come from the clocked bench with the well diodes and record the layouts
that were tried on it (first row: schematic, devices summed). The last row
is the held read of the drawn design.

=============================================  ==========  ==========
Design                                          Column      Reference
=============================================  ==========  ==========
first landing, devices summed                   3.93 uA     2.29 uA
sources on the outer strips of all four         0.66 uA     0.43 uA
sources on the inner strips of all four         0.54 uA     0.83 uA
column inner, reference outer                   1.46 uA     1.59 uA
held read, sources on the inner strips          0.287 uA    0.296 uA
=============================================  ==========  ==========

The drawn core keeps the sources on the inner strips of all four cascodes,
two strips of source junction rather than three, as the schematic has it.
In the held read the column mirror carries 92.5 uA at code 16 and the
reference mirror 95.0 uA, and VCASC sits at 817 mV to 818 mV.

Tying all four bodies to VSS in the offset_code1 deck at ff, 85 C left the
nominal offset unchanged (-0.320 unit either way), so the body current does
not set the offset.

Status
======

Both rows are met at ff, 1.98 V, 85 C (0.287 uA column, 0.296 uA
reference, against 0.5 uA).
