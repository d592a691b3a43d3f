=====================================
CML divider held at its balance point
=====================================

:Block: cml_div2

In a noiseless transient a perfectly symmetric divider settled at its metastable point and never toggled.

Cause
-----

ngspice's devices make no noise, so nothing moves the latch off balance.

Fix
---

The slave latch's load resistor is 2 % longer, which starts the divider from any state.
