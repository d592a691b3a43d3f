================================================
Reference placed from a probe at another voltage
================================================

:Block: loop bench

The unstepped transistor run drifted 231 ps (tt), 118 ps (slow) and 20.3 ps (fast) over its last 10 cycles, with the first offset 282 ps at tt.

Cause
-----

The reference's first edge was placed from the first q3 rise of a probe at the sweep's voltage, scaled by the frequency error, and the runs then started at the corrected voltage. Before release the CML prescaler runs free, so the first q3 rise after release depends on the whole start-up of the tank at that hold level, and a change of 20 mV moved it by about one oscillator period.

Fix
---

A second probe runs at the corrected voltage and gives the first q3 rise. The transistor runs hold vctrl at exactly that level, so their start-up matches the second probe's, and only czero, which sets the frequency in lock behind R1, takes the secant through both probes.
