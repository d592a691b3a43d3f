==============================
Slow-corner failure at 4.4 GHz
==============================

:Block: cml_div2

At the slow corner, 4.4 GHz and 0.25 V of drive, the first divider stopped.

Cause
-----

The sense pairs needed so much gate voltage that the tail went into triode.

Fix
---

The sense and hold pairs were widened from 5 to 8 um.
