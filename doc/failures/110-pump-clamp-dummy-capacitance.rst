=========================================
Pump gain lost to the clamps' capacitors
=========================================

:Block: pump

With the dummy clamps added and the 2 pF dummy capacitor kept, the ``pfdcp`` deck read a pump gain of 0.981 at tt and 0.575 V against 0.998 before the clamps, and 0.892 at ff_wcs and 0.35 V against 0.901 (by hand, 100 ps offset). The pin capacitance rose from 275 to 305 fF at tt.

Cause
-----

Outside the clamping band each clamp's output gate sits at a rail, so its 0.5 pF Miller capacitor loads the dummy as if it went to ground. The dummy then had 3 pF, and the OTAs followed a vctrl step more slowly, so more of the switch nodes' charge went to vctrl at each turn-on. The first clamp pairs also held 7.5 um2 of gate on vctrl.

Fix
---

The dummy capacitor is 1 pF, so the dummy has 2 pF with both Miller capacitors, as before, and the clamp pairs hold 3.75 um2 of gate on vctrl. The gain is then 1.013 at tt, 0.575 V and 0.910 at ff_wcs, 0.35 V, and the pin capacitance 286 fF at tt.
