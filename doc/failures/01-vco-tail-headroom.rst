==================
VCO tail in triode
==================

:Block: vco_core

The oscillation died, and the tail current fell to 0.9 mA at typical and 1.3 mA at the slow corner.

Cause
-----

Narrow cross-coupled pairs needed so much gate drive that the NMOS pair, the PMOS pair and the tail left the tail in triode at 1.14 V.

Fix
---

The pairs were widened to 100 um each. Their capacitance replaces part of the fixed tank capacitor.
