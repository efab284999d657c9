===============
HZ window clamp
===============

Cause
=====

The window clamp at VR plus and minus 0.15 V does not hold HZ within that
window on a far read. The clamp devices need several hundred millivolts of
overdrive before they take the fold's full current, so HZ peaked at about
-0.59 V and +0.44 V from VR in the block bench of the first cut at tt (not
kept in the project).

Fix
===

The first cut kept the clamp as drawn. The latch compares HZ with its own
sample taken at release, so a slow return of HZ was expected to cost
decision time rather than a wrong decision.

The whole column then showed the opposite. In a run of six reads at code 15
and tt, 0 C (reads of sums 16 and 0 in turn, 90 ns, not kept in the project),
every read of sum 0 decided 1. HZ rose 0.36 V above its sample, the upper
clamp tripped late and its W = 5 um output device, ten times its diode,
pulled HZ back through the sample just as the latch was strobed (HZ 1.239 V
rising through a sample of 1.209 V, then 1.191 V). The decision bench at tt,
0 C showed the same at codes 15 and 16.

The clamp output devices MUO and MLO were cut to W = 1 um, twice their
diodes. The same run then decided every read right, with HZ at 1.575 V at
the strobe and a peak of 1.589 V. The clamp now limits HZ far outside the
VR plus and minus 0.15 V window of the plan, so the window stays an open
item of the body-diode finding, because HZ must never fall more than 0.3 V
below VCAS.

Second cut
==========

The clamps were redrawn as followers of replica devices. A resistor string
carries a half unit and sets SU and SL one drop (about 0.15 V) above and
below VR, a replica pfet and nfet at about 0.5 uA make the clamp gates GU
and GL from SU and SL, and MCU and MCL, four times their replicas, take
about 2 uA when HZ reaches the window edge. The window is soft: in the
decision bench at tt, 0 C, a read of sum 0 at code 8 had HZ 0.25 V above VR
at 4 ns and still rising (a 145 ns cut of the ``decision`` run at
tt_1v80_27c, schematic), so the clamp bounds far reads without holding the
plan's 0.15 V. HZ stays 577 mV above VCASC less 0.3 V at ff, 1.98 V, 85 C
(``hz_swing`` run at ff_1v98_85c on the extracted core), which is the
limit that the body-diode finding needs.

At 85 C the clamps leak several hundred nA at VR, and MCU's sink exceeds
MCL's source. In the offset_code1 deck at ff, 1.98 V, 85 C on the extracted
core the nominal offset was -0.320 unit with the clamps and -0.180 unit
with their gates tied off (scratch reruns of the ``offset_code1`` run). The
fold now carries twins of both clamps on the sample node VS, on the same
gates, so their leakage is common mode; the same rerun with the twins gave
-0.148 unit. The window itself stays on the pending list.
