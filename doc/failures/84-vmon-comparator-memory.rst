===============================================
Window monitor comparator offset from its state
===============================================

:Block: vmon

Once the taps settled, the upper comparator still flipped 10 mV above its tap for a rising input and 12 mV below the other tap for a falling one, and on its own, fed from stiff sources, it needed +10 mV to turn on and -9 mV to turn off.

Cause
-----

The latch outputs drove the NAND hold latch directly, and the input capacitance of that latch depends on its state. The side that would flip the hold latch was loaded differently from the other, which shifted each decision by the previous one. With the hold latch stacked the other way the offset changed sign with every decision instead. A smaller part came from the input pair: the winning device ends each decision with its drain at ground and takes more gate charge than the loser, and the difference left on the 1 pF filters favoured the other decision at the next edge.

Fix
---

Each comparator drives its hold latch through a pair of minimum inverters, and two minimum switches tie dp to dn as soon as either inverter has switched, so both input devices end every decision in the same state. On its own the comparator then flips within 0.2 mV of zero in both directions.
