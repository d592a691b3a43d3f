==================================================
Confirmation stepping back and forth, then failing
==================================================

:Block: logic, window monitor

With the specification's least band overlap (25 to 27 %) at the slow corner, band 17 settled below the lower threshold and the logic stepped to band 18. Band 18 holds 4.0 GHz at 0.693 V, 2 mV above the upper threshold of the monitor's deck at 1.14 V (0.691 V), so the logic stepped back to band 17 and raised search_fail at 16.4 us, although band 18 holds 4.0 GHz inside 0.35 to 0.80 V.

Cause
-----

With the least overlap one band step moves vctrl by about 0.35 V, more than the 0.28 to 0.31 V between the thresholds at 1.14 V, which had been set for steps of at most 0.25 V. The upper tap (0.608 of vdd) also left more room under 0.80 V at 1.26 V than three sigma of the comparator's offset needs. The confirmation counted steps and did not notice that it had come back to a band it had tried.

Fix
---

The thresholds are now the lock window, each as far out as the supply spread and three sigma of the offset allow: the upper tap moved from 0.608 to 0.615 of vdd (0.699 V at 1.14 V and 0.772 V at 1.26 V at tt, 0.780 V with three sigma), and the lower tap stays at 0.33. The confirmation steps the band toward vctrl's side until vctrl settles inside, and raises search_fail when it is asked to step back to the band it came from (both neighbours tried, neither holds 4.0 GHz between the thresholds), when it is asked to step off the bank, or after four steps. The logic bench case least_overlap now locks in band 18 at 0.693 V, 12.96 us after reset release.

A ladder from vdd moves the thresholds by 10 % over the supply range while the window is absolute, so at 1.14 V the thresholds leave 0.376 to 0.701 V, narrower than the step of the least overlap. Where neither neighbour settles between them the logic still raises search_fail, though one of them holds 4.0 GHz inside 0.35 to 0.80 V. The case least_overlap_gap shows this and stays in the logic bench as a listed miss. The bank as drawn moves vctrl by 0.19 to 0.25 V a step, well inside the thresholds at every supply.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
