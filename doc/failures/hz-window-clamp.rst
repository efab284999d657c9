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
