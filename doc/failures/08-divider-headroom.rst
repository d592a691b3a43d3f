==========================================
First divider without headroom on the tank
==========================================

:Block: cml_div2

With the clock pair on the tank's 0.6 V common mode, the tail sat at about 0.05 V.

Cause
-----

Tail, clock pair and sense pair cannot stack below a 0.6 V gate with a 0.5 V threshold.

Fix
---

The clock is coupled through 100 fF cap_cmim and biased at 0.71 vdd, so the tank's common mode no longer matters.
