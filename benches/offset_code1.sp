offset_code1 bench, decision offset at code 1 by test-current bisection
* ============================================================================
* offset_code1.sp  decision offset at code 1, sum 1
* ============================================================================
* Sum 1 sits 0.5 unit below the code-1 threshold, so the test current that
* flips the decision is half a unit plus the offset.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/offset_code1.inc

.save v(dout) v(vdd)
.option klu trtol=1
.include $ROOT/benches/offset_search.inc

.end
