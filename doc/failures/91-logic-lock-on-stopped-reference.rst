==================================
Lock held with a stopped reference
==================================

:Block: logic

When the reference stopped, lock stayed asserted and fell only at the first returning edge.

Cause
-----

The lock detector is clocked by the reference it watches, so nothing in it can change while the reference is gone.

Fix
---

A watchdog clocked by q3, which keeps running while the reference is missing, samples a reference toggle flip-flop on the falling q3 edge. After four q3 cycles without a toggle it sets a flag that gates the lock pin at once, 56 ns after the last reference edge in the logic bench. The flag is released on the reference, and the returning reference clears the registered lock and sets the sticky reference-lost bit (STATUS[5]). Lock is then qualified afresh.
