===========================
q3 period drift after start
===========================

:Block: cml2cmos

The q3 period moved by 4 ps over the first cycles.

Cause
-----

The 160 kohm self-bias resistor of the converter settled slowly.

Fix
---

The resistor is 53 kohm, and the clock bias resistors 20 kohm.
