===============
Decision offset
===============

Cause
=====

The offset_sigma row asks for at most 0.15 unit at code 16 over 30
fixed-seed samples at tt. No version of the read-out has met it. The
attempts, each a ``signoff sim signoff/cim_readout.toml offset --corner
tt_1v80_27c`` run on the schematic of its time unless noted, are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Design
     - Sigma (unit)
     - Nominal (unit)
   * - PMOS StrongARM sized for speed (CI sign-off run of the first landing)
     - 0.167
     - -0.24
   * - NMOS StrongARM, sample node equalized by a twin of the fold's switch
     - 0.170
     - -0.18
   * - Resistor-loaded preamplifier ahead of the StrongARM (standard 8/1 pair)
     - 0.178
     - -0.133
   * - Fold pair at half width, lvt 8/1 preamplifier pair, CS 8 um,
       cell-timed test current, half-unit dummy switch
     - 0.196
     - -0.039
   * - As above with the lvt pair at 16/1
     - 0.213
     - -0.039

The systematic part is solved: the nominal offset went from -0.24 to -0.04
unit at tt and -0.008 unit at code 1, once the test current was timed like a
cell and the half unit's release charge was taken back (offset bench test
current failure note). The random part did not move. Thirty samples spread
by about 13 %, so the last four figures do not differ by more than their
own noise.

Analysis
========

The mismatch of each block was run on its own, 60 fixed seeds of a DC
operating point at tt with the block at its read current (90 uA in the
column mirror, 92.5 uA in the reference mirror and the fold), and the latch
in a bench that holds HZ at its sample plus a bisected step (32 seeds). The
terms in units at code 16 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 15

   * - Term
     - Run
     - Sigma (unit)
   * - column mirror gain, 40/1.8 primaries
     - 0.60 % at 18 units
     - 0.111
   * - reference mirror gain, 80/3.6 primaries
     - 0.29 % at 18.5 units
     - 0.053
   * - fold gain, pfet_01v8_lvt 180/4 (360/4 gave the same)
     - 0.28 % at 18.5 units
     - 0.052
   * - latch (preamplifier, StrongARM, sample twin)
     - 2.65 mV at 42 mV a unit
     - 0.063
   * - cells and pedestals (plan estimate)
     - 0.4 % a unit
     - 0.024
   * - root sum
     -
     - 0.150

The column mirror alone takes three quarters of the allowance. Its area is
set by the mirror_bw row: the primaries' gate capacitance sits on RBL, and
at a fixed bandwidth the mirror's sigma falls only with the square root of
its overdrive, which the RBL headroom caps. Doubling the primaries' length
at the same W/L halves the term but halves the bandwidth, below the 250 MHz
row. The reference mirror and the fold are static, and doubling their
lengths halved both terms in the same DC run (0.026 unit each), but it
tripled the settling of the reference after a code change, from 87 to
120 ns to 273 to 293 ns at ss, sf, fs and ff (a step of 8 units to within
0.01 unit), which the benches and the test sequencer would have to wait
for. With both taken, the root sum is about 0.134 unit, still above the
0.124 unit at which 30 samples stay under 0.15 with 95 % confidence.

Fix
===

None that meets the row. It stays on the pending list with its figure. The
way to a lower offset is a column mirror that carries only the difference
between the column and the threshold, so that its gain error does not scale
with 18 units, which is a change of the architecture.
