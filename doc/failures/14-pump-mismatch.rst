============================================
Up and down currents set by one small device
============================================

:Block: pump

Mismatch samples spread the up to down current ratio widely.

Cause
-----

The NMOS copy that feeds the PMOS reference was a 4 um2 device in weak inversion, about 6 % sigma.

Fix
---

That copy is now a whole 62.5 uA unit, at a cost of about 45 uW. The PFD widths were doubled.
