==========================================
Preset bench stopped at its first step
==========================================

:Block: pump

With the VCO tuning input on vctrl in place of the padding capacitors, the pump preset bench stopped at 0.5 ps with timestep too small at the VCO's inner tuning node, at typical. An initial condition of 0 V on that node did not help.

Cause
-----

The cause was not isolated. The run starts with vctrl and czero at 0 V, the first step of the transient follows from its 50 ps print step, and the step was cut to 6e-23 s without converging. A 5 ps print step passes.

Fix
---

The print step is 5 ps, with the 50 ps maximum step kept, and the initial condition on the tuning node stays. The run completes at every corner, at 83 ns settling at typical, 106 ns at the slow corner and 64 ns at the fast corner, but takes 112 to 147 s of CPU at the slow and fast corners.
