================================================
Pump operating point without a path to ground
================================================

:Block: pump, ``pfdcp`` and ``pump_preset`` decks

With the dummy clamps in place and the path to ground (rshunt) and node guesses taken out of both decks, the ``pfdcp`` deck still found no operating point at ss_cold_wcs, 0.35 and 0.575 V. The one-pump operating-point deck failed at the same points, and once those converged it failed at ss_cold 0.80 V and ff_wcs 0.35 and 0.575 V, each time on a singular matrix at the internal noise node (NOI) of a device held far off. The ``pump_preset`` deck gave a preset network current of 650.7 uA with preset low at tt, against a few nA expected (by hand, each).

Cause
-----

Three things had been hidden by the path to ground.

* The trim decode's NAND for cell 6 has both series devices off at the default code 00, so its middle node floats, and in preset the four steering gates' stacks do the same. A 1 Gohm resistor on that one decode node made both failing ``pfdcp`` points converge.
* The PSP model stamps its noise node with a conductance that falls with the channel charge, so in a device held far off (a pass gate that parks a cell's cascode gate, for example) it is close to zero at -40 C. KLU stopped gmin stepping on those nodes, and the default sparse solver does not.
* Without i_cp the servo's amplifier is biased from the PMOS reference, and its trim device can bias that reference in turn, so an unbiased pump has a second operating point that draws current. The pump of commit 5730786 gave 125 uA in the same deck at tt.

Fix
---

Cells 4 and 6 are decoded by pass gates that trim1 opens, with a pull-up or pull-down while trim1 is low, so the decode holds no series stack, and a minimum keeper holds each steering gate's middle node during preset. The ``pfdcp`` deck uses the default solver in place of KLU, and the ``pump_preset`` deck skips plain Newton as ``pfdcp`` does, without which its operating point failed at ss_cold_wcs. The trim device's source goes to vss through a 12-finger copy of the NMOS reference, which is off without i_cp, and the unbiased pump then draws 0.05 uA at tt and at most 15.8 uA (ff_hot_low, leakage). Both decks then converge at tt, slow, fast and the five crossings, ``pfdcp`` at 0.35, 0.575 and 0.80 V, with 29 to 46 s of CPU a ``pfdcp`` run against 26 to 31 s with KLU and the path to ground.
