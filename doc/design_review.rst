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
       the project's headroom row: 51.6 mV at sf and 124.6 mV at fs
       (``headroom`` runs, schematic leaves).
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
       HZ back through the sample at the strobe and was weakened; the
       second cut follows replica devices and bounds far reads softly (HZ
       window clamp failure note). The window stays on the pending list.
     - ``decision`` and ``function``, each measured read following the
       largest swing of the opposite decision.
   * - R4
     - At ff, 1.98 V, 85 C a collapsing HZ forward-biases the column
       cascode's drain junction and draws up to 77 uA out of VCAS.
     - serious
     - The HZ window never goes below VCAS less 0.3 V. Each mirror has its
       own decoupled VCAS.
     - ``hz_swing`` (reads of sum 16 at codes 0 and 16, the lowest HZ
       against VCASC).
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
     - ``body_diode``, a held read of a full column at codes 16 and 0:
       0.287 uA (column) and 0.296 uA (reference) at ff, 1.98 V, 85 C on
       the extracted core (cascode body current failure note).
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
     - ``mirror_ac`` holds the column mirror output at the idle VR level.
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
     - ``offset`` (30 fixed-seed samples). Open: 0.298 unit sigma and a
       nominal offset of -0.180 unit at tt on the extracted core.
   * - m12
     - A whole run was estimated at 220 to 300 core-minutes.
     - minor
     - Shared write phase, codes started from their own operating point.
     - CPU time of each bench recorded in the README. Open: the function
       bench takes 15.2 to 16.8 core-minutes a corner on the extracted
       core.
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
       pedestals, clamp and wire), and every bench simulates the drawn core
       as sign-off extracts it.
     - ``mirror_ac`` and ``decision`` at the five corners on the extracted
       core: at least 284.4 MHz, and at most 4.28 ns.
   * - S3
     - A word line raised with WE low writes the floating bitline's last
       value into another row.
     - serious
     - Each word line is gated with WE inside the column.
     - ``function`` (the rewrite ends with a 0, then WL4 pulses with WE low
       while row 4 holds 1, then reads that count row 4).

4 Review of the first landing
=============================

The column as first landed (function met at tt on the schematic, failing
at the other corners) was reviewed from its netlists, its benches and
waveform runs of the decision bench at tt and sf, 0 C. The findings and
what was done about each are listed in the following table. Figures name
the ``signoff sim`` run that made them; runs on the extracted core are
marked so, and the others are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At sf the equalize level rose to the supply and the PMOS latch
       input pair turned off, so every read decided 0.
     - serious
     - VR comes from a five-transistor follower of VGP that sources and
       sinks, and the latch is an NMOS StrongARM behind an always-on lvt
       NMOS preamplifier whose input range holds VR at every corner (VR
       sink failure note).
     - ``headroom`` at sf_1v62_0c and fs_1v62_0c judges the follower and
       the preamplifier pair with the signal path; ``decision`` and
       ``function`` at sf_1v62_0c.
   * - L2
     - The reference mirror was four column sections at a quarter of the
       column's current density, so it matched no better than the column,
       and the mean offset was -0.24 unit.
     - serious
     - One reference section of the column's W/L (80/3.6 against 40/1.8),
       its cascode bias scaled with it. ``mirror_ac`` prints gm/Id of both
       output primaries from schematic copies at 90 uA: 11.28 and 11.21 at
       tt, 0 C (``mirror_ac``, tt_1v80_27c).
     - ``offset`` (offset_sigma at tt and the nominal offset at every
       corner) and ``offset_code1``. Open: the offset_sigma and nominal
       offset rows, figures on the pending list.
   * - L3
     - A far read drove the fold output into triode and kicked VGP for
       more than a period.
     - serious
     - The fold pair is pfet_01v8_lvt 180/4, the HZ window clamps bound
       the excess at VR plus and minus the window, and the RBL clamp bounds
       the column side. HZ stays 577 mV above VCASC less 0.3 V at ff
       (``hz_swing``, ff_1v98_85c, extracted core).
     - ``decision`` and ``function`` at every corner, each measured read
       after the largest opposite swing; ``headroom`` at sf and fs.
   * - L4
     - The body-diode figures summed devices, and sizing alone cannot meet
       0.5 uA.
     - serious
     - The bench reports the largest forward current of any one cascode
       device, with each p-well on its own probe and VCASC fed by its own
       branch.
     - ``body_diode`` at ff_1v98_85c: 0.287 uA column and 0.296 uA
       reference on the extracted core, with the sources on the inner
       strips.
   * - L5
     - A fixed chain of kit delay cells set the strobe, so the window
       shrank at ff and the decision took 5.0 to 5.3 ns at ss, 0 C.
     - serious
     - The strobe is a unit-current ramp started at the release
       (cim_timing), so the window tracks the corner (1.94 ns to 2.30 ns
       at the five corners and both temperatures, ``control``); the SR
       latch and preamplifier
       were resized for the extracted wiring (latch speed on the extracted
       core failure note).
     - ``control`` at every corner with the integration_window rows;
       ``decision`` at every corner and both temperatures, at most 4.04 ns
       on the schematic and 4.28 ns on the extracted core (ss, 0 C).
   * - L6
     - The drawn core would use up the bandwidth margin.
     - serious
     - One reference section and one deep n-well per cascode, each beside
       its own primary; RBL at 26.5 fF of wiring in the core.
     - ``mirror_ac`` at every corner on the extracted core: at least
       284.4 MHz (fs, 85 C), 14 % over 250 MHz, peaking at most 0.61 dB.
   * - l1
     - The technique gives slightly less bandwidth than a conventional
       mirror.
     - minor
     - The datasheet gives the technique's measured effect at every
       corner (bandwidth, peaking, the cascode threshold shift and the VCAS
       level) beside the conventional mirror, and claims no extension.
     - ``mirror_ac`` at every corner prints both mirrors, vth_shift_mv
       and vcas_mv.
   * - l2
     - RE from one inverter and REB from a buffer let joining rows lead
       leaving rows by about 95 ps at tt.
     - minor
     - Kept: a joining row's switch turns on late in its gate's fall, so
       joins must lead. Two alternatives moved the code 8 reads further off
       centre (rows joining and leaving RBL failure note). The 50 fF of
       wire on RE and REB is not in the netlist; their drivers were
       checked with and without it in the control bench.
     - ``decision`` rows code8_sum8_top and code8_sum9_top at every
       corner and both temperatures.
   * - l3
     - MEN and MSN stay off at the equalize level, so the dummy MED cancels
       the PMOS switch's charge at one corner only.
     - minor
     - HZ and VS carry the same three switches, and CS sets the VS
       capacitance to that of HZ, so the release charge is common mode at
       every corner (HZ less VS at most 1.1 mV after the release on the
       schematic at the five corners).
     - ``offset`` and ``offset_code1`` nominal at every corner.
   * - l4
     - mirror_ac held HZ with an ideal 0.8 V source, 0.4 V below VR.
     - minor
     - HZ is held at VR of its own corner; the column carries the 16
       units and the 2-unit pedestal.
     - ``mirror_ac`` (hz_mv printed).
   * - l5
     - CI took 47.7 minutes and 298 core-minutes before any layout.
     - minor
     - KLU in the transient decks, one short transient a code in the
       headroom bench (bench run time failure note).
     - The README's CPU table, from the last CI run.

5 Later findings
================

Faults found later in the built design are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Reads within microseconds of power-up decide wrongly while the bias
       settles.
     - minor
     - The datasheet states that reads wait for the bias after power-up
       or a supply drop.
     - None, a change to the datasheet alone.
   * - F2
     - A read peaked 1.02 dB at ss, 1.98 V, 0 C, unseen by the idle
       bench.
     - minor
     - Both resistors at L = 1.25 um, judged on a held-read body-diode
       bench free of false well-diode current.
     - mirror_peaking_high_supply, 0.766 dB; ``make crossings``.
