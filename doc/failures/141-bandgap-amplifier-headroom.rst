=========================================
Reference amplifier out of headroom cold
=========================================

:Block: bandgap

With the amplifier's inputs on the core nodes, the output read 773.7 mV at
ss, -40 C and 1.14 V against 786.2 mV at 1.26 V, 12 mV of line
(by hand, op at the crossing, on the first core).

Cause
-----

The core nodes sit at 0.85 V at -40 C. The NMOS pair's sources then stood
at 0.46 V while its output drain is the mirror gate, about 0.60 V, so the
pair had 0.14 V across it against a Vdsat of 0.16 V. Its gain fell to 4 at
ss and 10 at tt, and the core's nodes stood 3 mV apart, which the
delta-VBE gain put on the output four times over. The kit's lv NMOS has an
intrinsic gain of only 30 to 60 at 1 uA, so a longer input did not help.

Fix
---

The amplifier takes taps at 0.8 of each node on the R2 resistors, which
gives the pair 0.13 V more, and its inputs are wide to hold the
offset, now 1.25 times more at the output. The bench by hand at the same
crossing on commit ef9ccf1 reads 785.3 mV at 1.14 V and a line of 0.71 mV.
