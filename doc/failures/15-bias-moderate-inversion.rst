=====================================
Beta multiplier out of weak inversion
=====================================

:Block: bias

The current was 58 % above Vt ln 8 / Rb, and Icp R spread 1.19:1.

Cause
-----

At W/L of 40 the multiplier pair ran in moderate inversion.

Fix
---

W/L of 640 and a lower Rb. gm/Id times n Vt is now 0.80 to 0.94.
