============
Strobe delay
============

Cause
=====

The strobe first came from a chain of six clkdlybuf4s50_1 cells after the
clock edge, so it followed logic speed. It fired 2.37 ns after the edge at
tt, 0 C, 3.83 ns at ss, 0 C and 1.67 ns at ff, 0 C in the control testbench.
At ss that left about 1.2 ns for the StrongARM, the SR latch and the pin
driver, and the decision bench measured 5.0 ns to 5.3 ns there. The
integration window (strobe less release) spread from 1.43 ns at ff to
3.34 ns at ss, although the HZ signal is a fixed current on a fixed
capacitance. The chain also drew about 18 uA at tt.

Fix
===

The strobe delay is now a ramp in cim_timing. A 5 uA NMOS sink, mirrored
from a half-unit copy of the cell source on VBP, discharges a small node
from VDD at the release (EQB), and an inverter with a low threshold trips
near the end of the swing. The release and the strobe gate with CLK are
unchanged. The window then lies between 2.02 ns and 2.34 ns over the five
corners at 0 C and 85 C, the strobe fires 2.82 ns after the edge at ss, 0 C,
and the decisions at ss came out between 3.76 ns and 4.14 ns.

The ramp capacitance is only about 6.5 fF at tt, 1.8 fF of it the wire
estimate, so the delay depends on the drawn wire of the ramp node and must
be checked again on the extracted layout.
