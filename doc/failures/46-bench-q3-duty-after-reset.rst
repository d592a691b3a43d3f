===================================
Negative q3 duty in prescaler bench
===================================

:Block: benches

Once the counter reset to 1111, the prescaler bench printed a q3 duty cycle of -50.6 %.

Cause
-----

The bench took the third fall and the third rise of q3. With q3 high out of reset, the first fall comes before the first rise, so the third fall came before the third rise.

Fix
---

The fall is taken as the first one after the third rise. The bench now reads 49.4 % at the typical corner.
