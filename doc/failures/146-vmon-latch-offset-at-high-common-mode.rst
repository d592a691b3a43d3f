=============================================
Monitor latch offset at the upper window end
=============================================

:Block: vmon

With its thresholds moved from a ladder on vdd to the reference's ladder, the upper comparator's thresholds read a sigma of 9.5 mV over 20 samples at tt and 1.14 V, against 4.6 mV on the old taps (``signoff sim`` of the ``vmon`` bench, 20 samples, on the working tree ahead of commit b5fc79b, an ideal 2.5 uA in place of the reference).

Cause
-----

The taps moved from 0.70 to 0.78 V while the supply stayed at 1.14 V. The StrongARM's NMOS input pair then had 0.36 V below vdd, so the latch's cross-coupled pairs took over after a short integration, and their own mismatch (about 5 mV a device) reached the input with little gain.

Fix
---

Each comparator has a resistor-loaded preamplifier ahead of its latch: a 16 by 2 um pair in weak inversion, 3 uA, 200 kohm loads, a gain of about 6. The latch's input pair shrank to 2 by 0.5 um. The thresholds then read a sigma of 0.5 to 1.3 mV from the transistors alone (eight samples by hand at tt, MOS mismatch only).
