==========================
Reference start-up ringing
==========================

:Block: bandgap

Once the core started from en, the output rose to 0.97 V on the ladder at
tt and 1.13 V at fast, 25 to 45 % over its point, and took 2.7 us to stay
within 4 mV (5.7 us with the first, 16 by 40 um input pair). An 8 pF
capacitor on the mirror gates cut the overshoot to 3 % at tt, but the
start-up still took 2.15 to 2.90 us over the corners (``signoff sim`` on
commit 78a05ed).

Cause
-----

The loop crossed over at 490 kHz with 47 degrees of margin at tt and 38 at
fast, against the pole of the amplifier's mirror, set by its 10 by 12.5 um
load devices, and the poles of the R2 taps, which carry the input pair's
gates. Shorter loads and smaller inputs each raised the margin by 12 to 14
degrees (loop gain by hand). More amplifier current oscillated, weaker kicks approached
from below over 3.5 to 9.6 us, and capacitance on the core's nodes rang
longer. At ss and -40 C the PMOS kick also faded above the 0.56 V that the
mirror gates need there.

Fix
---

The amplifier's load is 9.7 by 6 um, which moves its mirror pole up about
four times, and the branches carry 10 uA on four resistor strings in
parallel, which halves the taps' impedance. The 8 pF capacitor is gone and
a small stacked NMOS kick takes the gates the rest of the way at ss and
-40 C. The loop crosses over at 515 kHz with 59 degrees at tt and 748 kHz
with 50 degrees at fast, and the start-ups take 1.33 to 1.79 us over the
corners and 1.85 us at ss cold.

These start-ups were read into a bare rppd ladder of 314 kohm. With the
window monitor as the load, its ladder and tap filters take about 1.5 us
to follow the reference's current, and the output settles within 4 mV in
about 6 us (section 5.6).
