=========================
Offset bench test current
=========================

Cause
=====

The nominal offset at code 16 came out at -0.133 unit at tt
(``signoff sim signoff/cim_readout.toml offset --corner tt_1v80_27c``,
schematic, with the preamplifier latch), while the core alone, fed by
ideal bitline currents, flipped within 0.1 unit of zero at every corner.

A one-corner run with the test current at half a unit, so that the read
sits exactly on its threshold, showed where the difference came from. The
column mirror's input current rose 0.09 unit above the reference's at
0.6 ns after the edge and decayed over about 1.5 ns, well into the
integration window, while RBL sat 0.5 mV above its final level. Two events
charged RBL ahead of the cells:

- The test current was a pulse that started with RE, at 0.1 ns, while the
  cells steer at RD, about 0.1 ns later, and the half precharge unit leaves
  at 0.37 ns. For about 0.25 ns the column carried the test current on top
  of the half unit.
- The half unit's output switch MSO turned off with its gate rising, and
  pushed its channel and overlap charge into RBL.

RBL carries the gate capacitance of both mirror primaries, about 1.3 pF, so
a charge of a fraction of a femtocoulomb there leaves through the mirror
with its time constant and lands on HZ during the window. The reference
bitline has no switching event at the edge, so nothing cancels it.

Fix
===

The test current is now a scaled copy of a half unit that a row gate of its
own (an and2_1 on RE, as in the column) steers onto a copy of RBL. It starts
and ends as a cell's current does. The half unit got a dummy switch MSX on
its output, gate on the dump gate, so it turns on as MSO turns off and takes
back most of MSO's charge.

In one-corner runs at tt on the design of that time, the nominal offset was
-0.133 unit with the pulse, -0.055 unit with the cell-timed test current and
-0.039 unit with the dummy switch as well.
