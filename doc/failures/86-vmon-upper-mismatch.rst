=============================================
Window monitor upper threshold under mismatch
=============================================

:Block: vmon

With 2 um by 1 um input pairs and a latch of 0.5 um by 0.13 um devices, the upper threshold over 20 mismatch samples at 1.26 V read 0.7651 V with 14.5 mV sigma, so mean plus 3 sigma was 0.8085 V against the 0.80 V limit. Doubling the pair's width and making the latch devices 1 um by 0.5 um brought the sigma only to 13 mV, four times what the input pair gives, and the hysteresis of single samples spread from -11 to +19 mV.

Cause
-----

Each comparator gate sat behind a 1 um transmission gate on a node of a few tens of fF, mostly its own Cgs. When the tail turns on, the source node falls by 0.3 to 0.4 V and pulls the gate down through Cgs. The dip recovered through the switch's on-resistance within 0.1 to 0.2 ns, during the decision, so the input at the decision depended on the resistance of the switch in the path. The reference side passes through xsel_hh in one state and xsel_hl in the other, and the mismatch of the two switches became an offset of its own in each state.

Two runs at tt and 1.14 V confirmed it. In mismatch sample 15, whose upper hysteresis read -10.7 mV, 0.4 pF on each of the four gate nodes brought the upper hysteresis to +16.5 mV and the lower to 12.4 mV. In the nominal monitor, xsel_hh made 20 % wider moved the threshold for a rising vctrl by +14.6 mV and that for a falling vctrl by +4.7 mV.

Fix
---

Each comparator input (vin_h, ref_h, vin_l and ref_l) carries 0.5 pF of MIM capacitor after its switches, so the dip is set by matched capacitive dividers and recovers slowly against the decision. The upper tap stays at 0.608 of vdd. The rising upper threshold moved up by 4 mV at 1.14 V and 7 mV at 1.26 V because the nominal switches also differ in resistance at their two taps.

The following figures were read at tt over 20 mismatch samples.

======================================  ===========  ===========
Figure                                  1.14 V       1.26 V
======================================  ===========  ===========
Upper threshold, sigma                  4.6 mV       4.3 mV
Upper threshold, mean plus 3 sigma      0.7012 V     0.7721 V
Lower threshold, sigma                  6.4 mV       7.0 mV
Lower threshold, mean less 3 sigma      0.3582 V     0.3971 V
Hysteresis, mean                        12.9 mV      13.2 mV
Hysteresis, sigma                       1.2 mV       1.7 mV
Hysteresis, least sample                11.6 mV      8.9 mV
======================================  ===========  ===========

The kick on vctrl fell from 0.48 to 0.17 mV at 1.26 V. The gate capacitors sit behind the input filters, so the monitor's load on vctrl at 3 MHz falls from about 0.13 to 0.09 pF.
