===========================================
Window monitor hysteresis of the wrong sign
===========================================

:Block: vmon

The first window monitor read -9.0 mV of hysteresis at tt, with the lower threshold for a falling vctrl 15 mV above its tap.

Cause
-----

The tap switches sat ahead of one 100 kohm and 1 pF filter for each comparator, fed from a ladder of about 100 kohm. After each decision that changed the tap, the reference took 200 ns or more to reach the new tap and pulled the ladder by about 5 mV, so the threshold just after a flip lay on the wrong side of the one before it.

Fix
---

Every tap has its own filter (100 kohm of rppd and 1 pF), always connected, and the transmission gates select after the filters. The vctrl side of each comparator has the same two gates, one always on and one always off, so both gates of a pair sit behind the same switch and 1 pF and take the same kick. The hysteresis step of the ladder is 8 kohm, 20 mV at 1.2 V, of which the comparators' kick takes 5 to 8 mV. At tt the bench reads 13.9 mV, and 11.3 to 13.4 mV at the slow and fast corners.
