=================================================
Pump gain read low after each offset step
=================================================

:Block: pump

In the PFD and pump bench, the charge per cycle through the filter ammeter grew from cycle to cycle after an offset step (12.2, 14.8, 16.6 and 17.8 fC in the first four cycles at -100 ps, 19.8 fC in the eighth), while ammeters in the output switches showed the same charge in every cycle.

Cause
-----

After an offset step, vctrl moves against czero by the mean pump current times R1 (about 50 mV at 100 ps) with a time constant of about 20 ns. The pump's own capacitance on its vctrl pin (0.28 to 0.40 pF at 10 MHz) takes its share of that move, and this charge does not pass the ammeter, which sits between the pump and the filter. Three cycles a group were too few to reach the periodic steady state, and eight would have doubled the run time.

Fix
---

The bench measures the pin capacitance of the held pump at 10 MHz, with both sides on the dummy branch, and adds its charge (the capacitance times the change of vctrl over the window) to the ammeter charge. Groups are two cycles long. At 0.80 V typical the corrected gain was 0.81, the charge of an eight-cycle group at -100 ps converged towards 0.81 of the expected charge, and the switch ammeters gave 0.78.
