======================
Tank kickback on vctrl
======================

:Block: vco_core

The control voltage carried 16 mV peak to peak at 8 GHz in the transistor loop run at the typical corner.

Cause
-----

The varactors' source-drain terminals sat directly on vctrl. The tank's common mode at twice the oscillation frequency reaches them through the gate-channel capacitance, and in the loop only C2 (0.5 to 0.8 pF) holds vctrl at that frequency.

Fix
---

The varactors sit on an inner tuning node, fed from vctrl through 370 ohm in rppd and held by 1.95 pF of cap_cmim. The pole (197 MHz typical, 165 MHz slow, 235 MHz fast) is far above the loop bandwidth, so the filter stays second order.
