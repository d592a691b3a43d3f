===========================================
Confirmation decided on latched comparators
===========================================

:Block: logic, window monitor

Bands that hold 4.0 GHz inside the window were refused by the closed-loop confirmation. With the ladder thresholds, end_reach_low at +300 ps raised search_fail although band 0 holds 4.0 GHz at 0.722 V, and least_overlap_gap raised search_fail although band 18 holds it at 0.710 V (both listed misses of the logic bench on commit daacfdb). With the new thresholds (0.785, 0.775, 0.365 and 0.375 V at every supply) and the monitor enabled through the settling wait as before, least_hold_370 stepped at every skew from band 18, which holds 4.0 GHz at 0.370 V, to band 19 and locked there 12.96 us after reset release, and scan_126_0 at +300 ps stepped from band 18 at 0.763 V to band 17 (logic bench cases on commit e570f5c run by hand with the model's ``mon_en`` tied to ``bias_en``).

Cause
-----

Each comparator has hysteresis, and its hold latch keeps the last decision. The settling after release or after a band step overshoots or undershoots by up to 0.07 V, which latches the comparator beyond its outer threshold. When vctrl then settles inside the hysteresis (0.370 V between 0.365 and 0.375 V, or 0.763 V between 0.76 and 0.77 V with the thresholds at their 3 sigma limits), the comparator stays beyond, and the confirmation took that state at the end of the wait as vctrl's side.

Fix
---

The logic drives the monitor's enable ``mon_en``. It is low during every settling wait (after release, after each band step, after a reference gap or a divider stall, and before a confirmation again in lock), which holds both comparators idle with their latches in the inside state. It rises when the wait has passed, so the first decision compares the settled vctrl against the outer thresholds, and the hysteresis acts from there on. The comparator states count from the fifth cycle after the enable, and eight equal samples still decide a step or lock. The read costs 13 cycles, so a lock after one step comes 0.21 us later (13.17 us from reset release). least_hold_370 keeps band 18 at every skew in the logic bench on commit e570f5c, and so does scan_126_0 (at zero skew in the bench, and at both other skews run by hand on the same commit). least_overlap_gap and end_reach_low lock in the band that holds 4.0 GHz at every skew (datasheet section 6.5).
