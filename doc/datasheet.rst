=====================================
CIM column read-out: datasheet
=====================================

1 Description
=============

The read-out decides once per clock whether the summed current of a 16-cell
binary-weight column exceeds a threshold of CODE + 0.5 units. One unit is
5 uA, so a full column draws 80 uA. It is built in SKY130 at transistor level
and runs at 100 MHz from 1.62 V to 1.98 V between 0 C and 85 C.

Each cell stores its weight in 6T storage and steers one unit onto the read
bitline RBL when its weight and its row input are both 1 during a read. The
column mirror copies the RBL current and sinks it from the comparison node
HZ. A static reference column of the same cells sets CODE + 0.5 units on
RBLR, the reference mirror copies it, and a PMOS mirror (the fold) sources
that copy into HZ. HZ integrates the difference from the release of the
equalize switch, and a PMOS-input StrongARM latch compares HZ with its own
sample taken at release. An SR latch holds the decision on DOUT.

Both mirrors are low-voltage cascode NMOS mirrors whose cascodes sit in
their own deep n-wells with gate tied to body, the dynamic body bias
technique of "Bandwidth enhancement of a low-voltage CMOS current mirror by
the dynamic body bias technique" (Radioengineering, Vol. 23, No. 3, 2014,
Section 3). A res_high_po_0p69 resistor in series with the gate of the
input primary sets the damping of the input pole (same paper, Section 2).

2 Pins
======

The top-level pins are listed in the table below. Digital pins use
sky130_fd_sc_hd levels.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - IBIAS
     - input
     - 10 uA drawn out of the pin, sets the unit
   * - CLK
     - input
     - 100 MHz, its rising edge starts a read; reads are valid only once
       the bias has settled after power-up (section 3)
   * - X[15:0]
     - input
     - row inputs, stable from 0.5 ns before the rising CLK edge to its
       falling edge
   * - WL[15:0]
     - input
     - word lines, active high, one at a time, gated by WE inside the column
   * - DIN, WE
     - input
     - write data and write enable, writes end 1 ns before a rising CLK edge
   * - CODE[4:0]
     - input
     - static threshold code, codes 17 to 31 act as 16
   * - TEST
     - input
     - test mode select; the test sequencer is not built, and its code is
       held at 0
   * - DOUT
     - output
     - 1 when the column sum exceeds CODE + 0.5, valid 5 ns after the CLK
       edge until the next decision

3 Operation
===========

While CLK is low the column is idle. Rows whose thermometer bit is set
steer their units onto RBL, the half-unit precharge cell is on, HZ is
equalized to VR and the StrongARM is reset, so the column mirror already
carries the threshold current. The rising CLK edge starts a read. Each row
driver applies X AND RE, a cell steers onto RBL only if it stores 1 and its
row input is 1, and the precharge cells steer away. The equalize and
sampling switches open about 0.3 ns after the edge at tt, and HZ integrates
until the strobe. The strobe is timed by a ramp that a copy of the unit
current discharges from the release, so the integration window depends on
IBIAS and a capacitance rather than on logic speed. The strobe fires about
2.45 ns after the edge at tt. The falling CLK edge drops the strobe and
returns the column to idle, and the ramp is reset during the low phase.

After power-up, and after any drop of the supply, the bias settles from
IBIAS alone, which takes microseconds. Reads made before it has settled
decide wrongly.

A pedestal of 2 units flows in both bitlines, and below code 8 a top-up
pedestal of 8 - CODE units joins it, so that the idle current of the column
mirror is never below 10.5 units. The reference cells have their word lines
tied high and their bitlines driven by the thermometer decoder, so they
follow a change of CODE at once. The reference current then settles through
the fold, and the benches hold CLK low for 200 ns after a code change that
moves it.

A write uses WL, DIN and WE while CLK is low. A word line raised with WE low
reaches no cell.

4 Blocks
========

The blocks and their main devices are listed in the table below. Leaf blocks
are xschem schematics, and the levels above them are SPICE netlists.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Main devices
   * - cim_cell
     - 6T storage at minimum size, pfet_01v8 unit source W/L 14/7,
       pfet_01v8_lvt cascode 4/0.7, lvt steering switches 1/0.35
   * - cim_half_cell
     - the read port at half a unit, no storage
   * - cim_mirror
     - nfet_01v8 primaries 40/1.8 (ten fingers), nfet_01v8_lvt cascodes
       48/0.35 (four fingers), each in its own p-well tied to its gate,
       res_high_po_0p69 of L = 1.25 um in series with the primaries' gates
   * - cim_mirror_reference
     - the same with primaries 80/3.6 (twenty fingers), the column's W/L
   * - cim_fold
     - pfet_01v8_lvt fold pair 180/4 (six fingers) each side, VR follower
       of VGP with a 1.8 pF MIM, HZ window clamps and their twins on the
       sample node, equalize switch
   * - cim_latch
     - sample node VS with its equalize twin and MIM capacitor, lvt NMOS
       preamplifier (16/1 pair, 20 uA), NMOS StrongARM, NOR SR latch
   * - cim_bias
     - VBP, VBC, VCASC, VCASR and VBN from IBIAS, each cascode bias
       decoupled
   * - cim_column
     - 16 cells, half precharge cell, pedestals, dump diodes, RBL
       excursion clamp, row and write drivers
   * - cim_reference
     - 16 cells written by the thermometer code, half cell, pedestals
   * - cim_core
     - column mirror, reference mirror, fold and latch, drawn as one
       layout (section 6)
   * - cim_timing
     - strobe ramp: pfet_01v8 half-unit copy 7/7 on VBP, nfet_01v8 sink
       4/2 (5 uA) from its own diode, reset PMOS on EQB, detector inverter
   * - cim_control
     - code multiplexer, clamp of codes 17 to 31, thermometer and top-up
       decoders, read enable, equalize release delay, cim_timing and the
       strobe gate

5 Characteristics
=================

The figures of every row at every corner are those of the results table in
the README, from runs with the extracted core. The mirror's response at tt
is shown below, beside the conventional mirror of the same sizes with each
cascode body on its source.

.. image:: mirror_ac.png

The technique's measured effect at each corner is listed in the table
below, from the ``mirror_ac`` runs of a ``signoff run`` of the present
design with the extracted core. Both mirrors
are measured in a read of sixteen stored ones at code 16, with each output
held by an ideal source at the idle equalize level VR, so that both see an
AC ground, and the gain is normalised at 1 kHz. The column mirror carries
the 16 units and the 2-unit pedestal. The conventional mirror stands on
its own column with the same sizes. The threshold shift is that of the
output cascode with its body on its gate against the body on its source,
read from a schematic copy of the column mirror at 90 uA, and VCAS is the
cascode gate level that each mirror's own bias makes. The row at ss,
1.98 V, 0 C is the least damped point of the supply and temperature range.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 12 12 10 12

   * - Corner
     - Supply, temp.
     - BW, body (MHz)
     - BW, conv. (MHz)
     - Peak, body (dB)
     - Peak, conv. (dB)
     - Vth shift (mV)
     - VCAS, body / conv. (mV)
   * - tt_1v80_27c
     - 1.80 V, 0 C
     - 381.5
     - 396.5
     - 0.27
     - 0.28
     - 118
     - 861 / 865
   * - tt_1v80_27c
     - 1.80 V, 85 C
     - 296.6
     - 311.5
     - 0.01
     - 0.01
     - 110
     - 817 / 854
   * - ss_1v62_85c
     - 1.62 V, 0 C
     - 395.5
     - 412.4
     - 0.61
     - 0.62
     - 125
     - 882 / 887
   * - ss_1v62_85c
     - 1.62 V, 85 C
     - 298.7
     - 319.3
     - 0.11
     - 0.11
     - 117
     - 811 / 877
   * - ss_1v62_85c
     - 1.98 V, 0 C
     - 413.3
     - 433.7
     - 0.77
     - 0.79
     - 124
     - 883 / 888
   * - sf_1v62_0c
     - 1.62 V, 0 C
     - 422.0
     - 438.1
     - 0.42
     - 0.43
     - 109
     - 830 / 834
   * - sf_1v62_0c
     - 1.62 V, 85 C
     - 322.0
     - 335.4
     - 0.04
     - 0.04
     - 102
     - 802 / 822
   * - fs_1v62_0c
     - 1.62 V, 0 C
     - 355.2
     - 368.4
     - 0.17
     - 0.17
     - 128
     - 891 / 896
   * - fs_1v62_0c
     - 1.62 V, 85 C
     - 284.4
     - 305.4
     - 0.00
     - 0.00
     - 120
     - 804 / 885
   * - ff_1v98_85c
     - 1.98 V, 0 C
     - 362.2
     - 375.0
     - 0.02
     - 0.03
     - 110
     - 841 / 844
   * - ff_1v98_85c
     - 1.98 V, 85 C
     - 292.8
     - 304.0
     - 0.00
     - 0.00
     - 103
     - 809 / 831

With the body on the gate the cascode's threshold falls by 102 mV to
128 mV, and its bias sits up to 81 mV lower at 85 C, which is the headroom
the technique buys at 1.62 V. The bandwidth is 3 % to 7 % below the
conventional mirror's at every point, and the peaking is within 0.03 dB of
it. No bandwidth extension is claimed for the technique; the series
resistor sets the damping.

Over the whole supply and temperature range, at every process corner and
both pairings of the passives, the bandwidth is at least 265.7 MHz (ss with
low resistance and capacitance, 1.62 V, 85 C) and the peaking at most
0.77 dB (ss, 1.98 V, 0 C). Both figures come from the ``mirror_ac`` runs of
``make crossings`` (README, section 5).

The reads of the decision bench at codes 0 and 8, at tt and 0 C, are shown
below. Each read follows the opposite decision with the largest swing that
its code allows.

.. image:: decision.png

Both figures were drawn by scripts/plots.py (make plots) from runs of the
schematic of an earlier revision and are not redrawn for this one.

The read timing of the control testbench (cim_control with cim_timing and a
cim_bias, on the fold and latch that it drives) is listed in the table
below, from the ``control`` runs at the five corners. Times run from the CLK edge at the control's input to half the supply
on EQ (release) and STB (strobe), and the window is the strobe less the
release.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Corner
     - Temp.
     - Release (ns)
     - Strobe (ns)
     - Window (ns)
   * - tt_1v80_27c
     - 0 C
     - 0.35
     - 2.48
     - 2.13
   * - tt_1v80_27c
     - 85 C
     - 0.37
     - 2.41
     - 2.04
   * - ss_1v62_85c
     - 0 C
     - 0.52
     - 2.82
     - 2.30
   * - ss_1v62_85c
     - 85 C
     - 0.53
     - 2.68
     - 2.15
   * - ff_1v98_85c
     - 0 C
     - 0.27
     - 2.36
     - 2.09
   * - ff_1v98_85c
     - 85 C
     - 0.29
     - 2.37
     - 2.08
   * - sf_1v62_0c
     - 0 C
     - 0.42
     - 2.67
     - 2.25
   * - sf_1v62_0c
     - 85 C
     - 0.40
     - 2.49
     - 2.09
   * - fs_1v62_0c
     - 0 C
     - 0.45
     - 2.53
     - 2.08
   * - fs_1v62_0c
     - 85 C
     - 0.48
     - 2.42
     - 1.94

6 Layout of the core
====================

The core (cim_core) is drawn by layout/cim_core.tcl in Magic with the kit's
device generators, and `make layout` writes its GDS and runs Magic's full
DRC, the kit's KLayout deck, netgen LVS against the schematic and a
capacitance extraction. The drawn core measures 136.3 um by 123.4 um.

.. image:: cim_core_layout.png

The picture was drawn from the GDS by scripts/layout_png.py (make
layout-png).

The fold pair lies along the top, with CS beside its right end. Under its
middle sits the preamplifier between the HZ and VS devices, and the
StrongARM with the SR latch to the right of them, the strobe buffer beside
the StrongARM's tail. The cascodes stand in a row above the mirror
primaries, the clamp bias string on the left, and the VR follower under CR
on the right. The arrays and rows are placed as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Placement
   * - mirror primaries
     - two rows of 22 units, the top row D R1 R2 R1 R2 R1 C1 C2 C1 C2 C1
       C2 C1 C2 C1 C2 R2 R1 R2 R1 R2 D (C one column finger, R two
       reference fingers on a shared drain, D a reference-length dummy;
       1 is M1, 2 is M2) and the bottom row the top row turned by 180
       degrees, so that each device's centroid is the array's centre; one
       p+ ring
   * - series resistors
     - the two R1 side by side under the middle of the primaries, inside
       their ring
   * - cascodes
     - each of the four in its own deep n-well with an n-well ring to VDD
       and a p+ ring tapping its p-well to its body port; the column
       cascodes above the column fingers, the reference cascodes outside
       them
   * - fold pair
     - 12 fingers of 30 um and a dummy finger at each end in three groups,
       whose drain strips read MP2 MP1, MP1 MP2 MP1, MP1 MP2 from left to
       right; each MP2 strip and the middle MP1 strips serve two fingers,
       the MP1 strips at the inner group ends one, so that both devices
       have their centroid at the array's centre; an n+ tap column between
       groups keeps every point of the fingers within the 15 um latch-up
       distance; one n-well ring
   * - preamplifier input pair
     - a cross quad of two-finger units (source, drain, source), MA1 upper
       left and lower right, MA2 upper right and lower left, so that each
       device has four 4 um fingers about the quad's centre; a one-finger
       dummy at each row end, between the HZ and VS trunks; MAT under the
       pair in the same p+ ring, as one unit of four fingers on the axis
       with its drains inside
   * - preamplifier loads
     - RA1 and RA2 above the pair, side by side and mirrored about its
       axis, each as three segments of 4.665 um in series
   * - StrongARM
     - mirror-symmetric about its own axis: the PMOS row in an n-well
       ring; the NMOS row, the input pair as a cross quad (M1 upper left
       and lower right, M2 upper right and lower left, with dummies) in the
       rows of the preamplifier's pair, and the tail in one p+ ring; the
       inverters on O1 and O2 at the outer ends of the two upper rows
   * - SR latch and output buffer
     - in the StrongARM's two upper rows, outside the inverters: each NOR
       gate in two columns of one PMOS over one NMOS, the inner column on
       the inverter's output and the outer on the other gate's output,
       NOR1 on the R1 side and NOR2 on the S2 side; MOP over MON outside
       NOR2
   * - strobe buffer
     - MIP over MIN and MBUFP over MBUFN right of the StrongARM's tail, in
       an n-well ring and a p+ ring of their own
   * - HZ and VS devices
     - MCU, MEP and MED above MCL and MEN left of the HZ trunk, and their
       twins MCUS, TEP and TED above MCLS and TEN right of the VS trunk as
       their mirror image about the preamplifier's axis, each row in its
       own ring
   * - other devices
     - the string and the follower in rows with guard rings; CR over the
       follower, CGU and CGL over the string

HZ and VS are drawn as a matched pair. Their m3 trunks run 7.3 um either
side of the preamplifier's axis, mirror images down to the twin devices,
and HZ goes on to the output cascode M4. Each trunk meets the gate of its
own preamplifier device in the upper row at that row's outer end and the one
in the lower row through a line under the pair. The MP2 drains meet an m2
line across the middle of the fold pair's fingers, and two VS lines of
30 um run across the fingers above it, so that VS couples to VGP and VDD
as HZ does and follows the same metal corners. Their length sets VS within
3 fF of HZ and is retuned together with CS, which meets the top of the VS
trunk in m4. VR runs between EQ and EQB below the fold pair's ring, so
that the opposite edges of the two couple charge of opposite sign into it.

The clamps and their twins carry the same finger pattern (VSS or VDD
strips outside, the sample node's strips inside), the same strip contacts
and the same tracks in the same order. The VR, EQ and EQB risers of each
side stand outside its rings in mirrored order. GU and GL cross the core
in m4 under EQB, from the bias string's risers over both sets of clamps,
and drop in m3 onto the gate track of each clamp at its gate stub, which
the VS side takes from the mirrored finger. The GL drops pass over the
PMOS rows, so both sample nodes see the same crossings. The HZ clamps'
tracks also run on in m2 to the string's risers.

A1 and A2 leave the channel between the rows of the preamplifier's pair
side by side, part in m3 just past the pair (A1 up, A2 down) and run 2.2 um
apart in m4 over the VS devices to two m3 trunks west of the StrongARM's
quad, A1's trunk 2.5 um outside A2's. Each net takes one gate of its own
row directly and the far gate of the other row across the quad. The two
nets couple 2.4 fF to each other, which loads both alike. The EQB riser of
the VS side, which is the shortest, stands nearest to A1's trunk.

Each inverter of the StrongARM drives the inner column of the NOR gate
beside it through a short m2 line, so R1 and S2 never leave their side of
the StrongARM. Q and QB cross the StrongARM in the gap between its PMOS and
NMOS rows, each from the outer column of its own NOR gate to the outer
column of the other. QB also carries the output buffer's gates, whose pads
and gate wiring add about 0.9 fF that Q does not carry, so QB crosses in
m4, where its line is lighter than Q's in m3, and its drain strips are
contacted over a shorter length. STBD leaves the strobe buffer on the tail
gates' line and rises to the reset gates' line on one m4 riser on the
StrongARM's axis, which drops to m3 under QB's line.

The fringe of a contact strip to the gates beside it is most of the wiring
capacitance of a drain. The drain strips of MP1 and MP2 are contacted over
the middle fifth of their length, the cascodes' drains over 40 %, the HZ
strips of the clamps over half, the preamplifier pair's strips over 40 %
and the SR latch's over 20 % to 50 %. At 80 uA the uncontacted ends of the
MP2 drains are estimated to sit about 40 mV from their contact (six fingers
carry the current) and those of the cascodes about 9 mV, in the same way
for both devices of each mirror. At 5 uA a side those of the preamplifier
are estimated to sit well under 1 mV from theirs. The extraction is of
capacitance only, so the netlists that the benches simulate do not hold
this diffusion resistance.

The table below gives the capacitance that Magic extracts on the main nets,
summed over every capacitor to the substrate and to other nets, with the
budget of each. It includes the fringe of the contact strips to the gates
beside them, but not the junction and gate capacitance of the devices,
which the device models carry. The figures come from `make layout` on the
current script.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Extracted (fF)
     - Budget
   * - RBL
     - 26.50
     - at most 30
   * - HZ
     - 30.29
     - at most 40
   * - VS
     - 29.71
     - within 3 of HZ
   * - A1, A2
     - 9.72, 9.69
     - at most 7 each, within 0.5 of each other (not met)
   * - GU, GL
     - 49.38, 47.89
     - none, CGU and CGL hold them
   * - VGP
     - 87.53
     - as low as the fold pair allows
   * - VR
     - 65.58
     - as low as the arrays allow (CR carries 1.8 pF)
   * - X1, X2
     - 4.62, 4.71
     - short and matched
   * - O1, O2
     - 4.95, 4.95
     - short and matched
   * - T
     - 5.68
     - short
   * - R1, S2
     - 1.90, 1.89
     - at most 5 each, within 0.5 of each other
   * - Q, QB
     - 4.53, 4.97
     - at most 5 each, within 0.5 of each other
   * - STBD
     - 9.18
     - at most 10
   * - STBB
     - 2.33
     - short
   * - DOUT
     - 1.46
     - short

The extraction that sign-off runs gives the same figures within 0.11 fF,
except HZ at 29.36 fF, VS at 29.39 fF, VGP at 86.41 fF and GU at 49.05 fF
(the extracted netlist of the ``body_diode`` run at ff_1v98_85c).

A1 and A2 miss their budget. Extractions of variants of the script without
the long lines and the StrongARM's input wiring put about 3.3 fF of each in
the preamplifier (its drain strips, channel lines and the drop to its
loads). The rest is about 50 um of wire to the StrongARM's trunks and gates
and the pads of those gates. The VS trunk and the VS devices, which mirror
the HZ side, keep the StrongARM's quad about 19 um from the preamplifier's,
and the cross quad needs a trunk over both of its rows. Parting the two
long lines by 2.2 um cut their mutual capacitance by 0.7 fF but each total
by only 0.3 fF, because most of it came back as fringe to the substrate.
Both nets rose by about 0.5 fF with the twin clamps on VS, which moved the
StrongARM's axis from 22.8 um to 27.6 um right of the preamplifier's,
although the long lines now run in m4. Variants of the script with the axis at 27.6, 28.0
and 28.4 um gave A1 at 9.72, 9.69 and 9.69 fF and A2 at 9.69, 9.73 and
9.76 fF, and variants that parted the m4 lines by a further 4 to 8 um gave
no gain. The budget needs the StrongARM's quad beside the preamplifier's.

Of the VGP figure, 56 fF is to VDD, most of it the fringe of the fold
pair's source strips to its gates. Of the VR figure, 19 fF is the m4 of
CR's top contact over its own bottom plate, which Magic counts as wiring
between the plates. The MIM capacitors therefore carry their top contacts
over a fifth of the plate; at full cover that figure is 79 fF on CR.

The estimated wire loads of the schematic (10 fF on HZ, 12 fF on VGP and
6 fF on VR) were removed once the core was drawn.

Magic gives a device whose source and drain lie on one net the whole net's
diffusion as its source area and perimeter. The equalize dummies MED (on
HZ) and TED (on VS) are such devices, so the extracted netlist gives MED
as = 38.9 um2 and ps = 272.6 um, the sum of every pfet diffusion on HZ, and
TED as = 12.8 um2 and ps = 90.9 um, the sum of those on VS. HZ therefore
carries its pfet junction about twice, some 53 fF more than drawn at zero
bias by the kit's junction parameters for pfet_01v8_lvt, and VS about a
third of that amount more. In a test cell,
abutting the dummy to its neighbour's strip or drawing it in two fingers
left the source area at the net's total.

7 Limitations
=============

The following are not met or not built in this release. The pending list
(signoff/pending) holds each with its figure.

* The nominal offset on the extracted core is -0.10 to -0.31 unit across
  the corners, against plus and minus 0.1 unit, and the offset sigma at tt
  is 0.274 unit against 0.15 unit. The schematic's nominal offset is within
  0.1 unit. With the offset, the function bench on the extracted core
  decides 1 of 113 reads wrong at ss and ff and 2 at sf.
* The HZ window clamps are soft and do not hold HZ within VR plus and minus
  0.15 V on a far read.
* Only the core is drawn. The column, reference and control are simulated
  as schematics with estimated wire loads.
* The model and the production test logic are not built.
