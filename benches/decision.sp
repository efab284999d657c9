decision bench, read-enable edge to valid decision at codes 0, 15 and 16
* ============================================================================
* decision.sp  decision time at the edge codes
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_core.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/decision.inc

.save v(clk) v(dout)
* delays: reltol 3e-4 matched a 10 ps fixed step within 15 ps on two reads
* at tt, at a quarter of its CPU time. With KLU every decision at tt and sf
* was Sparse's and every delay within 14 ps (bench run time failure note).
.option reltol=3e-4 klu
.tran 1n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(clk) v(dout)
.endc

.end
