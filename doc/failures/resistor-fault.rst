=====================
Series-resistor fault
=====================

Cause
=====

The CI sign-off run with the drawn core in every bench failed on its
planted fault: the patch that lengthens the column mirror's series resistor
no longer applied to the mirror schematic, which had been resized since
(R1 from L = 4 to L = 1.4). Mended to the new value, the schematic slip was
still invisible, because every bench now simulates the extracted core, which
the layout script draws from its own resistor table; mirror_ac at ss and tt
kept its peaking at 0.33 dB and 0.12 dB.

Fix
===

The slip is planted in the layout script's resistor table (L = 14 for
L = 1.4) and built with ``make layout-gds``. mirror_ac on that extracted
core peaked at 6.66 dB at ss, 0 C and 6.44 dB at tt, 0 C, and the CI run's
fault check catches it.
