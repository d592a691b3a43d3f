=======================================
Band frequency depended on code history
=======================================

:Block: bank

A band's frequency depended on the codes before it and crept for about 100 ns after a switch turned off.

Cause
-----

The switch's channel charge kicked the floating switch nodes negative at turn-off, and the rectified swing pulled them back up slowly.

Fix
---

Each switch node has a 4 um pull-down gated by its bit and 100 kohm in rhigh to vss, at a cost of about 4 % more tank loss.
