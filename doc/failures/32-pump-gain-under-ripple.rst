========================================
Pump gain lost to control voltage ripple
========================================

:Block: pump

With the filter on vctrl, the charge per cycle per unit offset is 0.60 to 0.88 of the static current over the corners and the control window, against 0.98 with vctrl held by a source (100 ps offset, fast corner, 0.575 V). It is lowest at 0.80 V at the slow corner.

Cause
-----

The loss follows the movement of vctrl. During the lead of one side, vctrl steps by the pulse charge over about 1 pF of fast capacitance (C2, wiring and the pump's own pin), while the dummy branch stays where it was and catches up over several cycles. An ammeter in each output switch showed 57 to 87 % of the expected extra charge, so part of it goes to the dummy branch through the switch overlap and the cell output nodes. A longer reset pulse (six delay stages, 388 ps typical) left the gain unchanged, so the switches do turn fully on.

Fix
---

Not fixed. Faster switch turn-off raised the gain at 25 ps to 0.97 at the fast corner but moved the static phase error to -45 ps at the slow corner, 0.35 V. Switches ahead of shared output cascodes, which keep vctrl off the cell nodes, gave 0.62 at 0.80 V at the slow corner and a 30 ps static phase error. Neither was kept.
