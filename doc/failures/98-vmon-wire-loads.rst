==========================================
Window monitor leaf without wire estimates
==========================================

:Block: vmon

The window monitor's leaf was simulated without estimated wire loads, although every schematic leaf must carry them and every other leaf does. Its figures in the sign-off runs of commits 659db06 and 3b4acd1 were therefore read on devices and MIM capacitors alone.

Cause
-----

The leaf was written around its large capacitors (the 1 pF filters and the 0.5 pF gate capacitors), which swamp the wiring on the threshold and input nodes, and the small switching nodes of the comparators, the clock drivers and the output stages were left without wire.

Fix
---

Wire estimates were added where the wiring is comparable with the gates: 1 fF (6 um) on each StrongARM output and on the set and reset nodes ahead of each hold latch, 2 fF (12 um) on each hold latch output, 3 fF (20 um) on each comparator clock, and 1 fF on the enable and output inverters. Both sides of each comparator carry the same wire, so the offsets are not moved. The filter, tap and gate nodes keep their MIM capacitors, which are over 100 times any wire there.

The following figures were read at tt with 20 mismatch samples, before in the release run of commit 3b4acd1 and after with ``signoff sim`` of the ``vmon`` bench. The 2 uW more power is the comparators' clocks and outputs charging the wire.

======================================  ===============  ===============
Figure, worst of 1.14 and 1.26 V        Without wires    With wires
======================================  ===============  ===============
Upper threshold                         0.7628 V         0.7628 V
Lower threshold                         0.3795 V         0.3795 V
Upper threshold, mean plus 3 sigma      0.7721 V         0.7712 V
Lower threshold, mean less 3 sigma      0.3582 V         0.3586 V
Least hysteresis of any sample          8.88 mV          9.77 mV
Kick on vctrl                           0.18 mV          0.18 mV
Power at 1.26 V                         30.2 uW          32.2 uW
======================================  ===============  ===============
