==========================================
Probe started with the PFD's up output set
==========================================

:Block: loop bench

At the slow corner the whole-PLL probe ran 16.8 MHz above the VCO sweep at the same band and vctrl, and moved the transistor run's start from 0.626 to 0.478 V. Its waveform showed vctrl at 0.835 V from 4 ns on, although the bench held it at 0.626 V.

Cause
-----

The loop deck held preset low from the start, so nothing reset the PFD. At ss the operating point leaves the up flip-flop set (at tt and ff both are clear), and with the reference held low no feedback edge clears it before release, so the pump sourced its full current into vctrl against the start hold for the whole lead. The control logic holds preset, which resets the PFD, until release.

Fix
---

The loop deck drives preset high for the operating point and the first 0.2 ns, which clears both flip-flops, as the control logic's preset does, and moves czero by well under 1 mV.
