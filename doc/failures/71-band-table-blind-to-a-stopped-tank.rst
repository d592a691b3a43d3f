========================================
Band table blind to a stopped oscillator
========================================

:Block: benches (every VCO run)

At ss devices, -40 C and 1.14 V the VCO does not sustain oscillation at the top codes, yet the 32-code sweep gave each of them a frequency and `make crossings` reported coverage and overlap as held. In the crossing's table run at 0.35 V the differential swing of code 31 fell from 0.399 to 0.372 V across its 1.3 ns read window (10.5 % a ns), code 30 by 5.1 % a ns and code 29 by 2.2 % a ns.

Cause
-----

The frequency of a tank that has stopped is still the frequency of its ringing, which lasts tens of nanoseconds after the code that stopped it. A measurement that reads only zero crossings can't tell the two apart.

Fix
---

Every VCO run that reads a band's frequency now reads the differential amplitude (half of the peak-to-peak) in each half of the code's read window. A code fails when the amplitude is under 0.25 V or falls by more than 2 % a ns, and the run stops with an error that names the code, the voltage and both amplitudes, and gives no frequency. The rows that read the band table therefore fail at such a corner. Codes that run fall by at most 0.3 % a ns in their read windows at tt, and the least amplitude of the sign-off corners is printed by the ``vco`` bench as swing_min_v. A known-answer test holds a ringing that decays with a 16 ns time constant against a sustained tone of the same frequency.
