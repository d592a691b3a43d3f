==========================================
Tuning node heavier than its decoupling
==========================================

:Block: vco_core

With the tuning node decoupling cut to 2 kohm and 0.29 pF, the VCO side of vctrl still read 0.75 pF at 0.35 V, 0.56 pF at 0.575 V and 0.40 pF at 0.80 V (3 MHz, typical corner, band 15), against the 0.45 pF the loop filter allows for it. At the slow corner the pole with the whole tuning node came to 98 MHz at 0.35 V and 131 MHz at 0.575 V, below the 150 MHz needed. With 0.5 pF on the pump side, the largest ripple at the port in the VCO bench was 2.3 mV peak to peak at the typical corner, 2.8 mV at the slow corner and 3.2 mV at the fast corner.

Cause
-----

The varactor channels sit on the tuning node and, at low frequency, see their gates held through the 10 kohm gate resistors. They add about 0.45 pF at 0.35 V and 0.10 pF at 0.80 V, so the node cannot come below 0.45 pF at the low end of the window for any decoupling capacitor. The same channels move the pole by almost a factor of two across the window. The port ripple grows with the pole, so a resistor low enough for 150 MHz at 0.35 V and the slow corner gives more than 2 mV at 0.80 V and the fast corner.

Fix
---

Open. The decoupling is left at 2 kohm and 0.29 pF. The three limits can only be met together with a smaller varactor channel area, for example a larger coupling capacitor in series with a smaller varactor for the same band width, which needs the bank to be centred again.
