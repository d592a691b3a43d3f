=================================
Band drift in lock left unflagged
=================================

:Block: logic

A slow drift of the bands after lock (as the die warms or cools) could carry vctrl toward the end of the window with lock held and nothing flagged.

Cause
-----

The logic saw only the phase, which the loop keeps aligned until vctrl reaches a rail.

Fix
---

A threshold crossing in lock sets a sticky bit (STATUS[4]) and leaves lock set. With CTRL[4] set the band is also stepped one code toward the middle of the window in closed loop, and no further step is taken before the 424-cycle wait has passed. In the drift cases lock holds and vctrl ends at 0.774 V in band 16 with the step off, and at 0.523 V in band 15 with it on.
