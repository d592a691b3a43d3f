==================================
Continued loop runs set up at 27 C
==================================

:Block: benches (loop)

The transistor runs of the ``loop`` bench continue the second probe from ngspice snapshots (`snsave` and `snload`), so the 40 ns lead is not simulated three times. At the slow corner the first continued run read 174 mW in its first step, where the probe it continued drew about 7 mW.

Cause
-----

`snload` sets every device up at 27 C before it reads the circuit's temperature, and restores that temperature only with the snapshot's state, so the devices of the continued run kept their 27 C parameters at 125 C.

Fix
---

The continuation deck alters a model parameter to its own value (`altermod cmim_core tnom = 27`) once the snapshot is loaded, which sets every device up again at the circuit's temperature. The slow corner's continued runs then join their probe with the same values at the joining time point, which the bench checks for every waveform it reads.
