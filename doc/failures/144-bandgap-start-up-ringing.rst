==========================
Reference start-up ringing
==========================

:Block: bandgap

Once the core started from en, the output rose to 0.97 V on the ladder at
tt and 1.13 V at fast, 25 to 45 % over its point, and took 2.7 us to stay
within 4 mV (5.7 us with the first, 16 by 40 um input pair).

Cause
-----

The kick pulls the mirror gates to about 0.5 V until na passes 0.4 V. The
delta-VBE side then lags the VBE side by 16 to 19 mV for about 0.5 us, and
the amplifier drives the gates further down. The loop crosses over at
490 kHz with 47 degrees of margin at tt and 38 at fast, against poles of
the amplifier's mirror and of the R2 taps near 1 MHz. More amplifier current
oscillated, weaker kicks approached from below over 3.5 to 9.6 us, and
capacitance on the core's nodes rang longer.

Fix
---

An 8 pF capacitor from the mirror gates to vdd brings the crossover to
330 kHz with 61 degrees at tt (52 at fast) and the overshoot to 3 % at tt.
The start-up takes 2.15 to 2.90 us over the corners, still over the 2 us
target, which stays an open item.
