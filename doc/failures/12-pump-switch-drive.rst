==========================================
Steering switches starved at the crossover
==========================================

:Block: pump

The static phase error was -15 to -22 ps, and the cell output node swung 70 to 110 mV at each switch event.

Cause
-----

With rail-to-rail drive both switches of a pair were nearly off at the gate crossing.

Fix
---

The switch drivers are skewed, with a fast turn-on and a three times slower turn-off edge. Typical fell to -3.5 ps. Overlapping the switches instead split the current and gave +32 ps at the slow corner, so that was not kept.
