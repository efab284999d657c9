=================================
Latch speed on the extracted core
=================================

Cause
=====

With the drawn core in every bench, the decision bench at ss, 1.62 V, 0 C
missed two rows (code15_sum15 at 5.02 ns and code8_sum8_top at 5.03 ns) that
the schematic had met at 4.2 ns, and the decisions at tt moved from 3.49 ns
to 4.06 ns (decision runs at ss_1v62_85c and tt_1v80_27c on the extracted
core). A cut of the tt deck to 145 ns with the latch nodes saved showed the
strobe at the same time in both netlists, but 0.53 ns from the split of O1
and O2 to the core's DOUT against 0.15 ns on the schematic, and the
preamplifier outputs 13 mV apart at the strobe against 31 mV for nearly
the same HZ.

The extraction put 11 fF to 12.6 fF of wire on each SR latch node (R1, S2,
Q and QB), which 0.42 um nfets drove, 20.8 fF on the strobe buffer's output
and 10.9 fF on each preamplifier output. The preamplifier ran at 10 uA into
about 30 kOhm, a pole of some 2 ns, so at the strobe it had reached less
than half its gain.

Fix
===

The SR latch was sized up (output inverters 2/1, NOR nfets 1 um, NOR pfet
stacks 3.36 um) and its wiring budgets were cut in the core's drawing. The
preamplifier runs at 20 uA into half the resistance, the same gain and
drop with twice the bandwidth, for 18 uW more.

Before either change was drawn, a run of the ss, 0 C deck with the
extracted netlist edited to the new sizes gave these times from the edge to
DOUT, the worst of the four reads of the cut, and the preamplifier's
output difference at the strobe in the read of sum 8 at code 8:

=========================================  =========  ==========
Netlist                                     Worst      Preamp out
=========================================  =========  ==========
extracted, as drawn                          5.11 ns   10.8 mV
SR latch at the new sizes                    4.67 ns   11.3 mV
and the preamplifier at 20 uA, RA halved     4.59 ns   26.6 mV
and the latch wires scaled to 0.4 or 0.5     4.36 ns   31.5 mV
=========================================  =========  ==========

The decision rows on the extracted core at every corner are the test.
