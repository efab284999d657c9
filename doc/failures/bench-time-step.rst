===============
Bench time step
===============

Cause
=====

The whole-column benches first ran with ``.tran 20p``, which also caps the
time step at 20 ps. The column holds about 1900 transistors and 11500
equations, so a 40 ns read at tt took 102 s, and the decision bench at tt had
not finished after 12 minutes. The operating point alone takes about 22 s
because it needs gmin stepping.

Fix
===

The benches use ``.tran 1n`` and let the truncation error set the step. On
the same 40 ns read at tt, a 10 ps fixed step gave delays of 2.83 ns and
3.20 ns. reltol = 3e-4 gave 2.84 ns and 3.19 ns at a quarter of its CPU time,
so the decision bench uses it.

The default tolerance gave the same two decisions with delays about 0.2 ns
long, and the function bench first ran with it. It then decided 10 of 113
reads wrong at tt, all of them half-unit decisions after a large swing.
With reltol = 5e-4 and with 3e-4 the same circuit decided every read right,
in 20 and 24 minutes of one core. The circuit was the same in all
three runs, so the errors were numerical. The benches that judge
half-unit decisions (function, fast_rate and offset) use 5e-4. The offset
search solves one operating point per sample and steps its test current
between reads of one transient.

Truncation tolerance
====================

The reltol settings did not hold once the latch gained its NMOS StrongARM
and the strobe came from the ramp timer. At ss, 0 C, reads near the
threshold decided differently with Sparse and KLU, and with small changes
of reltol, although the circuit was the same. The waveforms showed the
cause. At the default truncation tolerance (trtol = 7) the step grew to
about 0.2 ns while HZ integrated, and one step crossed the whole
regeneration of the latch, so the decision depended on where that step
fell.

The benches that judge decisions (decision, function, fast_rate, offset,
offset_code1), the transient average of power and hz_swing now run
with ``.option klu trtol=1`` at the default reltol. On the reads that had
flipped, the decisions and delays then matched a run at a 10 ps fixed step.
