===================================
Band step in lock checked too early
===================================

:Block: logic (bench)

The case drift_step failed at every skew with STATUS 12 and no lock 4 us after the drift ended, although the band had stepped to 15 and vctrl was at 0.543 V (logic bench on the RTL of commit bc97cfd during its development).

Cause
-----

With the upper threshold at 0.785 V the drift was set to end where band 16 needs 0.795 V, so vctrl crosses the threshold only about 0.9 us before the drift ends. The confirmation in lock then takes the 200-cycle wait, the monitor's 13-cycle read, the band step, the 424-cycle wait and a second read, and lock returns about 4.2 us after the drift's end. The case looked 4 us after it.

Fix
---

The drift cases look 6 us after the drift's end. drift_step locks in band 15 and drift_hold keeps band 16 and locks again after the drift goes back (logic bench on commit e570f5c).
