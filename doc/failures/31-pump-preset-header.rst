===============================
Preset divider ratio off by 7 %
===============================

:Block: pump

The first switched preset divider set 0.514 vdd at the slow corner in place of 0.479 vdd.

Cause
-----

The 20 um header PMOS that turns the divider off in lock was about 0.4 kohm at 125 C, in series with a 2.3 kohm top leg.

Fix
---

The header is 100 um wide and the legs are 4 um wide rppd with a Thevenin resistance of 0.9 kohm, so the header is a small, corner-stable part of the top leg. The divider gives 0.479 vdd at typical.
