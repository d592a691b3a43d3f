=======================================
First feedback edge half a period early
=======================================

:Block: tspc_div8

After div_rst fell, the first q3 rise came four divider clocks (3.5 to 5 ns) later, half a reference period before the reference edge it should meet.

Cause
-----

Reset set every flip-flop's state node high, and the inverting output buffers turned that into q = 0000. From 0000 the Johnson sequence raises q3 on the fourth clock.

Fix
---

Each output buffer is two inverters, so q follows the state node and reads 1111 in reset. The next-state logic is unchanged, and in terms of q the correcting term reads q3 <= q2 | (q1 & q3), which still brings every illegal state back. The first q3 rise now comes eight clocks after release (8.2 ns at 4.0 GHz, typical corner).
