core_balance: column current at which the core's HZ balances at VR
* ==========================================================================
* core_balance.sp  DC balance of the column and reference paths of cim_core
* ==========================================================================
* The reference input carries 80 uA (16 units). RBL is swept across it with
* the equalize switches open, and core_balance.txt holds the sweep current
* with HZ and VR, from which the post script finds where HZ crosses VR.

.include $ROOT/build/xschem/cim_bias.spice

* supply and bias; each cascode's p-well tied to its gate, as the read-out
* ties them
Vdd     vdd   0     {vdd}
Ibias   ibias 0     10u
xbias   ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias

* read phase held: equalize open, strobe low, through gate-drive resistors
Veq     eqd   0     0
Veqb    eqbd  0     {vdd}
Vstb    stbd  0     0
Req     eqd   eq    1k
Reqb    eqbd  eqb   1k
Rstb    stbd  stb   1k

* column and reference currents into the mirror inputs
Irblr   vdd   rblr  dc 80u
Irbl    vdd   rbl   dc 80u

xdut    rbl rblr vcasc vcasr vcasc vcasc vcasr vcasr eq eqb stb dout vbn vbp hz vr vdd 0 cim_core

* DOUT load: 20 fF of wire
Cdout   dout  0     20f

.control
set num_threads=1
save v(hz) v(vr)
dc Irbl 72u 88u 0.05u
let hz = v(hz)
let vr = v(vr)
set wr_singlescale
set wr_vecnames
wrdata core_balance.txt hz vr
.endc

.end
