* ==========================================================================
* cim_column.spice  sixteen-cell column with precharge and drivers
* ==========================================================================

.subckt cim_column
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DIN WE RE REB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ U0 U1 U2 U3 U4 U5 U6 U7
+ RBL VBP VBC VDD VSS

* --------------------------------------------------------------------------
* Write driver
* --------------------------------------------------------------------------
* Both bitlines float while WE is low.
xdin_inverter DIN   VSS VSS VDD VDD din_b sky130_fd_sc_hd__inv_1
xbl_driver    din_b WE  VSS VSS VDD VDD bl  sky130_fd_sc_hd__einvp_2
xblb_driver   DIN   WE  VSS VSS VDD VDD blb sky130_fd_sc_hd__einvp_2

* --------------------------------------------------------------------------
* Row drivers
* --------------------------------------------------------------------------
* read rows, RD_i = X_i AND RE
xread0   X0  RE VSS VSS VDD VDD rd0  sky130_fd_sc_hd__and2_1
xread1   X1  RE VSS VSS VDD VDD rd1  sky130_fd_sc_hd__and2_1
xread2   X2  RE VSS VSS VDD VDD rd2  sky130_fd_sc_hd__and2_1
xread3   X3  RE VSS VSS VDD VDD rd3  sky130_fd_sc_hd__and2_1
xread4   X4  RE VSS VSS VDD VDD rd4  sky130_fd_sc_hd__and2_1
xread5   X5  RE VSS VSS VDD VDD rd5  sky130_fd_sc_hd__and2_1
xread6   X6  RE VSS VSS VDD VDD rd6  sky130_fd_sc_hd__and2_1
xread7   X7  RE VSS VSS VDD VDD rd7  sky130_fd_sc_hd__and2_1
xread8   X8  RE VSS VSS VDD VDD rd8  sky130_fd_sc_hd__and2_1
xread9   X9  RE VSS VSS VDD VDD rd9  sky130_fd_sc_hd__and2_1
xread10  X10 RE VSS VSS VDD VDD rd10 sky130_fd_sc_hd__and2_1
xread11  X11 RE VSS VSS VDD VDD rd11 sky130_fd_sc_hd__and2_1
xread12  X12 RE VSS VSS VDD VDD rd12 sky130_fd_sc_hd__and2_1
xread13  X13 RE VSS VSS VDD VDD rd13 sky130_fd_sc_hd__and2_1
xread14  X14 RE VSS VSS VDD VDD rd14 sky130_fd_sc_hd__and2_1
xread15  X15 RE VSS VSS VDD VDD rd15 sky130_fd_sc_hd__and2_1

* precharge rows, PRE_i = T_i AND REB
xprecharge0  T0  REB VSS VSS VDD VDD pre0  sky130_fd_sc_hd__and2_1
xprecharge1  T1  REB VSS VSS VDD VDD pre1  sky130_fd_sc_hd__and2_1
xprecharge2  T2  REB VSS VSS VDD VDD pre2  sky130_fd_sc_hd__and2_1
xprecharge3  T3  REB VSS VSS VDD VDD pre3  sky130_fd_sc_hd__and2_1
xprecharge4  T4  REB VSS VSS VDD VDD pre4  sky130_fd_sc_hd__and2_1
xprecharge5  T5  REB VSS VSS VDD VDD pre5  sky130_fd_sc_hd__and2_1
xprecharge6  T6  REB VSS VSS VDD VDD pre6  sky130_fd_sc_hd__and2_1
xprecharge7  T7  REB VSS VSS VDD VDD pre7  sky130_fd_sc_hd__and2_1
xprecharge8  T8  REB VSS VSS VDD VDD pre8  sky130_fd_sc_hd__and2_1
xprecharge9  T9  REB VSS VSS VDD VDD pre9  sky130_fd_sc_hd__and2_1
xprecharge10 T10 REB VSS VSS VDD VDD pre10 sky130_fd_sc_hd__and2_1
xprecharge11 T11 REB VSS VSS VDD VDD pre11 sky130_fd_sc_hd__and2_1
xprecharge12 T12 REB VSS VSS VDD VDD pre12 sky130_fd_sc_hd__and2_1
xprecharge13 T13 REB VSS VSS VDD VDD pre13 sky130_fd_sc_hd__and2_1
xprecharge14 T14 REB VSS VSS VDD VDD pre14 sky130_fd_sc_hd__and2_1
xprecharge15 T15 REB VSS VSS VDD VDD pre15 sky130_fd_sc_hd__and2_1

* word lines, gated by WE
xword0   WL0  WE VSS VSS VDD VDD word0  sky130_fd_sc_hd__and2_1
xword1   WL1  WE VSS VSS VDD VDD word1  sky130_fd_sc_hd__and2_1
xword2   WL2  WE VSS VSS VDD VDD word2  sky130_fd_sc_hd__and2_1
xword3   WL3  WE VSS VSS VDD VDD word3  sky130_fd_sc_hd__and2_1
xword4   WL4  WE VSS VSS VDD VDD word4  sky130_fd_sc_hd__and2_1
xword5   WL5  WE VSS VSS VDD VDD word5  sky130_fd_sc_hd__and2_1
xword6   WL6  WE VSS VSS VDD VDD word6  sky130_fd_sc_hd__and2_1
xword7   WL7  WE VSS VSS VDD VDD word7  sky130_fd_sc_hd__and2_1
xword8   WL8  WE VSS VSS VDD VDD word8  sky130_fd_sc_hd__and2_1
xword9   WL9  WE VSS VSS VDD VDD word9  sky130_fd_sc_hd__and2_1
xword10  WL10 WE VSS VSS VDD VDD word10 sky130_fd_sc_hd__and2_1
xword11  WL11 WE VSS VSS VDD VDD word11 sky130_fd_sc_hd__and2_1
xword12  WL12 WE VSS VSS VDD VDD word12 sky130_fd_sc_hd__and2_1
xword13  WL13 WE VSS VSS VDD VDD word13 sky130_fd_sc_hd__and2_1
xword14  WL14 WE VSS VSS VDD VDD word14 sky130_fd_sc_hd__and2_1
xword15  WL15 WE VSS VSS VDD VDD word15 sky130_fd_sc_hd__and2_1

* --------------------------------------------------------------------------
* Cells
* --------------------------------------------------------------------------
xcell0   word0  bl blb rd0  pre0  RBL dump0  VBP VBC VDD VSS cim_cell
xcell1   word1  bl blb rd1  pre1  RBL dump1  VBP VBC VDD VSS cim_cell
xcell2   word2  bl blb rd2  pre2  RBL dump2  VBP VBC VDD VSS cim_cell
xcell3   word3  bl blb rd3  pre3  RBL dump3  VBP VBC VDD VSS cim_cell
xcell4   word4  bl blb rd4  pre4  RBL dump4  VBP VBC VDD VSS cim_cell
xcell5   word5  bl blb rd5  pre5  RBL dump5  VBP VBC VDD VSS cim_cell
xcell6   word6  bl blb rd6  pre6  RBL dump6  VBP VBC VDD VSS cim_cell
xcell7   word7  bl blb rd7  pre7  RBL dump7  VBP VBC VDD VSS cim_cell
xcell8   word8  bl blb rd8  pre8  RBL dump8  VBP VBC VDD VSS cim_cell
xcell9   word9  bl blb rd9  pre9  RBL dump9  VBP VBC VDD VSS cim_cell
xcell10  word10 bl blb rd10 pre10 RBL dump10 VBP VBC VDD VSS cim_cell
xcell11  word11 bl blb rd11 pre11 RBL dump11 VBP VBC VDD VSS cim_cell
xcell12  word12 bl blb rd12 pre12 RBL dump12 VBP VBC VDD VSS cim_cell
xcell13  word13 bl blb rd13 pre13 RBL dump13 VBP VBC VDD VSS cim_cell
xcell14  word14 bl blb rd14 pre14 RBL dump14 VBP VBC VDD VSS cim_cell
xcell15  word15 bl blb rd15 pre15 RBL dump15 VBP VBC VDD VSS cim_cell

* --------------------------------------------------------------------------
* Half precharge unit, pedestal and top-up
* --------------------------------------------------------------------------
* The half unit gets its own AND gate so that its edge matches the rows.
xprecharge_half REB VDD VSS VSS VDD VDD pre_half sky130_fd_sc_hd__and2_1
xhalf           pre_half RBL dump_half VBP VBC VDD VSS cim_half_cell

* pedestal, two units; always on, dump switch tied across itself
xpedestal0 VDD RBL RBL VBP VBC VDD VSS cim_half_cell
xpedestal1 VDD RBL RBL VBP VBC VDD VSS cim_half_cell
xpedestal2 VDD RBL RBL VBP VBC VDD VSS cim_half_cell
xpedestal3 VDD RBL RBL VBP VBC VDD VSS cim_half_cell

* top-up, one unit per U bit, off (dump at VDD) while not selected; the
* reference's top-up is the same, so their switch leakage cancels
xtopup0a U0 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup0b U0 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup1a U1 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup1b U1 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup2a U2 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup2b U2 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup3a U3 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup3b U3 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup4a U4 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup4b U4 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup5a U5 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup5b U5 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup6a U6 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup6b U6 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup7a U7 RBL VDD VBP VBC VDD VSS cim_half_cell
xtopup7b U7 RBL VDD VBP VBC VDD VSS cim_half_cell

* --------------------------------------------------------------------------
* Dump loads
* --------------------------------------------------------------------------
* Each switching unit dumps into its own NMOS diode, sized so that 5 uA
* gives the RBL voltage of the idle column (10.5 units into a mirror
* primary of W/L 22.2, so W/L 2.1). A unit that steers onto RBL then finds its cascode
* drain already near the RBL level and draws almost no charge from RBL.
* The pedestal units never dump, and the top-up units never switch during a
* read, so an unselected top-up unit turns its current off instead.
* The dump level also keeps the off steering switch of a cell near zero
* drain-source voltage, where its leakage at 85 C is small.
xdump0     dump0     dump0     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump1     dump1     dump1     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump2     dump2     dump2     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump3     dump3     dump3     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump4     dump4     dump4     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump5     dump5     dump5     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump6     dump6     dump6     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump7     dump7     dump7     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump8     dump8     dump8     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump9     dump9     dump9     VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump10    dump10    dump10    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump11    dump11    dump11    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump12    dump12    dump12    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump13    dump13    dump13    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump14    dump14    dump14    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xdump15    dump15    dump15    VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
* half the current, twice the length
xdump_half dump_half dump_half VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* --------------------------------------------------------------------------
* RBL excursion clamp
* --------------------------------------------------------------------------
* The idle RBL level is held while RE is high. Two scaled copies of the
* mirror primary compare the RBL current with 1.31 times the idle current,
* and the excess is mirrored, about 4 times larger, into a pull-down on RBL.
* The clamp gate is grounded while RE is low.

* idle level sample, transmission gate and hold capacitor
xhold_n      RBL REB hold VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xhold_p      RBL RE hold VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
* 8 fF, keeps the held level against gate-drain coupling
xhold_cap    VSS hold VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* current comparison, sense devices 0.05 and 0.067 of the primary's W/L 22.2,
* at half the first cut's 10 uA to hold the supply power; narrow rather than
* long, because L = 2 loaded RBL enough to cost 17 MHz at fs, 85 C
xsense_rbl   sense_mirror RBL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.11 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xsense_hold  clamp_gate hold VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.49 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xsense_diode sense_mirror sense_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xsense_load  clamp_gate sense_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* pull-down, lvt so that the clamp gate needs little swing; the long diode
* keeps the pull-down per unit of excess of the first cut
xclamp_diode clamp_gate clamp_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclamp_reset clamp_gate REB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclamp       RBL clamp_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* RBL wire, 320 um met1 at 0.12 fF/um (16 cells at 12 um, 21 half cells at 6 um)
crbl RBL VSS 38f

* write bitlines, 200 um met1 each
cbl  bl  VSS 24f
cblb blb VSS 24f

* row lines, 20 um met1 from driver to cell
crd0    rd0    VSS 2.4f
crd1    rd1    VSS 2.4f
crd2    rd2    VSS 2.4f
crd3    rd3    VSS 2.4f
crd4    rd4    VSS 2.4f
crd5    rd5    VSS 2.4f
crd6    rd6    VSS 2.4f
crd7    rd7    VSS 2.4f
crd8    rd8    VSS 2.4f
crd9    rd9    VSS 2.4f
crd10   rd10   VSS 2.4f
crd11   rd11   VSS 2.4f
crd12   rd12   VSS 2.4f
crd13   rd13   VSS 2.4f
crd14   rd14   VSS 2.4f
crd15   rd15   VSS 2.4f
cpre0   pre0   VSS 2.4f
cpre1   pre1   VSS 2.4f
cpre2   pre2   VSS 2.4f
cpre3   pre3   VSS 2.4f
cpre4   pre4   VSS 2.4f
cpre5   pre5   VSS 2.4f
cpre6   pre6   VSS 2.4f
cpre7   pre7   VSS 2.4f
cpre8   pre8   VSS 2.4f
cpre9   pre9   VSS 2.4f
cpre10  pre10  VSS 2.4f
cpre11  pre11  VSS 2.4f
cpre12  pre12  VSS 2.4f
cpre13  pre13  VSS 2.4f
cpre14  pre14  VSS 2.4f
cpre15  pre15  VSS 2.4f
cword0  word0  VSS 2.4f
cword1  word1  VSS 2.4f
cword2  word2  VSS 2.4f
cword3  word3  VSS 2.4f
cword4  word4  VSS 2.4f
cword5  word5  VSS 2.4f
cword6  word6  VSS 2.4f
cword7  word7  VSS 2.4f
cword8  word8  VSS 2.4f
cword9  word9  VSS 2.4f
cword10 word10 VSS 2.4f
cword11 word11 VSS 2.4f
cword12 word12 VSS 2.4f
cword13 word13 VSS 2.4f
cword14 word14 VSS 2.4f
cword15 word15 VSS 2.4f
cpre_half pre_half VSS 2.4f

.ends cim_column
