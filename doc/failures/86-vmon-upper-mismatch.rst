=============================================
Window monitor upper threshold under mismatch
=============================================

:Block: vmon

With 2 um by 1 um input pairs and a latch of 0.5 um by 0.13 um devices, the upper threshold over 20 mismatch samples at 1.26 V read 0.7651 V with 14.5 mV sigma, so mean plus 3 sigma was 0.8085 V against the 0.80 V limit.

Cause
-----

The spread is four times what the input pair alone gives (2.8 mV a device). Doubling the pair's width and making the latch devices 1 um by 0.5 um brought the sigma only to 13 mV, so most of it does not come from the pair or the latch. The hysteresis of single samples spreads from -11 to +19 mV, so the part left depends on the comparator's state, the likeliest source being the selecting gates, which take the kick on the reference gate and differ from sample to sample. This has not been confirmed.

Fix
---

The upper tap is 0.608 of vdd, 24 mV under 0.80 V at 1.26 V. Mean plus 3 sigma reads 0.7932 V at 1.26 V, and the lower threshold's mean less 3 sigma 0.3593 V at 1.14 V. Samples with a negative hysteresis remain.
