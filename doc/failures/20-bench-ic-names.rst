=================================
Start condition on a missing node
=================================

:Block: benches

ngspice warned that the start condition named a non-existent node, and the oscillator did not start.

Cause
-----

The deck named the tank as xvco.outp, but the tank nodes are at the top level of that deck.

Fix
---

The start conditions name the nodes where they are. ngspice only warns about this, so the bench logs are read for that warning.
