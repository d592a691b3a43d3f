========================================================
VCO runs on the bank's extracted netlist 40 times slower
========================================================

:Block: bank, extracted view in the VCO benches

A 32-code VCO sweep at 0.35 V on Magic's bank netlist ran for over 22 minutes of CPU at tt against about 3.3 on the schematic. A 5 ns VCO run took 411 s against 10 s.

Cause
-----

Magic's netlist holds 3293 capacitors, 2399 of them under 0.1 fF, many on the middle nodes of the four-segment leak resistors and between the switch fingers. These tiny couplings on high-impedance nodes make the transient take very small steps. Merging the resistor chains and the fingers alone, with every capacitor kept, still took 206 s.

Fix
---

scripts/bank_reduce.py merges each resistor chain and each transistor's fingers as LVS does, and lumps couplings under 0.1 fF to ground, half at each end. It keeps 902.6 of Magic's 936.3 fF. The 5 ns run took 15.5 s and read 3.9048 GHz, against 3.9049 GHz on Magic's full netlist. The reduced netlist is meant for the configuration's extracted key, which signoff accepts when it matches the schematic and holds at least half of Magic's capacitance.
