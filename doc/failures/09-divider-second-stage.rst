=============================
Second divider stuck at 2 GHz
=============================

:Block: cml_div2

The second divider did not divide its 2 GHz clock.

Cause
-----

The first divider's output swing was too small to steer the second divider's current.

Fix
---

Loads of 1.8 kohm and tails of 0.4 mA raise the swing.
