===================
Dummy buffer offset
===================

:Block: pump

Two plain OTAs in parallel as the dummy buffer left 10 to 20 mV of offset at the window ends, and a static phase error of +-25 ps.

Cause
-----

Drain-induced barrier lowering in the input pairs (gm/gds about 18 at 1 um) gave the offset, which became charge sharing on the cell outputs.

Fix
---

Cascoded input pairs with cascoded replica loads cut the offset to 2.4 mV or less and the error to +-13 ps. The dummy node capacitor went from 0.5 to 2 pF, because the smaller one moved 40 mV a pulse.
