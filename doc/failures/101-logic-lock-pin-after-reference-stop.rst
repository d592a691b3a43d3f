=============================================
Lock pin held 60 ns after the reference stops
=============================================

:Block: logic

Lock stayed asserted for 56 to 60 ns (7.5 reference periods) after the reference stopped, low or high, while vctrl fell toward 0.1 V.

Cause
-----

The watchdog in the q3 domain counted four q3 cycles without a reference toggle after its two-stage synchroniser and a compare stage before it raised the timeout. The count is needed while the loop acquires, when q3 may run up to 10 % faster than the reference, but not in lock, where q3 and the reference are one frequency.

Fix
---

A copy of the registered lock is taken into the q3 domain through two stages. While it is set, the first falling q3 edge that finds no new reference toggle raises the timeout, which clears the lock pin asynchronously. In the logic bench the lock pin falls 24.1 to 24.4 ns after the last reference edge when the reference stops low and 28.1 ns when it stops high, within the 32 ns (four periods) required. While unlocked the four-cycle count stays.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
