=========================================
VCO sweep and whole-PLL probe 6 MHz apart
=========================================

:Block: benches

At the typical corner, with band 14 and vctrl set to 0.575 V, the VCO sweep read 5.7 MHz above the whole PLL with the reference held low, both read over the same window from 10 to 20 ns.

Cause
-----

The two decks started the tank differently. The loop deck forces the tank nodes to 0.65 and 0.55 V, a common mode about 80 mV below the running one, so the operating point charges the coupling capacitors of the varactor gates, the divider and the buffer at the wrong level, and they take tens of nanoseconds to recover. The loads were not the cause. With the loop deck's start condition the sweep read 1.1 MHz below the probe at a vctrl 11 mV lower, which is within 0.1 MHz at the same vctrl. The size of the kick alone made no difference (10 and 40 mV at the same common mode agreed within 0.2 MHz at the fast corner).

Fix
---

The sweep and the chain deck start the tank at 0.70 and 0.66 V, near the running common mode. A probe that sets a start voltage for the sweep's curves must start the tank the same way.
