=======================================
VCO phase noise from the tail mirror
=======================================

:Block: vco_core

Once the NMOS gates were capacitor-coupled, the ``noise`` bench read a free-running phase noise at 1 MHz of -94.2, -97.2 and -93.1 dBc/Hz at tt, slow and fast, against -101.9, -108.3 and -99.0 dBc/Hz before, and a jitter of 0.954, 0.824 and 1.003 ps in the sign-off run. The tail path held 85 % of the jitter variance at tt.

Cause
-----

The tail analysis of ``noise_tank.sp`` at tt, with the tank held at 0.68 V and the tail node at 0.25 V, read 0.71 nA/rtHz into the tail node at 1 MHz. Of this, 0.37 nA came from xdiode, 0.31 and 0.22 nA from the bias block's mirror devices xm4 and xo_vco, and 0.24 nA from xpass. The x80 mirror copied the noise of its input to the tank through a 500 ohm gate resistor, which filtered nothing below 25 MHz, while the tail device itself gave 0.04 nA. The oscillator is limited by its tail current, and the ``noise`` bench measured a pushing of 1963 kHz for 50 uA at tt, so this current set the phase noise.

Fix
---

The tail gate is filtered by 2 Mohm of rhigh and 3.0 pF of MIM, a pole near 20 kHz. xpass sits ahead of the filter. A transmission gate bypasses the resistor while the new port fast is high, which the control logic's div_rst drives through reset, the preset wait, the amplitude wait and the align step. In the same tail analysis the mirror's input falls out of the list, and the filter resistor (0.10 nA) and the tail (0.045 nA) are left. The ``noise`` bench (``signoff sim``, one corner each) now reads -109.2, -112.6 and -106.5 dBc/Hz free-running at 1 MHz and 0.395, 0.495 and 0.341 ps at tt, slow and fast, with the tail path at 18.7, 6.1 and 29.8 % and the pump at 75.3, 89.1 and 63.9 % of the variance. The fast run is the one after the fix of note 107.

Below the filter's pole the resistor's noise reaches the tail in full, so the free-running phase noise rises there faster than 1/f^3. The loop's bandwidth of about 2 MHz suppresses it, and the bench's 1/f^3 corner fit now also holds a 1/f^4 part.
