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

The design is described in the datasheet, and the reviews of the plan and of
the first landing in the design review table, both under doc/. Design failures met on the way are
kept as short notes under doc/failures/.

## 1 Results

The table below gives each row of the specification at its worst corner and
temperature, from a `signoff run signoff/cim_readout.toml` of the present
design, whose benches run at all five corners, and from the `signoff sim`
runs named in the run column. In these runs every
bench simulates the drawn core as sign-off extracts it (capacitance only),
and the column, reference and control as schematics; the headroom and
stability benches build their own core from the schematic leaves, because
they read device names. The source column says which. Rows that are missed
stand on the pending list (signoff/pending) with their figures.

| Row | Limit | Worst figure | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| mirror_bw | at least 250 MHz | 284.4 MHz | fs_1v62_0c, 85 C | extracted | mirror_ac, five corners | met, 14 % margin |
| mirror_peaking | at most 1 dB | 0.613 dB | ss_1v62_85c, 0 C | extracted | mirror_ac, five corners | met |
| mirror_peaking_high_supply (own) | at most 1 dB | 0.766 dB | ss_1v62_85c, 1.98 V, 0 C | extracted | mirror_ac, ss at 1.98 V | met |
| mirror_bw_stretch | at least 400 MHz | 284.4 MHz | fs_1v62_0c, 85 C | extracted | mirror_ac, five corners | stretch, missed |
| decision_code0_sum0 | at most 5 ns | 4.01 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code0_sum1 | at most 5 ns | 3.82 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code15_sum15 | at most 5 ns | 4.27 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code15_sum16 | at most 5 ns | 4.11 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code16_sum16 | at most 5 ns | 4.20 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code8_sum8_top (own) | at most 5 ns | 4.28 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision_code8_sum9_top (own) | at most 5 ns | 4.18 ns | ss_1v62_85c, 0 C | extracted | decision, five corners | met |
| decision rows, schematic | at most 4.5 ns at ss and sf, 0 C | 4.04 ns | ss_1v62_85c, 0 C | schematic | decision, five corners | met |
| function | 0 errors | 2 of 113 | sf_1v62_0c | extracted | function, five corners (tt in a run of its own) | missed at ss (1), sf (2), ff (1) |
| function | 0 errors | 0 of 113 | every corner | schematic | function, five corners | met |
| function_decisions, function_sums | at least 100, 17 | 113, 17 | every corner | extracted | function, five corners (tt in a run of its own) | met |
| offset_sigma | at most 0.15 unit | 0.274 unit (0.224 on the schematic) | tt_1v80_27c, 30 samples | extracted | offset, tt | missed |
| offset_nominal (own) | within 0.1 unit | -0.305 unit | ff_1v98_85c | extracted | offset, five corners | missed |
| offset_nominal_code1 (own) | within 0.1 unit | -0.289 unit | ff_1v98_85c | extracted | offset_code1, five corners | missed; +0.008 (tt), +0.070 (ff) on the schematic |
| body_diode_column | at most 0.5 uA | 0.287 uA | ff_1v98_85c | extracted | body_diode, ff | met |
| body_diode_reference | at most 0.5 uA | 0.296 uA | ff_1v98_85c | extracted | body_diode, ff | met |
| hz_above_vcas (own) | at least 0 mV | 577 mV | ff_1v98_85c | extracted | hz_swing, ff | met |
| power | at most 0.9 mW | 0.828 mW | tt_1v80_27c | extracted | power, tt | met, 8 % inside |
| loop_stability | at least 45 deg | 55.6 deg | tt_1v80_27c, 85 C | schematic | stability, five corners | met |
| headroom (own) | at least 0 mV | 51.6 mV | sf_1v62_0c | schematic | headroom, sf and fs | met |
| integration_window (own) | at least 1.2 ns | 1.94 ns | fs_1v62_0c, 85 C | schematic | control, five corners | met |
| integration_window_typical (own) | at least 2.0 ns | 2.04 ns | tt_1v80_27c, 85 C | schematic | control, tt | met |
| decision_rate_stretch | 0 errors at 200 MHz | 9 of 15 wrong | tt_1v80_27c, 85 C | extracted | fast_rate, five corners | stretch, missed |
| model_bw, logic and flow rows | | none | | | not built | pending |

The mirror rows are measured in a read of sixteen stored ones at code 16,
with the mirror's output held at the idle equalize level. The body-diode
rows are defined at ff, 1.98 V, 85 C alone, and are measured in a held
read of sixteen stored ones at codes 16 and 0, where the well currents are
DC (cascode body current failure note). The headroom row is defined at sf
and fs, 1.62 V, 0 C alone. The technique's measured effect at each
corner is tabled in the datasheet's characteristics section.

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
headroom bench at sf and fs, `make plots` redraws the datasheet curves, and
`make crossings` runs each block's shortest bench at the corners beyond the
sign-off set (section 5), outside CI. Every bench simulates the drawn core,
so these targets draw it first.

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`), beside ngspice 45, xschem and the SKY130 kit under
PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows are unmet or parts are not built, the verdict is SIGNOFF OPEN and
the open items are those of signoff/pending, which CI prints.

## 3 Headroom

The headroom run (`make headroom`) takes the operating points at sf and fs,
1.62 V, 0 C, with a read of sum 16 at codes 0 and 16. The devices on RBL,
RBLR and VGP are judged 5 ns into the read, and the devices that hold HZ,
VR and the latch inputs at the equalize level just before the edge (the
output cascode, the fold output, the VR follower and the preamplifier's
pair and tail). The least Vds less Vdsat is 51.6 mV at sf and 124.6 mV at
fs (`headroom` runs at sf_1v62_0c and fs_1v62_0c, schematic leaves).

## 4 CPU time

Each bench is one single-threaded ngspice run per corner and temperature, or
per sample for the offset bench, and almost all of a run is its transient
(bench run time failure note). The transient decks of the whole
column use the KLU solver, and the headroom bench runs one short transient
a code.

The table below gives the CPU time (user and system) of single `signoff
sim` runs with the extracted core, while five to ten simulations shared the
eight cores. The function, body_diode and hz_swing rows come from runs of
the present design, and the others from runs of the design before its
series resistors were shortened.

| Bench | Runs a corner | CPU time a corner | Solver | Tolerance |
|---|---|---|---|---|
| mirror_ac | 2 temperatures, 3 runs at ss | 43 s to 48 s a run (three runs timed together on an otherwise idle machine) | Sparse | default |
| decision | 2 temperatures | 280 s to 306 s | KLU | trtol 1 |
| function | 1 | 1523 s at tt | KLU | trtol 1 |
| offset, offset_code1 | 1 nominal, 30 samples at tt | 66 s to 82 s a run | KLU | trtol 1 |
| body_diode | 1 (ff) | 40 s | KLU | default |
| hz_swing | 1 (ff) | 176 s | KLU | trtol 1 |
| power | 1 (tt) | 159 s | KLU | trtol 1 |
| stability | 2 temperatures | 13 s to 16 s | Sparse | default |
| headroom | 1 (sf, fs) | 29 s to 32 s | KLU | reltol 1e-4 |
| control | 2 temperatures | 46 s to 67 s | Sparse | reltol 1e-4 |

The function bench takes 25.4 core-minutes at tt, over the 15 minutes that
the plan allows. A run of the core with the longer resistors, made beside
it, took 24.7 core-minutes, against 15.2 to 16.8 a corner for that core on
an earlier day, so the machine's speed moves this figure by more than the
design does. A sign-off run's function run at tt did not finish within
30 minutes, so the bench's runs may take 45 minutes (`minutes = 45` in
signoff/cim_readout.toml). The time of the whole CI run is given in
section 5.

## 5 CI run and corner crossings

The whole `.ci/run` in a fresh clone with an empty HOME, with the extracted
core in every bench, took 43.9 minutes of wall time on the eight cores
(2632 s; `.ci/run` of the commit that measured the body diode in a held
read and shortened the series resistors), within the 45 minutes of the
plan, with little to spare. Its cim_core
configuration ended SIGNOFF PASS and cim_readout SIGNOFF OPEN, with every
open item on the pending list.

The crossings that the plan names are run once, outside CI, by `make
crossings`: each block's shortest bench (control, stability, headroom and
decision) at slow and cold (ss, 1.62 V, 0 C), fast and hot at low supply
(ff, 1.62 V, 85 C) and the passives against the transistors (ss with low
resistance and capacitance, ff with high). The results are listed in the
table below.

| Row | Limit | ss, 1.62 V, 0 C | ff, 1.62 V, 85 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|
| loop_stability | at least 45 deg | 57.23 | 67.30 | 62.81 | 48.41 |
| headroom | at least 0 mV | 42.85 | 104.7 | 85.86 | 142.2 |
| integration_window | at least 1.2 ns | 2.149 | 1.935 | 2.149 | 2.081 |
| integration_window_typical | at least 2 ns | 2.149 | 1.935, missed | 2.149 | 2.081 |
| decision_code0_sum0 | at most 5 ns | 4.010 | 3.289 | 4.110 | 3.002 |
| decision_code0_sum1 | at most 5 ns | 3.824 | 3.190 | 3.844 | 2.966 |
| decision_code15_sum15 | at most 5 ns | 4.266 | 3.715 | 4.300 | 3.348 |
| decision_code15_sum16 | at most 5 ns | 4.111 | 3.458 | 4.150 | 3.268 |
| decision_code16_sum16 | at most 5 ns | 4.204 | 3.549 | 4.216 | 3.305 |
| decision_code8_sum8_top | at most 5 ns | 4.281 | 3.533 | 4.327 | 3.278 |
| decision_code8_sum9_top | at most 5 ns | 4.185 | 3.480 | 4.257 | 3.274 |

Each figure is the worse of 0 C and 85 C where the bench runs both, from the
`make crossings` run of the present design (decision with the extracted
core, the others with schematic leaves). Every block in the table works at
every crossing and meets its rows. The one miss is the typical-corner window
row, whose limit of 2.0 ns the plan sets at tt alone; at ff, 1.62 V, 85 C
the window is 1.94 ns against the 1.2 ns that every corner needs, and `make
crossings` reports that run as failed because `signoff sim` judges every row
at the corner it is given.

The same target runs mirror_ac at every process corner and both pairings of
the passives, each at 1.62 V and 1.98 V and at 0 C and 85 C. The worst
figures of each corner are listed in the table below, from that `make
crossings` run on the extracted core.

| Corner | Least bandwidth (MHz) | Where | Most peaking (dB) | Where |
|---|---|---|---|---|
| tt | 290.0 | 1.62 V, 85 C | 0.310 | 1.98 V, 0 C |
| ss, high R and C | 298.7 | 1.62 V, 85 C | 0.766 | 1.98 V, 0 C |
| ff, low R and C | 282.7 | 1.62 V, 85 C | 0.024 | 1.98 V, 0 C |
| sf | 322.0 | 1.62 V, 85 C | 0.503 | 1.98 V, 0 C |
| fs | 284.4 | 1.62 V, 85 C | 0.232 | 1.98 V, 0 C |
| ss, low R and C | 265.7 | 1.62 V, 85 C | 0.031 | 1.98 V, 0 C |
| ff, high R and C | 315.7 | 1.62 V, 85 C | 0.740 | 1.98 V, 0 C |

Both limits hold at every point. The bandwidth is least hot at the lowest
supply, 265.7 MHz at ss with low resistance and capacitance, and the
peaking is largest cold at the highest supply, 0.766 dB at ss.
