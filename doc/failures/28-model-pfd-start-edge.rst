======================
PFD edge at time zero
======================

:Block: model

The step testbench, started in lock, showed a down pulse of 8 ns in its first cycle.

Cause
-----

The feedback went from x to 1 at time zero. Icarus takes that as a rising edge, and the PFD set its down flip-flop.

Fix
---

The PFD sets a flip-flop only on a change from 0 to 1, so the start of a run sets nothing.
