==============================================
Kept band unable to hold 4.0 GHz in the window
==============================================

:Block: logic

The band search kept the band with the smaller frequency error at the preset voltage. In a table whose tuning curves reach unequally far on either side of the preset point, the kept band ran from 4.0019 to 4.0414 GHz over 0.35 to 0.80 V while its neighbour ran from 3.9771 to 4.0159 GHz. The loop drove vctrl to 0 V, search_fail stayed low and lock rose with vctrl at 0.012 V. With 4.0 GHz at the end of a band's reach, vctrl settled at 0.797 or 0.347 V, the model's window assertion fired hundreds of times and the phase took up to 14.4 us to settle.

Cause
-----

The error at one voltage says nothing about how far a band reaches in the direction that is needed, and the logic had no view of vctrl after the release.

Fix
---

A window monitor reports vctrl above or below its thresholds (taps at 0.608 and 0.33 of vdd). After the settling wait the logic steps the band one code toward the window in closed loop and waits again, and it raises search_fail after two steps without vctrl inside or at an end of the bank. Lock is not asserted while vctrl lies outside the thresholds. Every table of this kind in the logic bench now locks in the neighbour within 12.96 us of reset release.
