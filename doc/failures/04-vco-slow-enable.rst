=================================
Slow oscillator start from enable
=================================

:Block: vco_core

The tail current took over 100 ns to reach its value after en rose.

Cause
-----

The 240 um tail gate (about 1.7 pF) behind 20 kohm gave a 45 ns time constant.

Fix
---

The filter resistor is 5 kohm.
