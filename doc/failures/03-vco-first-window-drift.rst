============================================
Frequency drift in the first code of a sweep
============================================

:Block: vco_core

The first code of a sweep read several MHz off a single-code run.

Cause
-----

The start condition's common mode differed from the running one, and the 80 kohm varactor gate resistors took 30 ns to follow it.

Fix
---

The gate resistors are 10 kohm (4 ns), and the sweep's start condition uses the running common mode.
