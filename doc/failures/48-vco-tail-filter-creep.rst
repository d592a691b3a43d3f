=====================================
VCO creep from the tail gate filter
=====================================

:Block: vco_core

With vctrl held at 0.622 V through 100 ohm and band 15 at the typical corner, the oscillator read 4.0011 GHz at 10 ns, 4.0023 GHz at 30 ns and still 4.0030 GHz at 58 ns. The whole PLL with the reference held low showed the same rise.

Cause
-----

While the oscillation builds up, the tail drain kicks gate_t through Cgd. The tail gate filter (2.5 kohm and 1.95 pF) together with the mirror diode and the tail gate put about 25 ns on the recovery, and gate_t was still 0.4 mV above its final level at 58 ns. The tail current, the swing and the frequency followed it, and the tank common mode rose by 4 mV over the run.

Fix
---

The filter capacitor is removed and the resistor is 500 ohm, which leaves a corner near 25 MHz. The kick is larger but gone within about 25 ns. In the same run the frequency reads 4.0032 GHz at 30 ns against a settled 4.0034 GHz, and the settled value is unchanged.
