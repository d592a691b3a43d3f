=======================================
Lock held with vctrl outside the window
=======================================

:Block: logic, window monitor, model

A reference drift of 1 %, a supply ramp from 1.26 to 1.14 V and a band step asked for at band 31 each left lock high with vctrl between 0.19 and 1.15 V for many microseconds, and with the band step enabled one step landed vctrl at 0.18 to 0.21 V with lock high.

Cause
-----

A threshold crossing in lock did not clear lock. It set a sticky bit and, with CTRL[4], stepped the band with lock held. Nothing cleared lock while the loop stayed phase-locked beyond the window, and a band step could land vctrl beyond the other threshold.

Fix
---

The monitor's thresholds are the lock window. Lock falls once a comparator has held a decision beyond its threshold for four reference samples, which in the logic bench is 52 ns after the comparator's decision. STATUS says why lock fell: bit 4 for the window, bit 5 for the reference, and the new bit 6 for the phase conditions or a stopped divider, each with bit 1. With CTRL[4] set the band is then confirmed again, stepping toward vctrl's side, and lock returns only after the wait with vctrl inside. Without it the band is kept and lock returns when vctrl comes back inside. A band step is never taken with lock held. This replaces the fix of the note on band drift in lock left unflagged, which kept lock through a crossing. The model's thresholds follow a supply ratio set by the bench, and the model records the longest time with lock high and vctrl outside 0.35 to 0.80 V.

The cases ref_drift, ref_drift_step, supply_ramp, step_at_end and step_lands_beyond never hold lock with vctrl outside the window. The thresholds are taps of a ladder from vdd and lie inside 0.35 to 0.80 V at every supply, so lock also falls between a threshold and the window's end: above 0.738 V or below 0.396 V at 1.2 V.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
