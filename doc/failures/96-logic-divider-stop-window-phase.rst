======================================
Divider stop cleared after two windows
======================================

:Block: logic

With the reference of the logic 300 ps behind the model's, lock fell 1.04 us after the divider stopped, beyond the two windows (1.02 us) of its limit.

Cause
-----

Lock was cleared at the end of a window that saw no q3 toggle. A toggle that was still in the synchroniser at a window's end counted in the next window, so a stop just before a window's end took two windows and three cycles to clear lock.

Fix
---

A counter of reference cycles since the latest q3 toggle clears lock when it reaches 64, whatever the window phase. Lock falls 0.54 us after the divider stops at every skew.
