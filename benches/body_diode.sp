body_diode bench, p-well junction currents of the mirror cascodes
* ============================================================================
* body_diode.sp  cascode body current, full column at codes 0 and 16
* ============================================================================
* Each cascode sits in its own p-well in a deep n-well, with its body tied to
* its gate, VCAS. The p-well's junctions are its source and drain junctions,
* which the kit's MOSFET model gives as ibs and ibd, and the p-well to deep
* n-well junction, which the model leaves out and this bench adds as the
* kit's diode_pw2dn on each well. Every current is signed out of the p-well,
* so a forward-biased source junction counts positive.
*   column     the two cascodes of the column mirror
*   reference  the two cascodes of the reference mirror

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_core.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/body_diode.inc

* p-well to deep n-well, one per cascode: 13 um x 9 um p-well around the
* eight 12 um fingers, 44 um round; the deep n-wells sit at VDD
vpw_col3 xdut.vcasc pw_col3 0
vpw_col4 xdut.vcasc pw_col4 0
xpw_col3 pw_col3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=117 perim=44
xpw_col4 pw_col4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=117 perim=44
vpw_ref03 xdut.vcasr pw_ref03 0
vpw_ref04 xdut.vcasr pw_ref04 0
xpw_ref03 pw_ref03 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=117 perim=44
xpw_ref04 pw_ref04 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=117 perim=44

.save v(clk) v(dout)
+ i(vpw_col3) i(vpw_col4)
+ @m.xdut.xcore.xcolumn.xm3.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xcore.xcolumn.xm3.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xcore.xreference.xm3.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xcore.xreference.xm3.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xcore.xreference.xm4.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xcore.xreference.xm4.msky130_fd_pr__nfet_01v8_lvt[ibd]
* decisions and averages only: default tolerances, time step set by the
* truncation error; on two reads at tt the decisions matched a 10 ps fixed
* step and the delays came out 0.2 ns long. The solver stays Sparse 1.3: the
* window averages are the residue of a current that changes sign at about
* every other time point, with peaks near 35 uA, and KLU moved the column
* figure at ff from 4.76 uA to 4.08 uA (bench run time failure note).
.tran 1n {tstop}

.control
run
let column = @m.xdut.xcore.xcolumn.xm3.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ + @m.xdut.xcore.xcolumn.xm3.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ + @m.xdut.xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ + @m.xdut.xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ + i(vpw_col3) + i(vpw_col4)
let reference = @m.xdut.xcore.xreference.xm3.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ + @m.xdut.xcore.xreference.xm3.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ + @m.xdut.xcore.xreference.xm4.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ + @m.xdut.xcore.xreference.xm4.msky130_fd_pr__nfet_01v8_lvt[ibd]
set wr_singlescale
set wr_vecnames
wrdata body_diode.txt v(clk) v(dout) column reference
.endc

.end
