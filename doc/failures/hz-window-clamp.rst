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

None in the first cut. The latch compares HZ with its own sample taken at
release, so a slow return of HZ costs decision time rather than a wrong
decision. The decision and function benches judge the result on the whole
column. The clamp stays an open item of the body-diode finding, because HZ
must never fall more than 0.3 V below VCAS.
