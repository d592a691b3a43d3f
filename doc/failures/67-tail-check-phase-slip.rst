=========================================
Tail linearity check read off its phase
=========================================

:Block: benches

In the first kicked run with kicks into the tail node at typical, the two tail kicks of twice the charge gave 0.76 of the response expected of a linear, half-cycle symmetric tail, while the tail phases that fell close together by chance (0.300 and 0.318 of a half cycle) agreed to within 5 %.

Cause
-----

The kick times are planned on a 250 ps period, and the oscillator in the kicked run sits at 4.0056 GHz, so each kick lands about 0.011 cycle later on the waveform than the one before. The checks were paired with the nearest smaller kick, which by the last slots lay 0.018 of a half cycle away on the steepest part of the tail ISF, and the slope read as compression.

Fix
---

Each larger kick is compared with the smaller kicks' ISF interpolated to its measured phase, at the tank node as well. The same run then read 0.87 at the tail and 1.055 at outp (1.037 before). The tail kicks were also lowered from 30 fC to the tank's 15 fC. The mean of the tail ISF moved from 0.1375 to 0.1406, within its standard error of 0.006, and the check read 0.906, within the scatter of single 15 fC tail kicks (about 10 % of the response).
