=====================
Pump without a rail
=====================

:Block: model

In the band override cases out of reach, vctrl climbed to 130 V in 20 us.

Cause
-----

The pump current in the model was ideal. With the band out of reach, every cycle adds an up pulse and nothing limits the charge.

Fix
---

The pump current stops while vctrl is at 0 V or at vdd and the current pushes it further out, as the real pump loses its output compliance there. The exact step is split where vctrl reaches the rail, in the same way as where the tuning node crosses a grid point.
