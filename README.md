# CIM column read-out

A compute-in-memory column read-out in SKY130 at transistor level. Sixteen
binary-weight cells each steer one unit of 5 uA onto a read bitline, and a
current comparator decides once per clock whether the column sum exceeds a
threshold of CODE + 0.5 units. It runs at 100 MHz from 1.62 V to 1.98 V
between 0 C and 85 C. Both current mirrors use the dynamic body bias
technique: each cascode sits in its own deep n-well with its gate tied to its
body, and a res_high_po resistor between the primary gates sets the damping.

```
  X[15:0] WL[15:0] DIN WE            CODE[4:0] TEST
     |        |                          |
     v        v                          v
 +-----------------+   T, U, RE   +-------------+   EQ, STB
 |   cim_column    |<-------------| cim_control |<---------- CLK
 | 16 cells, half  |              +-------------+     |
 | cell, pedestals,|                     | T, U       |
 | RBL clamp       |                     v            |
 +-----------------+              +---------------+   |
          | RBL                   | cim_reference |   |
          v                       +---------------+   |
 +-----------------+                     | RBLR       |
 | column mirror   |              +---------------+   |
 | (body biased)   |              | ref. mirror   |   |
 +-----------------+              | (body biased) |   |
          | sinks                 +---------------+   |
          v                              | VGP        |
         HZ <------- sources ------- cim_fold         |
          |                                           |
          v                                           |
 +-----------------+                                  |
 |   cim_latch     |<---------------------------------+
 | sample switch,  |
 | StrongARM,      |
 | SR latch        |---> DOUT
 +-----------------+
       cim_bias: VBP, VBC, VCASC, VCASR, VBN from IBIAS
```

The design is described in the datasheet, and the review of the plan in the
design review table, both under doc/. Design failures met on the way are
kept as short notes under doc/failures/.

## 1 Results

The table below gives each row of the specification at the typical corner
(tt, 1.8 V), from `signoff sim signoff/cim_readout.toml BENCH --corner
tt_1v80_27c` runs on the schematic with estimated wire loads, except the
offset, which comes from the CI sign-off run of the same design. A row with a
temperature sweep gives the worse of 0 C and 85 C. No layout is drawn yet,
so no figure is extracted. The status is that of the typical corner; rows
that fail at other corners stand on the pending list (signoff/pending) with
their figures.

| Row | Limit | tt figure | Run | Status at tt |
|---|---|---|---|---|
| mirror_bw | at least 250 MHz | 298.1 MHz (85 C), 396.8 MHz (0 C) | mirror_ac, tt | met |
| mirror_peaking | at most 1 dB | 0.33 dB (0 C) | mirror_ac, tt | met |
| mirror_bw_stretch | at least 400 MHz | 298.1 MHz | mirror_ac, tt | stretch, missed |
| conventional mirror, for comparison | none | 306.1 MHz (85 C), 408.8 MHz (0 C), 0.51 dB | mirror_ac, tt | printed |
| decision_code0_sum0 | at most 5 ns | 3.35 ns | decision, tt | met |
| decision_code0_sum1 | at most 5 ns | 3.28 ns | decision, tt | met |
| decision_code15_sum15 | at most 5 ns | 3.49 ns | decision, tt | met |
| decision_code15_sum16 | at most 5 ns | 3.39 ns | decision, tt | met |
| decision_code16_sum16 | at most 5 ns | 3.44 ns | decision, tt | met |
| decision_code8_sum8_top (own) | at most 5 ns | 3.34 ns | decision, tt | met |
| decision_code8_sum9_top (own) | at most 5 ns | 3.33 ns | decision, tt | met |
| decision_rate_stretch | 0 errors at 200 MHz | 9 of 15 wrong (0 C and 85 C) | fast_rate, tt | stretch, missed |
| function_typical | 0 errors | 0 wrong of 113 | function, tt | met |
| function_decisions | at least 100 | 113 | function, tt | met |
| function_sums | at least 17 | 17 | function, tt | met |
| offset_sigma | at most 0.15 unit | 0.167 unit (mean -0.24 unit) | offset, tt, 30 samples, in the CI sign-off run | missed |
| body_diode_column | at most 0.5 uA | 3.93 uA | body_diode, ff_1v98_85c | missed |
| body_diode_reference | at most 0.5 uA | 2.29 uA | body_diode, ff_1v98_85c | missed |
| power | at most 0.9 mW | 0.893 mW | power, tt | met |
| headroom (own) | at least 0 mV | -157 mV (sf), 14 mV (fs) | headroom, sf_1v62_0c and fs_1v62_0c | missed at sf |
| model_bw | at most 15 % | none | model not built | pending |
| logic and flow rows | | none | test logic not built | pending |

The body-diode rows are defined at ff, 1.98 V, 85 C alone, and the headroom
row at sf and fs, 1.62 V, 0 C alone, so their figures come from those
corners.

## 2 Commands

The main job runs the whole column at the typical corner through the function
bench and lists every judged decision, with its code, sum and DOUT level:

    make run

The project's own tests (measurement scripts against known answers, the
bisection and headroom blocks against known devices) run with the command
below, which CI calls after the sign-off run:

    make test

The core (mirrors, fold and latch) is drawn by a Magic script. The command
below writes its GDS to build/layout, runs Magic's DRC, the kit's KLayout
DRC, netgen LVS and a capacitance extraction, and prints each result.
`make layout-png` redraws the picture of the core in the datasheet.

    make layout

CI is `.ci/run`. It builds the netlists, the bench stimuli and the core
layout from source, prints the pending list, runs `signoff run` on every
configuration in signoff/ and then `make test`. `make headroom` runs the
headroom bench at sf and fs, and `make plots` redraws the datasheet curves.

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`), beside ngspice 45, xschem and the SKY130 kit under
PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows are unmet or parts are not built, the verdict is SIGNOFF OPEN and
the open items are those of signoff/pending, which CI prints.

## 3 Headroom

The headroom run (`make headroom`) takes the operating points at sf and fs,
1.62 V, 0 C, with a read of sum 16 at codes 0 and 16. The devices on RBL,
RBLR and VGP are judged 5 ns into the read, and the two devices that drive
HZ at the equalize level just before the edge. The least Vds less Vdsat is
14 mV at fs, where every device is saturated, and -157 mV at sf,
where the fold output MP2 is in triode at the equalize level (see the VR
replica sink failure note). The row stands on the pending list.

## 4 CPU time

Each bench is one single-threaded ngspice run per corner and temperature, or
per sample for the offset bench, and almost all of a run is its transient
(bench run time failure note). The transient decks use the KLU solver,
except body_diode, whose window averages move with the solver, and the
headroom bench runs one short transient a code.

The table below gives the time of one run. The CI column is the wall time of
each run in the last CI sign-off run, with Sparse 1.3 throughout, where
eight runs shared the eight cores, at tt (ff for body_diode, sf and fs for
headroom). The two rerun columns are CPU times of the `signoff sim` decks of
this design rerun by hand, with the landed settings and with the present
ones, while two to eleven simulations in all shared the eight cores. The
reruns are at tt, except decision (tt, ss and sf, at 0 C and 85 C), function
(tt, ss and sf), body_diode (ff) and headroom (sf and fs).

| Bench | Runs | CI sign-off run, Sparse | Rerun, Sparse | Rerun, now | Solver now | Tolerance |
|---|---|---|---|---|---|---|
| mirror_ac | 10 | 5 s to 6 s | not rerun | not rerun | Sparse | default |
| decision | 10 | 277 s to 290 s | 189 s to 280 s | 126 s to 157 s | KLU | reltol 3e-4 |
| fast_rate | 10 | 200 s to 217 s | 149 s, 159 s | 92 s, 101 s | KLU | reltol 5e-4 |
| function | 5 | 1435 s | 1063 s to 1124 s | 608 s to 726 s | KLU | reltol 5e-4 |
| offset | 30 samples | 100 s to 149 s | 80 s, 89 s | 47 s, 49 s | KLU | reltol 5e-4 |
| body_diode | 1 (ff) | 406 s | 185 s | 182 s | Sparse | default |
| power | 1 (tt) | 215 s | 142 s | 84 s | KLU | default |
| headroom | 2 (sf, fs) | 854 s to 887 s | 528 s, 539 s | 22 s, 29 s | KLU | reltol 1e-4 |

The plan allows 220 core-minutes for a whole sign-off run and 15 minutes for
the function bench at one corner. The last CI run (`.ci/run` in a fresh
clone with an empty HOME) took 47.7 minutes of wall time and 298
core-minutes, and the function bench 21 to 25 minutes at one corner. A
function run at tt with KLU took 692 s while seven to eight simulations
shared the eight cores, about the load of CI. Scaled bench by bench by the
ratio of the two rerun columns, the CI figures give about 175 core-minutes
for a whole sign-off run and 13 to 17 minutes for the function bench at one
corner, so the slowest corners are still over the plan. CI has not been run
again with these settings.
