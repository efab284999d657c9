=====================================
CIM column read-out: design review
=====================================

1 Scope
=======

The plan of the read-out was reviewed against its requirements before any
circuit was drawn, and a second set of cases was raised later from the plan
and the requirements alone. Each finding below gives the failing case, its
severity, the fix taken and the test or run that covers it. A finding whose
part is not built yet is marked open and stands on the pending list
(``signoff/pending``).

2 Findings
==========

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pfet_01v8 fold needs about 1.4 V of Vsg at sf, 1.62 V, 0 C, so
       VGP falls near 0.2 V and both mirror outputs leave saturation.
     - serious
     - Fold, VR replica, cell cascodes and steering switches are
       pfet_01v8_lvt. Headroom is budgeted at sf and fs, 1.62 V, 0 C.
     - ``make headroom`` (operating points at sf and fs, 1.62 V, 0 C,
       codes 0 and 16, Vds less Vdsat of every signal-path device), also
       the project's headroom row. Open: 14 mV at fs, but -157 mV at sf,
       where MP2 is in triode at the equalize level (VR replica sink
       failure note).
   * - R2
     - The body tie cannot double the mirror bandwidth because the cascode
       body is an AC ground. 57 um2 primaries gave 226 MHz at ff, 85 C.
     - serious
     - Column primaries of about 20 um2, resistor sized at ss, 0 C, static
       reference mirror four times larger, conventional mirror measured
       beside the body-biased one.
     - ``mirror_ac`` at every corner and at 0 C and 85 C, printing
       ``bw_conventional_mhz`` beside ``bw_mhz``.
   * - R3
     - A far read rails HZ, kicks VGP and leaves charge in VR, so the next
       read decides wrong.
     - serious
     - HZ window clamp at VR plus and minus 0.15 V. The latch compares HZ
       with its own sample taken at release. The clamp as first drawn pulled
       HZ back through the sample at the strobe and was weakened, so it no
       longer holds the window (HZ window clamp failure note). The window
       stays open on the pending list.
     - ``decision`` and ``function``, each measured read following the
       largest swing of the opposite decision.
   * - R4
     - At ff, 1.98 V, 85 C a collapsing HZ forward-biases the column
       cascode's drain junction and draws up to 77 uA out of VCAS.
     - serious
     - The HZ window never goes below VCAS less 0.3 V. Each mirror has its
       own decoupled VCAS.
     - ``body_diode`` (reads of sum 16 at codes 0 and 16, every junction
       of each cascode's p-well).
   * - R5
     - At code 0 a read of sum 8 or 16 leaves the column mirror about one
       unit high at the next edge, so a read of sum 0 decides 1.
     - serious
     - Top-up pedestal of 8 - CODE units, RBL excursion clamp.
     - ``decision`` (code 0, sum 0 after sum 16) and ``function`` (codes 0
       and 1 after sum 16).
   * - R6
     - The body-diode limit was set as a voltage. Default junction areas
       reach 0.6 uA to 1.1 uA at ff, 85 C.
     - serious
     - Body-to-source bias at most 0.40 V there, sources on inner fingers,
       real as and ps in the schematic.
     - ``body_diode``. Open: 3.93 uA (column) and 2.29 uA (reference) at
       ff, 1.98 V, 85 C on the schematic, both on the pending list.
   * - R7
     - The test mode could not compute PASS, and the sequencer had no
       reset.
     - serious
     - PASS compares FLIP with the code pins, RST_N added, FLIP is 31 when
       DOUT never falls, DONE marks the end.
     - Open: the test sequencer is not built.
   * - R8
     - The HZ signal at code 0 was 2.4 mV at ff, 0 C against a 30 mV
       budget.
     - serious
     - Pedestals, sampled reference and an integration window of at least
       1.2 ns at ff, 0 C.
     - ``decision`` at every corner and both temperatures.
   * - m1
     - Nothing wrote the reference cells.
     - minor
     - Word lines tied high, bitlines driven by the thermometer decoder.
     - ``function`` from power-up and across code changes.
   * - m2
     - A dump diode cannot follow RBL.
     - minor
     - The lvt cell cascode isolates the unit source.
     - ``function`` (sum 16 against code 15).
   * - m3
     - An NMOS StrongARM cannot take VR near 0.6 V.
     - minor
     - PMOS lvt input pair.
     - ``decision`` at sf and fs, 0 C.
   * - m4
     - Steered reference cells always draw 82.5 uA.
     - minor
     - Power budget revised to 0.69 mW at code 8.
     - ``power``.
   * - m5
     - Code 16 has no decision of 1 before it.
     - minor
     - Taken at code 15 with CLK held low while the reference settles.
     - ``decision`` (code16_sum16).
   * - m6
     - The column mirror's replica output had no load.
     - minor
     - The VR replica is a separate diode in the fold.
     - ``mirror_ac`` loads the column mirror output at VR.
   * - m7
     - The reference settles in up to 80 ns after a code change.
     - minor
     - Benches hold CLK low for 200 ns after a code change that moves the
       reference current.
     - ``function`` and ``decision``. The test sequencer's dwell is open.
   * - m8
     - Write bitlines couple into RBL at code 0.
     - minor
     - Writes end 1 ns before a rising edge.
     - ``function`` (16 writes, each followed by a read at code 0).
   * - m9
     - The latch resets at the falling edge, so a 200 MHz clock is too
       short.
     - minor
     - None. The 200 MHz rate stays a printed stretch row.
     - ``fast_rate``.
   * - m10
     - Codes 17 to 31 were never applied.
     - minor
     - The function pattern includes codes 17 and 31.
     - ``function``.
   * - m11
     - A 30-sample sigma of 0.131 unit exceeds 0.15 unit with about 12 %
       probability.
     - minor
     - Design target 0.124 unit. Systematic terms stay below 0.1 unit
       together.
     - ``offset`` (30 fixed-seed samples). Open: 0.167 unit sigma and a
       mean of -0.24 unit at tt in the CI sign-off run.
   * - m12
     - A whole run was estimated at 220 to 300 core-minutes.
     - minor
     - Shared write phase, codes started from their own operating point.
     - CPU time of each bench recorded in the README. Open: the CI run took
       298 core-minutes and the function bench 21 to 25 minutes at one
       corner, because half-unit decisions need reltol 5e-4.
   * - m13
     - ss at 0 C was not the headroom corner.
     - minor
     - sf and fs at 0 C hold headroom, ss at 85 C holds timing.
     - The corner table of the sign-off configuration.

3 Second review
===============

The cases raised from the plan after the first review are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At code 8 with rows 0 to 7 precharging, a read of rows 8 to 15 swaps
       eight rows at once. A 0.1 ns skew between arrivals and departures
       moves about 4 fC, more than the 0.5-unit signal of the shortest
       window.
     - serious
     - Arrivals and departures are gated by the same RE and REB edges in
       every row, and the skew is measured rather than assumed.
     - ``decision`` rows code8_sum8_top and code8_sum9_top, and the
       function pattern's code-8 reads from the top rows.
   * - S2
     - Bandwidth and decision time are required on the extracted layout,
       but the rows are judged on the schematic, and the mirror bench
       loaded RBL with the 16 cells alone.
     - serious
     - ``mirror_ac`` loads RBL with the complete column (cells, half cell,
       pedestals, clamp and wire). The extracted core is not drawn yet.
     - Open: the layout rows stand on the pending list.
   * - S3
     - A word line raised with WE low writes the floating bitline's last
       value into another row.
     - serious
     - Each word line is gated with WE inside the column.
     - ``function`` (the rewrite ends with a 0, then WL4 pulses with WE low
       while row 4 holds 1, then reads that count row 4).
