hz_swing bench, lowest HZ against VCASC in reads of a full column
* ============================================================================
* hz_swing.sp  lowest HZ in reads of sum 16 at codes 0 and 16
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/hz_swing.inc

.save v(xdut.hz) v(xdut.vcasc)
.option klu trtol=1
.tran 1n {tstop}

.control
run
* HZ may never fall more than 0.3 V below VCASC
let margin = v(xdut.hz) - v(xdut.vcasc) + 0.3
let hz_margin_mv = vecmin(margin) * 1000
echo hz_margin_mv = $&hz_margin_mv
.endc

.end
