=====================================================
Capacitor across the monitor's preamplifier outputs
=====================================================

:Block: vmon

A 0.5 pF capacitor between the two outputs of each preamplifier, meant to soak up the latch's kick, moved the upper rising threshold to 0.808 V and the falling one to 0.754 V at tt, 54 mV of hysteresis from a 17.5 mV ladder step (the ``vmon`` deck by hand at tt, working tree ahead of commit b5fc79b).

Cause
-----

The latch kicks the winning and the losing input differently. With the capacitor the difference decayed over some 200 ns, 25 cycles, and each decision's kick favoured the same decision at the next edge, so the comparator held its state far beyond the ladder's threshold. Single-ended capacitors of 0.5 pF on each output moved the lower comparator's threshold out of its sweep window the same way.

Fix
---

No capacitor on the preamplifier outputs. The latch's input pair is small (2 by 0.5 um), so the kick leaves the 200 kohm loads within a cycle, and the measured hysteresis is within 2 mV of the ladder step.
