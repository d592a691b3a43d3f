===================================
Sweep control voltage off its level
===================================

:Block: benches

With the loop filter on vctrl and the level fed through 100 kohm, the VCO sweep held vctrl about 6 mV above the level it was given, and the offset decayed over microseconds.

Cause
-----

As the oscillation builds up, the varactors' mean channel charge changes. That charge comes from C2 and the tuning node capacitor, and through R1 from C1, and the high source impedance that stands in for the pump returns it only slowly.

Fix
---

Every sweep window reads the mean vctrl at the port, and the tuning curves use that level rather than the one that was set.
