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
listed miss's figure by more than a tenth is not kept. On the clocked
body-diode bench of the time, each raised the column's figure, then listed
at 0.54 uA (column) and 0.83 uA (reference), by more, so all three were
first left out.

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

That bench could not resolve a tenth. The deck that ``signoff sim`` wrote
for the unchanged L = 1.4 um core, run again in ngspice with the
transient's print step set to 1.001 ns and 0.999 ns in place of 1 ns, gave
0.94 and 1.40 uA (column) and 0.98 and 0.92 uA (reference). The cause was
the well diodes that the bench added (cascode body current failure note).
The resistors carry no DC current, so they cannot move the settled body
currents.

``body_diode`` now holds a read of a full column as a DC state. On it the
L = 1.4 um core and attempt 1 both give 0.287 uA (column) and 0.296 uA
(reference) at ff_1v98_85c, the same to six digits, so attempt 1 worsens
no listed miss.

Fix
===

Both series resistors are drawn at L = 1.25 um (attempt 1). The
``signoff run`` of the mended core met every mirror row at the five
corners (at least 284.4 MHz at fs, 1.62 V, 85 C, at most 0.613 dB at ss,
1.62 V, 0 C) and the own row at ss, 1.98 V, 0 C at 0.766 dB. It moved the
listed misses only downwards: function misses 1 (ss), 2 (sf) and 1 (ff)
against 1, 3 and 1, offset sigma 0.274 unit against 0.298, and the nominal
offsets unchanged. The ``mirror_ac`` runs of ``make crossings`` at every
process corner and both pairings of the passives, at 1.62 V and 1.98 V and
at 0 C and 85 C, gave at least 265.7 MHz (ss with low resistance and
capacitance, 1.62 V, 85 C) and at most 0.766 dB (ss, 1.98 V, 0 C), with
0.740 dB at ff with high resistance and capacitance, 1.98 V, 0 C.

Status
======

Mended. mirror_peaking_high_supply has left the pending list.
