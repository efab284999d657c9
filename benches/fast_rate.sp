fast-rate bench, edge cases at a 200 MHz clock
* ============================================================================
* fast_rate.sp  edge cases at 200 MHz
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_core.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/fast_rate.inc

.save v(clk) v(dout)
* decisions and averages only: default tolerances, time step set by the
* truncation error; on two reads at tt the decisions matched a 10 ps fixed
* step and the delays came out 0.2 ns long
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata fast_rate.txt v(clk) v(dout)
.endc

.end
