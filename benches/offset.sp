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

* half-unit decisions need reltol 5e-4 (see the function bench)
.option reltol=5e-4 klu

.control
* bisection of the test current in one transient: the run stops 6 ns after
* each read edge, where DOUT holds that read's decision, sets the current of
* the next read and resumes; the operating point is solved once per sample
let unit    = 5e-6
let lower   = -0.5 * unit
let upper   = 1.5 * unit
let bottom  = lower
let top     = upper
let middle  = (lower + upper) / 2
stop when time = 26n
stop when time = 36n
stop when time = 46n
stop when time = 56n
stop when time = 66n
stop when time = 76n
stop when time = 86n
stop when time = 96n
* warm-up read at 20 ns with no test current, not judged
tran 1n 100n
let step = 0
while step < 7
  alter itest = middle
  resume
  let level  = v(dout)[length(v(dout)) - 1]
  let supply = v(vdd)[length(v(vdd)) - 1]
  if level > supply / 2
    let upper = middle
  else
    let lower = middle
  end
  echo step $&step test current $&middle DOUT $&level
  let middle = (lower + upper) / 2
  let step = step + 1
end

* a flip at either end of the range means the offset lies outside it
if lower = bottom
  echo offset outside the search range below
else
  if upper = top
    echo offset outside the search range above
  else
    let offset_units = (lower + upper) / 2 / unit - 0.5
    echo offset_units = $&offset_units
  end
end
.endc

.end
