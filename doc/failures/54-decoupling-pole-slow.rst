===============================================
VCO decoupling pole too close to the loop at ss
===============================================

:Block: vco_core

The pole of the tuning node's decoupling lay 46 times above the loop bandwidth at the slow corner (105 MHz against 2.29 MHz, band 9), short of the 50 times that keeps the filter second order.

Cause
-----

The varactor channels add 0.2 to 0.4 pF to the 0.29 pF decoupling capacitor, and the wcs resistor corner raises the 2 kohm resistor by 9 %.

Fix
---

The decoupling resistor is 1.6 kohm. The ripple at the port rises with the pole, and stays under its limit.
