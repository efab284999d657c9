=======================
False operating point
=======================

Cause
=====

With the cascode p-well diodes added around the core, the operating point
of the body-diode bench at ff_1v98_85c converged, without any warning, to a
state with VCASC at -1.05 V, RBL at the supply and the column mirror off.
The reads that followed started from that state.

Fix
===

The whole-column benches set VCASC and VCASR to 0.85 V as node sets, which
only guide the first Newton iterations. The same bench then found VCASC at
1.09 V with the mirror carrying the idle current. The well diodes were
later found to put false current into the wells, and no bench adds them
now (cascode body current failure note).
