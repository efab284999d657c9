* ============================================================================
* offset_search.inc  bisection of the decision threshold in one transient
* ============================================================================
* The test current into RBL is a scaled copy of a half unit that a row gate
* of its own steers onto a copy of RBL with each read, so it starts and ends
* as a cell's current does, through the same gate and switches. A test
* current that started with RE, 0.25 ns before the cells steer, charged RBL
* ahead of them, and that charge leaked through the mirror into the window
* (offset bench failure note). The scale is a voltage in amperes, so that
* the copy of a whole unit-sized probe current is SCALE. The run stops 6 ns
* after each read edge, where DOUT holds that read's decision, sets the
* scale of the next read and resumes; the operating point is solved once
* per sample.

xprobe_row  vdd xdut.re 0 0 vdd vdd probe_sel sky130_fd_sc_hd__and2_1
xprobe      probe_sel probe_out probe_dump xdut.vbp xdut.vbc vdd 0 cim_half_cell
vprobe      probe_out probe_hold 0
eprobe_out  probe_hold 0 xdut.rbl 0 1
eprobe_dump probe_dump 0 xdut.rbl 0 1
vscale      scale 0 dc 0
* a half unit is 2.5 uA at nominal bias, so the copy is in the corner's units
btest       0 xdut.rbl i = i(vprobe) * v(scale) / 2.5e-6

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
  alter @vscale[dc] = $&middle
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
