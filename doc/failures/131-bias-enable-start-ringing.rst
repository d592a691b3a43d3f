===================================
Bias start-up from enable misread
===================================

:Block: bias (bench)

The ``bias`` deck read a start-up from the enable of 2.09 us at tt, against 0.14 us from the supply ramp, while the control logic gives the bias and the preset 512 ns together.

Cause
-----

With trapezoidal steps of 2 ns the receiver currents rang by about 2 % from step to step after the enable, so the last exit from the 2 % band fell at 2.085 us. The current itself was within 1 % of its final value 300 ns after the enable (the same deck by hand on commit f214bf6 with the currents written out).

Fix
---

The deck runs its transient with gear, which reads 0.30, 0.32 and 0.25 us at tt, slow and fast. The pump preset deck starts the bias with the preset, so its settling figure already holds the bias start-up.
