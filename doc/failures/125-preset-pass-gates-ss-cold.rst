===========================================
Preset still settling in the hold window
===========================================

:Block: pump, ``pump_preset`` deck

At ss devices, 1.14 V and -40 C with wcs passives (ss_cold_wcs) the pump preset deck read a hold of 12.75 mV against the preset_hold row's 10 mV, and a settling time of 213 ns (``make crossings`` on commit 67ff12b). With typical passives (ss_cold) the hold was 9.26 mV. The same deck run on to 520 ns by hand on commit 3ae80bd showed no hold error. vctrl rose through the whole window and reached the divider's 0.5454 V only at about 500 ns. At 259 ns, the point that the deck took as final, it was still 7.7 mV short, so the printed settling time was early. Against the settled value the preset took 291 ns, over the preset_settle row's 250 ns.

Cause
-----

At mid-supply the preset pass gates have little gate drive. At ss devices, 1.14 V and -40 C the PMOS halves are off and the NMOS halves sit near threshold with their sources at 0.55 V, so each gate has about 7 times its resistance at tt (xpz 1.8 kohm, xpg 13.6 kohm, the servo's filter bypass 5 kohm, by an operating point at 0.546 V). C1 with wcs passives (23 pF) then charged with a time constant near 90 ns in place of the 30 ns that the sizes were chosen for.

The PFD held in reset, the dummy branch and the pass gates' leakage moved vctrl by less than 0.5 mV. The deviation was the end of the settling alone.

Fix
---

The NMOS halves are sized at that crossing: xpz 40 um, xpg 8 um and the bypass 8 um, 0.54, 3.0 and 2.1 kohm there. The preset then settles in 158 ns at ss_cold_wcs and holds within 0.44 mV. In lock the wider NMOS halves leak from czero and vctrl to vss. This is worst at ff devices and 125 C, where the pfdcp deck now counts the leakage from C1 as well.

The hold window was also moved to the chip's timing, 256 to 320 ns (deck comment). With the old gates that window alone would have read a hold of 6.8 mV and a settling time of 246 ns, both inside their rows, while vctrl was still 5 mV from its final value, so the window was not taken as the fix.
