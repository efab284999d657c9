offset bench, decision offset at code 16 by test-current bisection
* ============================================================================
* offset.sp  decision offset at code 16, sum 16
* ============================================================================
* Sum 16 sits 0.5 unit below the code-16 threshold, so the test current that
* flips the decision is half a unit plus the offset.

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/offset.inc

.save v(dout) v(vdd)
.option klu trtol=1
.include $ROOT/benches/offset_search.inc

.end
