=========================
Lock timer after a reset
=========================

:Block: logic bench

The case with a reset during the search reported no lock after the second release, although the loop locked 12.6 us after it.

Cause
-----

The release time was recorded by a separate process on the rising edge of rst_n. The case computed its 15 us time-out in the same time step, before that process had run, so it counted from the first release.

Fix
---

The task that releases the reset records the release time itself.
