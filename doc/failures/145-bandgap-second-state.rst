=================================
Reference second operating state
=================================

:Block: bandgap

A variant with twice the core current (R1 and R2 in two parallel strings)
and 1.6 times the amplifier current, tried to lower the output's mismatch
sigma, read 1091 mV at fast and 1.14 V in its operating point.

Cause
-----

The amplifier's tail is a copy of the core current. With the mirror gates
near 0.3 V the tail draws several times its current, the input pair and
its load sit in triode, and the output side cannot lift the gates, so a
second state with every branch far over its current holds. The built
design's operating point was run from that state as a starting guess at
-40, 27 and 125 C and returned to 785 mV each time.

Fix
---

The variant was dropped, and the mismatch sigma remains an open item.
