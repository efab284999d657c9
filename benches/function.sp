function bench, written pattern of reads at 100 MHz
* ============================================================================
* function.sp  whole-column function over a written pattern
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/function.inc

.save v(clk) v(dout)
* decisions: the truncation tolerance is tightened (trtol 1 for the default
* 7), because the default let one step of 0.2 ns cross the latch's
* regeneration, and the decisions of reads near the threshold then
* depended on the step; with trtol 1 they matched a 10 ps step
.option klu trtol=1
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(dout)
.endc

.end
