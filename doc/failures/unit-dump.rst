=======================
Unit current dump level
=======================

Cause
=====

A unit that dumps its current into VSS while idle has its cascode drain at
ground. When it steers onto RBL it must first charge that drain to the RBL
level, and it draws that charge from RBL at the start of the read. The first
cut lost a large fraction of a unit this way at every row that joined a read.

Fix
===

Each switching unit dumps into its own NMOS diode, sized so that 5 uA gives
the RBL level of the idle column. The diode was first sized for a mirror
primary of W/L 4.1. When the mirror primary grew to W/L 8.9 (see the note on
the mirror primary), the dump diodes were resized to W/L 0.85 (W = 1.7 um,
L = 2 um) and the half unit's diode to L = 4 um. Pedestal and top-up units
never switch during a read and still dump into VSS.
