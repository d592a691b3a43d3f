=====================================
Kick response hidden in the VCO creep
=====================================

:Block: benches

In the first full kick run at typical, the phase steps read from the crossings depended on the fit. With a drift polynomial of degree 4 the kicks of twice the charge gave only 0.70 to 0.75 times the response expected of a linear tank, and single steps moved by up to 60 fs when the crossings left out after each kick went from 5 to 6.

Cause
-----

The tank frequency still creeps after the start (the tail gate and the tank's common mode settle with a time constant of about 7 ns), so the crossing times over the 55 ns run are not a low-order polynomial in the cycle count. The part of the creep that the polynomial missed was taken up by the kick steps.

Fix
---

The drift is a Legendre series of degree 8 in the cycle count. The fit residual fell from 5.6 to 0.5 fs, the linearity check reads 0.96 to 0.99, and degrees 6 to 10 agree to within 18 fs on every step and to 0.3 % on the ISF rms.
