==============
VR replica sink
==============

Cause
=====

The headroom run at sf, 1.62 V, 0 C found the fold output MP2 in triode at
the equalize level, with 59 mV across it against a Vdsat of 215 mV
(``signoff sim signoff/cim_readout.toml headroom --corner sf_1v62_0c``, on
the schematic). While HZ is equalized, any excess of the fold current over
the column mirror current flows into VR. The replica diode MR can only
source current, and the sink MS draws 2.5 uA, so an excess above half a unit
lifts VR towards VDD until MP2 leaves saturation. At sf, VR sat 59 mV below
VDD, where MR carries almost nothing, so the excess was more than the sink. The schematic comment had given the sink
as 10 uA, four times what the device draws.

Fix
===

None yet. A 10 uA sink would hold the equalize level, but it costs about
14 uW, and the power row is met by less than that. The headroom row stands
on the pending list with its figure, and the fs corner passes (77 mV).

Second fix
==========

VR is now held by a follower instead of a replica diode and a sink: a
five-transistor amplifier in unity gain (MT, MA, MB, ML1, ML2 in the fold)
drives VR to the fold gate level VGP, so MP2 sees the Vsd of its diode MP1
at the equalize level, and it sources or sinks the idle difference up to its
5 uA tail, so VR no longer rides up towards VDD when the fold
current exceeds the column mirror's. The follower's loop is judged by the
stability bench, idle and in a read. The headroom run at sf, 1.62 V, 0 C
(``signoff sim signoff/cim_readout.toml headroom --corner sf_1v62_0c``,
schematic, this design) puts MP2 at 652 mV of margin at the equalize level;
the least margin there is now the latch preamplifier's tail, at 22.5 mV.
