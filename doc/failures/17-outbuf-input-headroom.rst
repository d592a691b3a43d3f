====================================
Output buffer input without headroom
====================================

:Block: outbuf

A direct-coupled NMOS pair on the tank did not switch its tail current.

Cause
-----

The tank's common mode of 0.5 to 0.7 V leaves no room for a pair and a tail with a 0.5 V threshold.

Fix
---

The input is coupled through 96 fF cap_cmim, with the gates biased from the load midpoints.
