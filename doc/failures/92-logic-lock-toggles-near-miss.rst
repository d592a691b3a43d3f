============================
Lock toggling on a near miss
============================

:Block: logic

With the band override at a band whose reach stops 100 to 250 ppm short of 4.0 GHz, vctrl sat at a rail and lock rose for about 16 us in every 76 us at 100 ppm. In the edge cases lock also rose 12.566 us after release, before the phase had settled to 10 ps (13.8 to 14.4 us).

Cause
-----

The slow slip of the phase brought it into the one-eighth window for a while in every beat period, and the lock rule had no view of vctrl. The lock detector's four windows ended at a fixed time after the release whatever the settling.

Fix
---

Lock requires vctrl inside the monitor thresholds as well as the phase conditions, and it waits a fixed time after the release (200 cycles) and after each band step (424 cycles) that covers the model's slowest settling to 10 ps. The near-miss cases at both rails run over one whole slip (100 us at 100 ppm, 50 us at 250 ppm) without a lock rise.
