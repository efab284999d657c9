====================================
Nominal offset on the extracted core
====================================

Cause
=====

With every bench on the extracted core, the nominal offset (the offset
bench without mismatch) left its band of plus and minus 0.1 unit at most
corners, while the schematic of the same design stays inside it. The
figures below are the offset search at code 1, in units (``offset_code1``
runs at each corner, extracted core unless marked).

============  ===========  ==============  ================
Corner        Schematic    First drawing   Present drawing
============  ===========  ==============  ================
tt_1v80_27c   +0.008       -0.086          -0.180
ss_1v62_85c   not run      -0.086          -0.180
sf_1v62_0c    not run      +0.023          -0.133
fs_1v62_0c    not run      -0.117          -0.164
ff_1v98_85c   +0.070       -0.320          -0.289
============  ===========  ==============  ================

The first drawing is the core before the twin clamps, the 20 uA
preamplifier and the redrawn SR latch; the present drawing has all three.

Runs
====

Scratch reruns of the offset_code1 decks, each with one edit to the
extracted netlist, gave the following (units):

* At ff, 1.98 V, 85 C on the first drawing: -0.320 as extracted, -0.180 with
  the HZ clamp gates tied off, -0.148 with twins of both clamps added on the
  sample node. At 0 C: -0.133 as extracted and -0.039 with the clamps tied
  off. The clamps' subthreshold leakage was the largest single term, so the
  twins were drawn.
* With all four cascode bodies tied to VSS the offset at ff, 85 C did not
  move (-0.320).
* With the tied dummies' source areas set to their own (tied dummy
  junction failure note): -0.164 at tt and -0.273 at ff on the present
  drawing.
* With the preamplifier edited back to 10 uA and its old loads in the
  present drawing's netlist: -0.227 at tt, so the faster preamplifier is
  not the cause.

Status
======

The term that the present drawing added at tt (from -0.086 to -0.180) is
not found. Its size matches a fixed voltage error of a few millivolts
between HZ and its sample at the strobe, which a heavier HZ turns into more
units, but no coupling to a switching net was found that explains it: the
wiring of HZ and VS to EQ, EQB, VR, GU, GL, VGP and the preamplifier's tail
is matched within 0.5 fF. The offset rows stay on the pending list with
their figures.
