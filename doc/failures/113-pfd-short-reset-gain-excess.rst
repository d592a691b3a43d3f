======================================
Pump gain above one with a short reset
======================================

:Block: pfd

Reset loops without the two delay inverters read a pump gain well above the static current near lock. With the loop widened (187 ps at slow, 92 to 112 ps at ff devices) the gain over the static current was 1.71 to 1.88 at a 25 ps offset and 1.13 to 1.32 at 100 ps (``pfdcp`` deck by hand at ff_hot_low, 0.35 to 0.80 V, and ff_wcs, 0.35 V, trial circuit). With each output buffered by two inverters and the loop at 254 ps at slow and 133 ps at fast, the gain at 25 ps was 1.10 at fast and 1.063 at tt, both at 0.575 V, against 1.063 and 1.034 for the committed loop, and the gain at 100 ps and 0.35 V at ff_wcs fell from 0.901 to 0.892, below the pump_gain row (the same deck, trial circuit).

Cause
-----

In the widened loop the trailing q was still rising, and its driver still switching, when reset arrived, so the trailing output fell early by an amount that does not depend on the offset. The leading output outlasted it by the offset plus 27.5 ps at slow and 28.9 ps at ff_hot_low, against 2.2 and 2.7 ps for the committed loop (``pfd_timing`` deck by hand at 0.575 V, lead_excess_ps). The net charge jumps as the two sides swap at zero offset, which reads as excess gain near lock. The buffered loop left 2.7 and 3.7 ps, so its higher gain at fast comes mostly from the pump's response to the shorter pulse. The gain at 100 ps and 0.35 V at ff devices is set by the pump (0.901 at ff_wcs with the committed loop) and has no margin for any change of the pulse.

Fix
---

The two delay inverters are kept, and the pulse stays at 261 ps at tt, 366 ps at slow and 190 ps at fast. A shorter pulse needs a faster q rise and output chain, and first a pump gain at 100 ps at ff devices and 0.35 V with margin above 0.9.
