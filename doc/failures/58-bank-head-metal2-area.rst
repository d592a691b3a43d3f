=====================================
Resistor heads under the Metal2 area
=====================================

:Block: bank

Magic's DRC reported 42 errors "Metal2 minimum area < 0.144 (M2.d)" in every unit, two for each resistor head.

Cause
-----

The Metal2 pad that the rhigh generator draws on a head is 0.36 um by 0.37 um, so it holds 0.13 um2 when no wire joins it. Every head of the folded leak resistors except the node ends is joined on Metal1 only.

Fix
---

Every head gets a Metal2 patch of 0.36 um by 0.6 um in the unit cell.
