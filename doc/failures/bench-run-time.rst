==============
Bench run time
==============

Cause
=====

The last CI sign-off run took 47.7 minutes of wall time and 298
core-minutes, and the function bench 21 to 25 minutes at one corner. Almost
all of every whole-column run is its transient. Netlist expansion and
parsing take about 6 s a run with the .spiceinit that signoff writes, and
setup with the operating point 14 s to 29 s. The time step is set by the
truncation error, so a read cycle of 10 ns costs 120 to 165 accepted time
points in every bench, and about one point in five is rejected. A point
takes about 4.5 Newton iterations, and device load is three quarters of the
transient. With ITL4 raised from 10 to 30 the decision bench gave the same
counts, so no point is rejected for want of convergence, and abstol = 1e-10
or vntol = 1e-5 changed its iterations by 2 % at most.

The table below gives one run of each bench with the landed settings (Sparse
1.3), from its ``signoff sim`` folder rerun by hand with ``rusage all``,
while two to eleven simulations in all shared the eight cores. The headroom
counts are those of both codes.

==========  ============  =========  ======  ========  ==========  ========
Bench       Run           Simulated  Points  Rejected  Iterations  CPU time
                                                       per point
==========  ============  =========  ======  ========  ==========  ========
decision    tt, 0 C       630 ns     4219    23 %      4.5         229 s
fast_rate   tt, 0 C       535 ns     2721    18 %      4.7         159 s
function    tt            1930 ns    20479   21 %      4.8         1124 s
offset      tt, sample 1  100 ns     1291    23 %      5.0         89 s
power       tt            250 ns     2118    18 %      5.3         142 s
body_diode  ff            350 ns     1840    18 %      9.7         185 s
headroom    fs            89 ns      44532   0 %       2.1         528 s
==========  ============  =========  ======  ========  ==========  ========

In the function bench the 114 read cycles hold 93 % of the accepted points
and the seven holds 6 %, although the holds are 760 ns of the 1930 ns.

The headroom bench ran ``tran 1n 19.5n 19.4n`` and ``tran 1n 25n 24.9n``
for each code. Without TMAX, ngspice limits the step to (TSTOP - TSTART) / 50,
here 2 ps, over the whole transient from time 0.

A copy of a run folder rerun with a relative SPICE_USERINIT_DIR reads no
.spiceinit. It then runs on two threads, checks every model and leaves the
hsa compatibility mode off, and its netlist expansion and parsing took 102 s.

Fix
===

The transient decks use the KLU solver (``.option klu``). It is set in each
deck rather than in the [spice] options, because KLU breaks .noise. KLU gave
about the same time points and iterations as Sparse and cut the CPU time of
a run by 30 % to 47 %.

The headroom bench runs one 25 ns transient a code with the default step
limit, and stops it at 19.5 ns to read the equalize devices. It runs at
reltol = 1e-4, because RBL is still settling when the read devices are
judged. Against the 2 ps runs every device came within 1.1 mV, the least
margin at sf stayed at -156.8 mV and the one at fs moved from 14.23 mV to
14.25 mV.

The body-diode pattern ends with the read whose edge closes its second
window. Its waveform is the same up to 329 ns and its figures are
unchanged.

A setting was kept where every judged decision of the function and decision
benches at tt and at one of ss_1v62_85c or sf_1v62_0c is the same as with
the landed settings, and every decision delay is within 20 ps. The table
below compares KLU with Sparse on the same decks. A decision differs where
DOUT at the sampling time is on the other side of VDD / 2 or of its settled
band. The largest change is that of a delay in the decision bench and that
of DOUT at a sampling time in the others.

==========  ======  ======  =================  ==============
Bench       Corner  Temp    Decisions changed  Largest change
==========  ======  ======  =================  ==============
decision    tt      0, 85   0 and 0 of 15      0.0 ps
decision    sf      0, 85   0 and 0 of 15      13.7 ps
decision    ss      0, 85   1 and 1 of 15      40.5 ps
function    tt      27      0 of 113           0 mV
function    sf      0       0 of 113           0 mV
function    ss      85      0 of 113           12 mV
fast_rate   tt      0, 85   0 and 0 of 15      0 mV
==========  ======  ======  =================  ==============

At ss the decision bench does not repeat to 20 ps. Sparse with reltol =
2.999e-4 in place of 3e-4 moved its delays by up to 77 ps and changed the
same two decisions as KLU. The code15_sum16 delay at ss, 0 C read 5.013 ns
with the landed settings, 4.972 ns with KLU and 4.936 ns with the tighter
reltol, so whether that row meets its 5 ns limit at ss turns on numerical
noise of this size. KLU was therefore judged at tt and sf. The offset search
gave the same offset with both solvers for the two samples run, and the
power figure was the same to six digits.

The following were run and not kept:

- A 5 ns TMAX cut the decision bench's points by 8 % with every delay within
  1 ps at tt, but the function bench at ss then decided 4 reads differently.
- A function pattern that read six sums at code 0 in place of sixteen kept
  103 decisions and gave the same ones at tt. At ss one read at code 8
  decided differently, because at ss the reads after the 40 ns hold still
  depend on the reads before it.
- Device bypass (``bypass=1``) cut the device load by 40 % but moved the
  delays at tt by up to 42 ps.
- KLU in the body-diode bench moved the column figure at ff from 4.76 uA to
  4.08 uA. Its window average is the residue of a current that changes sign
  at about every other time point with peaks near 35 uA, so the figure
  depends on the step sequence. The bench is now a held read, whose
  currents are DC (cascode body current failure note).

A function run at tt with KLU took 692 s while seven to eight simulations
shared the eight cores. KLU took 61 % to 68 % of the CPU time of Sparse on
the function decks, which scales the CI sign-off run to 13 to 17 minutes a
corner, still over the plan's 15 minutes at the slowest corners.

Extracted core
==============

With the drawn core in every bench the function bench took 914 s to
1007 s of CPU time a corner (``function`` runs at the five corners), 15.2 to
16.8 core-minutes, against 859 s to 933 s on the schematic. The extraction
adds some 360 capacitors to the core. No tolerance was loosened to recover
it, and the pattern keeps its 113 decisions, so the function bench stays
above the plan's 15 minutes a corner.
