======================
Memory between reads
======================

Cause
=====

The function bench at tt decided one read wrong: code 1, sum 2 after a read
of sum 0. Runs of nine reads at code 1, tt, 0 C (not kept in the project)
showed that the HZ difference at the strobe for the same sum moved by about
11 mV, or 0.3 unit, with the read before it. After a read of sum 16, HZ had
fallen about 0.55 V. At the falling clock edge the equalize switch pulled it
back to VR only slowly, and the sampling switch dragged the sample capacitor
along with it. At the next edge HZ was still 9 mV below VR and the sample
lagged HZ by 15 mV, so the sample taken at release was off by that much.

A four times larger VR capacitor halved the disturbance of VR but moved the
decision by 1 mV only, and re-equalizing HZ right after the strobe made it
worse, because the read current then flowed into VR.

Fix
===

The equalize switches grew from W = 2 um to W = 4 um (MEN) and W = 8 um
(MEP), and the sampling switches from 0.42 um to 1 um (MSN) and from 1 um to
4 um (MSP). The same runs then gave the same HZ difference within 1 mV
whatever the read before. The larger switches inject more charge at release,
which moved the threshold by about 0.3 unit towards 1. The dummy MED was set
to W = 3 um, which centred the threshold at tt again (HZ difference +16 mV
at sum 1 and -19 mV at sum 2, at code 1).
