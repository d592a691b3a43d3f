====================================
VCO frequency creeps after the start
====================================

:Block: vco_core

In every run the frequency rose for several tens of nanoseconds after the start, by about 4 MHz at the typical corner and 6 MHz at the fast corner between 5 and 60 ns, while the amplitude fell by 20 to 30 mV.

Cause
-----

As the oscillation builds up, the tail drain kicks the tail gate through Cgd and the rectified swing shifts the varactor gate bias. Both recover through high impedances (the tail gate filter, and the 160 kohm feeds of the varactor bias), and the frequency follows the amplitude by about 0.2 MHz per mV.

Fix
---

The tail gate filter is 2.5 kohm and 1.95 pF in place of 5 kohm and 0.5 pF, with a lower corner and a smaller kick. The sweep reads the close-spaced curves from 10 ns on in runs of one length, so they are consistent with each other and with the whole-PLL probe. The remaining creep is open: the band table's early codes read up to 6 MHz below their settled value.
