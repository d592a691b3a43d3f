===================================
VCO top codes dead at ss and -40 C
===================================

:Block: vco_core

At ss devices, 1.14 V and -40 C the oscillation of codes 29 to 31 decayed in the band table at 0.35 V (2.2 to 10.5 % a ns), and with wcs passives at the same point it decayed from code 20 on.

Cause
-----

The NMOS Vgs and the PMOS Vsg of the DC-coupled pairs took all but 17 mV of the supply there, so the tail sat in deep triode at 0.5 mA instead of about 3 mA. An operating point and AC run of the VCO on its loads (testbench ``vco_startup.sp``) gave a start-up margin at code 31 and 0.35 V of 0.92 (typical passives) and 0.85 (wcs passives), and the margin fell below 1 at the codes that had stopped. The margin is the core's negative conductance over the coil and bank loss at the resonance, with the varactor, gate bias and load losses taken off the core.

Fix
---

The NMOS gates are coupled through 1.35 pF and biased from a replica of the pair over a resistor share of vdd, which holds the tail at 0.16 to 0.25 V. The tail mirror went from x60 to x80 and the PMOS pair from 100 um to 150 um, and the fixed capacitor was reduced from 0.74 to 0.64 pF to keep the bands in place. The least margin over the corners and crossings is now 2.17 (slow, code 31, 0.35 V), and 2.61 at ss, -40 C with wcs passives, where every code runs with at least 0.75 V of swing. The oscillator is now limited by its tail current rather than by the supply, so its frequency pushing by the tail current is 1.5 to 2.3 times higher, and with the larger mirror the free-running phase noise at 1 MHz is 5.5 to 10 dB worse (jitter 0.72 to 0.94 ps rms).
