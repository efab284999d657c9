function bench, written pattern of reads at 100 MHz
* ============================================================================
* function.sp  whole-column function over a written pattern
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_core.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/function.inc

.save v(clk) v(dout)
* half-unit decisions need reltol 5e-4; at the default 1e-3 the function
* bench at tt decided 10 of 113 reads wrong that 5e-4 and 3e-4 decide right.
* KLU gave Sparse's decisions at tt, ss and sf (bench run time failure note).
.option reltol=5e-4 klu
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(dout)
.endc

.end
