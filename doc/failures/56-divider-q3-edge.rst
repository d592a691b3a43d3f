=====================================
Loop locked off the PFD bench's phase
=====================================

:Block: tspc_div8

With the start repaired (the first offset -1.0 ps), the unstepped transistor run at the slow corner still drifted 21.7 ps over its last 10 cycles, from -1 to -25 ps, and vctrl rose by about 4 mV at each reference edge.

Cause
-----

q3 rose in 137 ps (10 to 90 %) at ss against the reference's 65 ps. The delay of the PFD's input inverter follows its input slope, so at the pins the loop balances its charge about 20 ps away from the static phase error that the PFD and pump bench reads with equal edges on both inputs, and the run, which starts aligned, moves toward it.

Fix
---

q3's output buffer and its predriver are twice as strong as those of q0 to q2. At the slow corner the drift fell to 9.7 ps.
