================================
Step case passing without a step
================================

:Block: logic (bench)

Once the thresholds moved to the new reference, the case step_lands_beyond passed with lock held in band 18 and no band step, so it no longer exercised the confirmation in lock (logic bench on the RTL of commit bc97cfd during its development).

Cause
-----

The case drifts 4.0 GHz by 0.1 %, which carried band 18 from 0.693 V past the old upper threshold at 1.14 V (0.701 V). It moves vctrl to about 0.74 V, still inside the new upper threshold of 0.785 V.

Fix
---

The drift runs until band 18 needs 0.795 V. Lock falls at the threshold, and with CTRL[4] set the band steps to 17, which lands at 0.470 V. With thresholds about 0.42 V apart and a band step of at most 0.36 V at the least overlap, a step from beyond one threshold no longer lands beyond the other, and the case now expects lock in band 17 (logic bench on commit e570f5c).
