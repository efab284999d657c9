===============================
Column mirror peaking in a read
===============================

Cause
=====

The series resistors (res_high_po_0p69, L = 1.4 um) were sized on a
mirror_ac bench that read less peaking than the mirror has. It tied HZ to
the VR node, so HZ's own capacitance took a share of the output current and
damped the response, and it measured the idle column, where the RBL clamp's
sample switch, hold capacitor and sense gate load RBL. In a read they are
off RBL. No sign-off corner puts slow transistors at 1.98 V and 0 C, where
the input loop is fastest and least damped with the resistor at its high
corner.

With the bench measuring a read of sixteen stored ones at code 16, both
outputs held by ideal sources at the idle VR level and the hold node at its
idle level, the extracted core peaks at 1.016 dB at ss, 1.98 V, 0 C
(``mirror_ac``, ss_1v62_85c with ``--at vdd=1.98``), 0.85 dB at
ss_1v62_85c, 0 C and 0.99 dB at ff with high resistance and capacitance,
1.98 V, 0 C.

While the bench was rebuilt, its idle operating point at ss, 1.98 V, 85 C
converged to a state with VCASC at 0.52 V and the column mirror in triode.
The threshold probes' outputs, which share the HZ level, sat at 0 V in the
idle pass, and their cascode wells forward-biased into their drains. The
level now starts at half the supply.

Sizing
======

A shorter resistor trades peaking for bandwidth. The extracted netlist of
the L = 1.4 um core, with the resistors' length edited, gave the worst
figures below over tt, ss, sf, fs, ff and both pairings of the passives, at
1.62 V and 1.98 V and at 0 C and 85 C (30 points).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - L (um)
     - Worst peaking (dB)
     - Worst bandwidth (MHz)
   * - 1.40
     - 1.016 (ss, 1.98 V, 0 C)
     - 274.2 (ss, low R and C, 1.62 V, 85 C)
   * - 1.30
     - 0.848
     - 268.6
   * - 1.25
     - 0.766
     - 265.7
   * - 1.20
     - 0.685
     - 262.8

Attempts
========

Each attempt was drawn, found DRC-clean and LVS-matched, and run through
``body_diode`` at ff_1v98_85c on its extracted core. A change that worsens a
listed miss's figure by more than a tenth is not kept, and each raised the
column's body-diode figure, listed at 0.54 uA (column) and 0.83 uA
(reference), by more.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Column (uA)
     - Reference (uA)
   * - 1: both resistors at L = 1.25 um
     - 1.11
     - 1.10
   * - 2: column resistor at L = 1.25 um, reference at 1.4 um
     - 1.86
     - 1.10
   * - 3: column resistor at L = 1.3 um, reference at 1.4 um
     - 1.01
     - 0.70

Attempt 1 met every mirror row at every point above (at most 0.766 dB and
at least 265.7 MHz, ``mirror_ac`` runs on its extracted core). Its ``signoff
sim`` runs of function, decision, offset, offset_code1, power, headroom and
stability at their corners met every row that the present design meets and
moved no listed miss but the body-diode figures: function misses 1 (ss), 2
(sf) and 1 (ff), offset sigma 0.274 unit, the nominal offsets unchanged,
decision time at most 4.28 ns, loop stability at least 55.6 deg, headroom
51.6 mV and power 0.828 mW.

The resistors carry no DC current, so none of the attempts moves the
cascodes' bias or their junctions' DC current. The body-diode figure is the
window average of a p-well current that swings by up to 27 uA at every
edge. The deck that ``signoff sim`` wrote for the unchanged L = 1.4 um
core, run again in ngspice with the transient's print step set to 1.001 ns
and 0.999 ns in place of 1 ns, which changes nothing in the circuit, gave
0.94 and 1.40 uA (column) and 0.98 and 0.92 uA (reference).
The bench therefore cannot show whether a change to the core moves the
body-diode current by a tenth, and every change to the column mirror is
judged against a figure that it cannot resolve.

Status
======

The circuit keeps L = 1.4 um. The peaking row at ss, 1.98 V, 0 C stands on
the pending list at 1.016 dB. A body-diode measurement in a held read state,
where the well currents are DC, would let L = 1.25 um be judged.
