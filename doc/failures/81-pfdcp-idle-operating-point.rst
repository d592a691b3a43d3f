=======================================
Idle operating point of one pump sample
=======================================

:Block: pump, ``pfdcp`` deck

With the servo in the pump, mismatch sample 9 of the ``pfdcp`` deck at fast and 0.575 V found no operating point for the AC run, with every cell steered to the dummy branch. Gmin stepping, source stepping and the transient operating point all failed, and the sample gave no figure, so the static_phase_error_mismatch row could not be judged.

Cause
-----

The servo's integrating node sits behind a 1 Mohm leak with a DC gain near 100, and the 1 Tohm path to ground that every node had was too weak to give the stepping a well-conditioned start in that state. Plain Newton from the previous point did not help, and taking the idle point first gave a static current that depended on the order of the runs.

Fix
---

The path to ground at every node is 10 Gohm, which adds 0.1 nA a volt. The failing sample then reads 6.5 ps and a gain of 0.985, the same as with plain Newton allowed.
