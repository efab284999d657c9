=========================
Low-side RBL clamp
=========================

Cause
=====

A low-side twin of the RBL excursion clamp was tried to bound the fold's
excess after a far read of 0. Its comparison node rests about 0.2 V below
VDD, where the lvt pull-up already conducts at 85 C, so it added current to
RBL during every read and moved the threshold by about 0.7 unit towards 1 at
code 15 (decision run at fs_1v62_0c, 85 C, with the read nodes saved). Its
sense currents of a few microamperes also need several nanoseconds to reach
the pull-up threshold from rest, so the clamp acts too late in a 5 ns read.
The upper RBL clamp shows the same delay at fs, 85 C.

Fix
===

The twin was removed. The fold's excess is taken at HZ instead, by a window
clamp of four times the first cut's strength, whose bias nodes are held by
their own capacitors (HZ window clamp failure note).
