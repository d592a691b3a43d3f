==========================================
Tail sensitivity short of the VCO pushing
==========================================

:Block: benches (noise)

A 50 uA step into the tail node raised the frequency by 1162 to 1209 kHz at typical, where the mean of the tail's impulse sensitivity from the kicks predicted 744 kHz (431 against 611 to 650 kHz at slow, 1006 against 1565 to 1600 kHz at fast). The budget built on the kicks alone read 0.41, 0.48 and 0.39 ps.

Cause
-----

A change of the tail current also moves the swing and the tank's common mode, which the varactors turn into frequency over tens of nanoseconds. The kicks sit 8 cycles apart, and the drift fit takes up what is left of each response after that, so the mean of the kicks' sensitivity holds only the fast part.

Fix
---

The noise bench runs the step and a run without it side by side for 64 ns and reads the frequency step 14 to 24 ns and 24 to 44 ns after the current starts. The larger step replaces the tail sensitivity's mean wherever it exceeds it. The jitter of the sign-off run is 0.49, 0.49 and 0.53 ps.
