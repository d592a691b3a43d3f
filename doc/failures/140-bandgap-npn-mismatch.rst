=====================================
Reference core on the npn13G2 spread
=====================================

:Block: bandgap

The core was first planned on the kit's ``npn13G2``, the device whose VBE at
-40 C leaves the most headroom at 1.14 V.

Cause
-----

The kit's mismatch library gives every ``npn13G2`` instance a 10 % sigma on
its area, whatever its Nx, so each device carries about 2.6 mV of VBE sigma
at 27 C (3.0 mV over 40 devices at 10 uA, by hand at tt). The delta-VBE term
reaches the output with a gain of 3 to 5, and the single device of the
delta-VBE pair reaches it with that gain plus the VBE share. With 8 devices
against 56 the output sigma works out at about 5.5 mV, and it falls only as
the square root of the device count, so the 2.5 mV budget needs several
hundred devices.

Fix
---

The core uses ``pnpMPA``, 1 against 24 units, whose kit model has no
mismatch. The mismatch samples therefore hold no BJT term, which the
datasheet states beside the sigma. The npn13G2's stated VBE range (0.65 to
0.96 V) also fails below 40 uA at 125 C, which the many devices would need.
