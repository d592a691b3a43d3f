=============================================
Via stack on a resistor head refused by Magic
=============================================

:Block: bank

The first unit cell had 20 errors in Magic's DRC, all "This layer can't abut or partially overlap between subcells", where a Metal1 to Metal5 via stack was placed on the node end of each leak resistor.

Cause
-----

The kit's rhigh generator already draws Via1 and a Metal2 pad on each head. The stack brought a second Via1 from another subcell, which overlapped the first without matching it.

Fix
---

The node ends are reached from Metal3 with a Via2 only, which lands on the resistor's own Metal2 pad.
