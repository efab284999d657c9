* ==========================================================================
* cim_reference.spice  static reference column at CODE plus one half
* ==========================================================================

.subckt cim_reference
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ U0 U1 U2 U3 U4 U5 U6 U7
+ RBLR VBP VBC VDD VSS

* --------------------------------------------------------------------------
* Bitline drivers
* --------------------------------------------------------------------------
* Word lines are tied high, so every cell follows its T bit continuously.
* The drivers are inv_2 because an inv_1 pulling a bitline high loses to the
* cell's pull-down and access pair at sf, 0 C, and the cell then holds its
* old value against the driver.
xbitline_b0  T0    VSS VSS VDD VDD blb0  sky130_fd_sc_hd__inv_2
xbitline0    blb0  VSS VSS VDD VDD bl0   sky130_fd_sc_hd__inv_2
xbitline_b1  T1    VSS VSS VDD VDD blb1  sky130_fd_sc_hd__inv_2
xbitline1    blb1  VSS VSS VDD VDD bl1   sky130_fd_sc_hd__inv_2
xbitline_b2  T2    VSS VSS VDD VDD blb2  sky130_fd_sc_hd__inv_2
xbitline2    blb2  VSS VSS VDD VDD bl2   sky130_fd_sc_hd__inv_2
xbitline_b3  T3    VSS VSS VDD VDD blb3  sky130_fd_sc_hd__inv_2
xbitline3    blb3  VSS VSS VDD VDD bl3   sky130_fd_sc_hd__inv_2
xbitline_b4  T4    VSS VSS VDD VDD blb4  sky130_fd_sc_hd__inv_2
xbitline4    blb4  VSS VSS VDD VDD bl4   sky130_fd_sc_hd__inv_2
xbitline_b5  T5    VSS VSS VDD VDD blb5  sky130_fd_sc_hd__inv_2
xbitline5    blb5  VSS VSS VDD VDD bl5   sky130_fd_sc_hd__inv_2
xbitline_b6  T6    VSS VSS VDD VDD blb6  sky130_fd_sc_hd__inv_2
xbitline6    blb6  VSS VSS VDD VDD bl6   sky130_fd_sc_hd__inv_2
xbitline_b7  T7    VSS VSS VDD VDD blb7  sky130_fd_sc_hd__inv_2
xbitline7    blb7  VSS VSS VDD VDD bl7   sky130_fd_sc_hd__inv_2
xbitline_b8  T8    VSS VSS VDD VDD blb8  sky130_fd_sc_hd__inv_2
xbitline8    blb8  VSS VSS VDD VDD bl8   sky130_fd_sc_hd__inv_2
xbitline_b9  T9    VSS VSS VDD VDD blb9  sky130_fd_sc_hd__inv_2
xbitline9    blb9  VSS VSS VDD VDD bl9   sky130_fd_sc_hd__inv_2
xbitline_b10 T10   VSS VSS VDD VDD blb10 sky130_fd_sc_hd__inv_2
xbitline10   blb10 VSS VSS VDD VDD bl10  sky130_fd_sc_hd__inv_2
xbitline_b11 T11   VSS VSS VDD VDD blb11 sky130_fd_sc_hd__inv_2
xbitline11   blb11 VSS VSS VDD VDD bl11  sky130_fd_sc_hd__inv_2
xbitline_b12 T12   VSS VSS VDD VDD blb12 sky130_fd_sc_hd__inv_2
xbitline12   blb12 VSS VSS VDD VDD bl12  sky130_fd_sc_hd__inv_2
xbitline_b13 T13   VSS VSS VDD VDD blb13 sky130_fd_sc_hd__inv_2
xbitline13   blb13 VSS VSS VDD VDD bl13  sky130_fd_sc_hd__inv_2
xbitline_b14 T14   VSS VSS VDD VDD blb14 sky130_fd_sc_hd__inv_2
xbitline14   blb14 VSS VSS VDD VDD bl14  sky130_fd_sc_hd__inv_2
xbitline_b15 T15   VSS VSS VDD VDD blb15 sky130_fd_sc_hd__inv_2
xbitline15   blb15 VSS VSS VDD VDD bl15  sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------------------
* Cells
* --------------------------------------------------------------------------
* RD high and PRE low put cell i on RBLR exactly when it holds T_i. A cell
* that holds 0 dumps into its own diode at the bitline level, as in the
* column, so that its off switch sees no drain-source voltage and the two
* bitlines leak alike at 85 C.
xcell0  VDD bl0  blb0  VDD VSS RBLR dump0 VBP VBC VDD VSS cim_cell
xcell1  VDD bl1  blb1  VDD VSS RBLR dump1 VBP VBC VDD VSS cim_cell
xcell2  VDD bl2  blb2  VDD VSS RBLR dump2 VBP VBC VDD VSS cim_cell
xcell3  VDD bl3  blb3  VDD VSS RBLR dump3 VBP VBC VDD VSS cim_cell
xcell4  VDD bl4  blb4  VDD VSS RBLR dump4 VBP VBC VDD VSS cim_cell
xcell5  VDD bl5  blb5  VDD VSS RBLR dump5 VBP VBC VDD VSS cim_cell
xcell6  VDD bl6  blb6  VDD VSS RBLR dump6 VBP VBC VDD VSS cim_cell
xcell7  VDD bl7  blb7  VDD VSS RBLR dump7 VBP VBC VDD VSS cim_cell
xcell8  VDD bl8  blb8  VDD VSS RBLR dump8 VBP VBC VDD VSS cim_cell
xcell9  VDD bl9  blb9  VDD VSS RBLR dump9 VBP VBC VDD VSS cim_cell
xcell10 VDD bl10 blb10 VDD VSS RBLR dump10 VBP VBC VDD VSS cim_cell
xcell11 VDD bl11 blb11 VDD VSS RBLR dump11 VBP VBC VDD VSS cim_cell
xcell12 VDD bl12 blb12 VDD VSS RBLR dump12 VBP VBC VDD VSS cim_cell
xcell13 VDD bl13 blb13 VDD VSS RBLR dump13 VBP VBC VDD VSS cim_cell
xcell14 VDD bl14 blb14 VDD VSS RBLR dump14 VBP VBC VDD VSS cim_cell
xcell15 VDD bl15 blb15 VDD VSS RBLR dump15 VBP VBC VDD VSS cim_cell

* --------------------------------------------------------------------------
* Half unit, pedestal and top-up
* --------------------------------------------------------------------------
* always on, so the dump switch is tied across itself and cannot leak
xhalf      VDD RBLR RBLR VBP VBC VDD VSS cim_half_cell

* pedestal, two units
xpedestal0 VDD RBLR RBLR VBP VBC VDD VSS cim_half_cell
xpedestal1 VDD RBLR RBLR VBP VBC VDD VSS cim_half_cell
xpedestal2 VDD RBLR RBLR VBP VBC VDD VSS cim_half_cell
xpedestal3 VDD RBLR RBLR VBP VBC VDD VSS cim_half_cell

* top-up, one unit per U bit, off (dump at VDD) while not selected; the
* column's top-up is the same, so their switch leakage cancels
xtopup0a U0 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup0b U0 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup1a U1 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup1b U1 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup2a U2 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup2b U2 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup3a U3 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup3b U3 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup4a U4 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup4b U4 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup5a U5 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup5b U5 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup6a U6 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup6b U6 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup7a U7 RBLR VDD VBP VBC VDD VSS cim_half_cell
xtopup7b U7 RBLR VDD VBP VBC VDD VSS cim_half_cell

* --------------------------------------------------------------------------
* Dump loads
* --------------------------------------------------------------------------
* The column's dump diodes, W/L 2.1, one per cell.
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

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* RBLR wire, 320 um met1 at 0.12 fF/um (16 cells at 12 um, 21 half cells at 6 um)
crblr RBLR VSS 38f
* bitlines, 20 um met1 from inverter to cell
cbl0   bl0   VSS 2.4f
cblb0  blb0  VSS 2.4f
cbl1   bl1   VSS 2.4f
cblb1  blb1  VSS 2.4f
cbl2   bl2   VSS 2.4f
cblb2  blb2  VSS 2.4f
cbl3   bl3   VSS 2.4f
cblb3  blb3  VSS 2.4f
cbl4   bl4   VSS 2.4f
cblb4  blb4  VSS 2.4f
cbl5   bl5   VSS 2.4f
cblb5  blb5  VSS 2.4f
cbl6   bl6   VSS 2.4f
cblb6  blb6  VSS 2.4f
cbl7   bl7   VSS 2.4f
cblb7  blb7  VSS 2.4f
cbl8   bl8   VSS 2.4f
cblb8  blb8  VSS 2.4f
cbl9   bl9   VSS 2.4f
cblb9  blb9  VSS 2.4f
cbl10  bl10  VSS 2.4f
cblb10 blb10 VSS 2.4f
cbl11  bl11  VSS 2.4f
cblb11 blb11 VSS 2.4f
cbl12  bl12  VSS 2.4f
cblb12 blb12 VSS 2.4f
cbl13  bl13  VSS 2.4f
cblb13 blb13 VSS 2.4f
cbl14  bl14  VSS 2.4f
cblb14 blb14 VSS 2.4f
cbl15  bl15  VSS 2.4f
cblb15 blb15 VSS 2.4f

.ends cim_reference
