=====================
Release delay element
=====================

Cause
=====

The self-timed equalize release first used the kit's dlygate4sd3_1. Its
netlist stopped ngspice at the ss corner, so no bench could run there.

Fix
===

The release delay is built from clkdlybuf4s50_1 and clkdlybuf4s15_1 cells,
which simulate at every corner. The release came out 0.39 ns after the
clock edge and the strobe 2.40 ns at tt (3.64 ns at ss, 85 C) in the block
bench of the first cut (not kept in the project).
