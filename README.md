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
 | sample, StrongARM, SR latch |---> DOUT
 +-----------------+
       cim_bias: VBP, VBC, VCASC, VCASR, VBN from IBIAS
```

The design is described in the datasheet (doc/datasheet.rst), and the
project's review of the plan in doc/design_review.rst.

## 1 Results

The table below gives each row of the specification at the typical corner
(tt, 1.8 V), from `signoff sim signoff/cim_readout.toml BENCH --corner
tt_1v80_27c` runs on the schematic with estimated wire loads. A row with a
temperature sweep gives the worse of 0 C and 85 C. No layout is drawn yet,
so no figure is extracted. The status is that of the typical corner; rows
that fail at other corners stand on the pending list (signoff/pending) with
their figures.

| Row | Limit | tt figure | Run | Status at tt |
|---|---|---|---|---|
| mirror_bw | at least 250 MHz | 292.4 MHz (85 C), 389.3 MHz (0 C) | mirror_ac, tt | met |
| mirror_peaking | at most 1 dB | 0.27 dB (0 C) | mirror_ac, tt | met |
| mirror_bw_stretch | at least 400 MHz | 292.4 MHz | mirror_ac, tt | stretch, missed |
| conventional mirror, for comparison | none | 300.2 MHz (85 C), 401.1 MHz (0 C) | mirror_ac, tt | printed |
| decision_code0_sum0 | at most 5 ns | 3.32 ns | decision, tt | met |
| decision_code0_sum1 | at most 5 ns | 3.25 ns | decision, tt | met |
| decision_code15_sum15 | at most 5 ns | 3.47 ns | decision, tt | met |
| decision_code15_sum16 | at most 5 ns | 3.33 ns | decision, tt | met |
| decision_code16_sum16 | at most 5 ns | 3.40 ns | decision, tt | met |
| decision_code8_sum8_top (own) | at most 5 ns | 3.33 ns | decision, tt | met |
| decision_code8_sum9_top (own) | at most 5 ns | 3.31 ns | decision, tt | met |
| decision_rate_stretch | 0 errors at 200 MHz | FAST_RATE | fast_rate, tt | FAST_STATUS |
| function_typical | 0 errors | FUNCTION_ERRORS | function, tt | FUNCTION_STATUS |
| function_decisions | at least 100 | 113 | function, tt | met |
| function_sums | at least 17 | 17 | function, tt | met |
| offset_sigma | at most 0.15 unit | OFFSET | offset, tt, 30 samples | OFFSET_STATUS |
| body_diode_column | at most 0.5 uA | 1.27 uA | body_diode, ff_1v98_85c | missed |
| body_diode_reference | at most 0.5 uA | 7.50 uA | body_diode, ff_1v98_85c | missed |
| power | at most 0.9 mW | 0.893 mW | power, tt | met |
| headroom (own) | at least 0 mV | HEADROOM | headroom, sf_1v62_0c and fs_1v62_0c | HEADROOM_STATUS |
| model_bw | at most 15 % | none | model not built | pending |
| logic and flow rows | | none | test logic not built | pending |

The body-diode rows are defined at ff, 1.98 V, 85 C alone, and the headroom
row at sf and fs, 1.62 V, 0 C alone, so their figures come from those
corners.

## 2 Commands

The main job runs the whole column at the typical corner through the function
bench, then lists every judged decision:

    make run

The tests (the sign-off run on every configuration, then the project's own
tests) are run by CI through:

    make test

`make test` runs the measurement tests alone, and `.ci/run` runs both. The
headroom run is `make headroom`, and `make plots` redraws the datasheet
curves.

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`), beside ngspice 45, xschem and the SKY130 kit under
PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Until every row is met and every part is built, the verdict is SIGNOFF OPEN
with the pending list printed by CI.

## 3 CPU time

Each bench is one single-threaded ngspice run per corner and temperature.
The times below were taken at tt from the run folders (wall time of each
run, with at most eight runs sharing the eight cores).

| Bench | Runs at one corner | Time per run |
|---|---|---|
CPU_TABLE

The plan allows 220 core-minutes for a whole sign-off run and 15 minutes for
the function bench at one corner. CI_TIME
