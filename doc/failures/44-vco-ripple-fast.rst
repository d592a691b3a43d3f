=========================================
Kickback ripple above 2 mV at fast corner
=========================================

:Block: vco_core

With the first tuning node decoupling (290 ohm, pole at 250 MHz typical and 296 MHz fast), the ripple at the vctrl port was 1.4 mV at the typical corner but 2.2 mV at the fast corner, with C2 alone on the port.

Cause
-----

At 8 GHz the port ripple is the kickback current divided by the tuning node capacitor and again by the R and C2 divider, so for a given pole it falls only with a lower pole. The fast corner has the largest swing and the smallest resistor.

Fix
---

The resistor is 370 ohm, which puts the pole at 197 MHz typical, 165 MHz slow and 235 MHz fast, still more than 50 times the loop bandwidth.
