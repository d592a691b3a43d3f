======================================
Transistor run started off its voltage
======================================

:Block: loop bench

The unstepped 12-cycle transistor run drifted -118, -51 and -168 ps at tt, slow and fast, and a whole-PLL run at tt with the reference held low read vctrl at 0.646 V 2 ns after a start at 0.622 V.

Cause
-----

As the tank starts, the varactor channels take charge from vctrl, which only C2 holds, with C1 behind R1. The probe then read the frequency about 25 mV off the start voltage, and the oscillator's amplitude and bias were still settling when the reference started.

Fix
---

The loop deck holds vctrl at the start voltage through a transmission gate of kit devices until 2 ns before the divider is freed, the lead is 40 ns, and the probe reads the frequency over the last 8 ns of the lead. The tank starts from the same kick as the VCO sweep.
