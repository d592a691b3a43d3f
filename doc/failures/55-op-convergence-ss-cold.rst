===============================
No operating point at ss, -40 C
===============================

:Block: pfdcp and pump preset benches

At the crossing of ss devices, 1.14 V and -40 C, the pfdcp bench at 0.35 V and the pump preset bench stopped at the first time point (timestep too small, at a PFD flip-flop node and at the VCO tuning node).

Cause
-----

The operating point solver failed to converge; with a source-stepping start the same pfdcp deck ran and gave 3.47 ps and a gain ratio of 0.937, so the circuit itself works there.

Fix
---

Both decks give every node 1 Tohm to ground (rshunt), which adds 1 pA a volt, far below the currents they read. Both benches then run at that crossing.
