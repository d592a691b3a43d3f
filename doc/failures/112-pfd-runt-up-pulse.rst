============================
Runt pulse at the PFD output
============================

:Block: pfd

A trial reset loop that gave a q pulse of about 150 ps at mid-supply at the slow corner left the trailing output (up) at 0.31 V before it fell, so the pump's switch never turned on for the reset pulse (``pfd_timing`` deck by hand at slow and 0.575 V, trial circuit).

Cause
-----

q rises through its stacked pull-up into the driver's input, the always-on pass gate and the complementary output stage behind it, which takes about 120 ps at slow. The driver then delays q by about 160 ps, and its first stage filtered the short q pulse before the output stage crossed over.

Fix
---

Every later trial was judged by the width and the peak of the pulse at the driver output, which the pump sees, and not at q. The committed loop gives 366 ps at up with a peak of 1.18 V at slow (``pfd_timing`` deck by hand at 0.575 V).
