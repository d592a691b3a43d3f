===================
Peaked tuning curve
===================

:Block: vco_core

One varactor group gave a Kvco spread of about 2.3 over the bands reaching 4.0 GHz, with the C-V step off the window's centre.

Cause
-----

A single inversion-mode varactor has a C-V step narrower than the 0.45 V window.

Fix
---

Two varactor groups with gate biases 0.2 V apart, each a reference plus a replica Vgs so that the steps follow the threshold. The spread is 1.26.
