* ============================================================================
* offset_search.inc  bisection of the decision threshold in one transient
* ============================================================================
* The test current into RBL is a pulse that starts with each read (RE rises
* about 0.1 ns after CLK) and ends with it, so it meets the same mirror lag
* as the cells that steer at the edge; a current held through the idle phase
* would not, and would shift the measured threshold by the lag. The run stops
* 6 ns after each read edge, where DOUT holds that read's decision, sets the
* current of the next read and resumes; the operating point is solved once
* per sample.

itest 0 xdut.rbl pulse(0 0 20.1n 0.1n 0.1n 4.8n 10n)

.control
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
  alter @itest[pulse] = [ 0 $&middle 20.1n 0.1n 0.1n 4.8n 10n ]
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
