offset bench, untrimmed decision offset at code 16 by test-current bisection
* ============================================================================
* offset.sp  decision offset at code 16, sum 16
* ============================================================================

.include $ROOT/spice/cim_column.spice
.include $ROOT/spice/cim_reference.spice
.include $ROOT/spice/cim_control.spice
.include $ROOT/spice/cim_core.spice
.include $ROOT/spice/cim_readout.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/offset.inc

* test current into RBL; sum 16 sits 0.5 unit below the code-16 threshold
itest     0 xdut.rbl dc 0

.save v(dout) v(vdd)

.control
* bisection of the test current at which the third read decides 1
let unit    = 5e-6
let lower   = -1.0 * unit
let upper   = 2.0 * unit
let bottom  = lower
let top     = upper
let step    = 0
while step < 9
  let middle = (lower + upper) / 2
  alter itest = middle
  tran 20p 46n
  meas tran level find v(dout) at=45n
  meas tran supply find v(vdd) at=45n
  if level > supply / 2
    let upper = middle
  else
    let lower = middle
  end
  echo step $&step test current $&middle DOUT $&level
  destroy all
  let step = step + 1
end

* a flip at either end of the range means the offset lies outside it
if lower = bottom
  echo offset outside the search range, below
else
  if upper = top
    echo offset outside the search range, above
  else
    let offset_units = (lower + upper) / 2 / unit - 0.5
    echo offset_units = $&offset_units
  end
end
.endc

.end
