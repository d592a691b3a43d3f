================================================
Short upset with CTRL[4] ending in search_fail
================================================

:Block: logic

With CTRL[4] set and lock in band 16 of the nominal table, the VCO made 0.6 % fast for 1 us (vctrl below the lower threshold) ended in band 17 with search_fail, and so did a 90 ns pulse on below and a divider stalled for 2 us (band 15). With CTRL[4] clear each of them locked again in band 16 (logic bench cases upset_low_1us, upset_low_3us, below_pulse_90 and div_stall_2us on the RTL of commit 3ae80bd).

Cause
-----

Lock fell at the threshold, and the confirmation started at once from the locked band with no record of it. A comparator held for eight samples stepped the band, the upset passed during the 424-cycle wait, and the new band then sat beyond the other threshold. The way back to band 16 counted as a reversal, which the confirmation reads as both neighbours tried, so search_fail was raised although band 16 held 4.0 GHz.

Fix
---

After lock falls at a threshold with CTRL[4], the confirmation starts after the 200-cycle settling wait, so an upset that passes within 1.6 us steps nothing. The band that held lock is kept as the way back: a step toward it is not a reversal, once, and a step back to it is confirmed in closed loop like any other. If that band then asks to leave again in the first direction, both neighbours have been tried and search_fail is raised as before. A stalled divider is now a phase fault and does not start the confirmation (failure note 117).

After the fix every upset locks again in band 16: the 1 us excursion and the 60 and 90 ns comparator pulses 2.07 us after the upset began with no step, the 3 us excursion 8.75 us after it with one step to band 17 and the way back, at all three skews. The slow drift case drift_step still steps to band 15 and locks there. In step_lands_beyond (least overlap at slow) band 17 lands below the lower threshold, the way back to band 18 is taken, band 18 is still beyond the upper threshold and search_fail is raised in band 18, where before it was raised in band 17.

Figures are from the logic bench on the RTL of commit eef1aa9.
