=====================================
Reference stuck on a slow supply ramp
=====================================

:Block: bandgap

With the supply ramped from 0 V over 100 us and en tied to it, the output
ended at 0.183 V at tt and 0.430 V at slow, never the 0.785 V of the
operating point.

Cause
-----

Below the BJTs' turn-on both branches are two equal resistors, so every
current gives the amplifier two equal inputs and the loop has no direction.
The kick releases once na passes its sense device's threshold, and on a
slow ramp that happened with na at 0.28 V (tt), where the amplifier's tail
was starved and nothing raised the current further.

Fix
---

The nb_core side of R2 is shorter, with the same tap ratio, so below
turn-on nb_core stands under na and the amplifier raises the current. With
1.5 % the slow ramp started at tt, but at slow the core crept to its point
over 12 us. With 3 % the slow ramp is settled by the ramp's end at tt, slow
and fast (``signoff sim`` of the bandgap bench on commit 78a05ed) and at ss
cold (by hand).
