=================================
Reference second operating state
=================================

:Block: bandgap

A first version with 10 uA branches and 1.6 times the amplifier current,
built to lower the output's mismatch sigma, read 1091 mV at fast and
1.14 V in its operating point.

Cause
-----

The amplifier's tail is a copy of the core current. With the mirror gates
near 0.3 V the tail drew several times its current, the input pair and its
load sat in triode, and the output side could not lift the gates, so a
second state with every branch far over its current held.

Fix
---

The amplifier's bias unit has 39 kohm of rppd in its source, which bounds
the tail current when the gates are low. The operating point, started from
that state and from one with the gates near vdd and the core at 0.3 V,
returns to the reference's point at tt, at ff and -40 C at 1.14 and
1.26 V, at ss and -40 C, at ss and 125 C and at ff and 125 C (by hand, on
the same core before the NMOS kick was added).
