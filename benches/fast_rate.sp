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
* half-unit decisions need reltol 5e-4; at the default 1e-3 the function
* bench at tt decided 10 of 113 reads wrong that 5e-4 and 3e-4 decide right.
* KLU gave Sparse's decisions at tt (bench run time failure note).
.option reltol=5e-4 klu
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata fast_rate.txt v(clk) v(dout)
.endc

.end
