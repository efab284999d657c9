power bench, half-full column against code 8 at 100 MHz
* ============================================================================
* power.sp  supply power at 100 MHz
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/power.inc

.save v(clk) v(dout) i(vdd)
* averages: default tolerances, with trtol 1 as in the decision benches
.option klu trtol=1
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) v(dout) i(vdd)
.endc

.end
