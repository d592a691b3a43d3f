=========================================
Close-spaced curves read in the VCO creep
=========================================

:Block: benches (vco, blocks, noise, loop)

After a plain start the VCO's frequency at a fixed vctrl kept rising for the whole run. At tt, band 13 and 0.575 V, it read 4.0012 GHz 2 ns after the start, 4.0073 GHz at 24 ns and 4.0076 GHz at 30 ns, where a run started from settled core voltages holds 4.0080 GHz. The close-spaced curves were read from 24 ns on, so every point sat 0.3 to 0.7 MHz low, and every VCO and whole-PLL run carried a lead of 24 to 40 ns that took about half of the CPU time of the check.

Cause
-----

Two parts of the oscillator settle slowly. The tail gate takes a kick through the tail's gate-drain capacitance while the swing builds up and returns through the 8 MHz gate filter (20 ns). The varactors' internal charge nodes of the device model move by up to 0.16 V with a time constant of about 7 to 12 ns. ngspice can't set a device's internal node from `.ic` (it ignores them as non-existent), so a start from the operating point always begins with both far off.

Fix
---

Each bench primes once at its band with a 30 ns run and takes the mean of every internal node of the VCO core over its last 2 ns. The runs that follow start from those voltages through `.ic` (the tuning node is left to follow vctrl) and read their first code 4 ns after the start. With the nodes set, the varactor charge follows within 2 ns and the frequency at fixed vctrl stays within 0.05 MHz of settled from 3 ns on. Priming runs of 12 and 22 ns left the settled runs 1.1 and 0.25 MHz low, and a snapshot taken at code 31 left 0.3 to 0.4 MHz at code 13, so the priming run uses the bench's own band. With the core clamped, gmin stepping failed after several seconds in every operating point and source stepping found it, so settled runs skip gmin stepping (`.option gminsteps=0`).

At tt the curves moved as the creep predicts (``blocks`` bench by ``signoff sim``, old code against new). vctrl at 4.0 GHz went from 0.5071 to 0.5034 V in band 13 and from 0.6740 to 0.6695 V in band 14, and Kvco from 108.66 to 110.60 and from 97.77 to 96.79 MHz/V. The least bandwidth went from 2.332 to 2.313 MHz, the least phase margin from 58.2 to 57.9 degrees, and the model's lock time from 11.67 to 11.70 us.

The first version of the settled start kept the decks' fixed tank start of 0.70 and 0.66 V. At tt, where the tank's running common mode is 0.689 V, that served. At slow the common mode is 0.633 V, and with the tail node clamped at its running mean the settled run of band 8 at 0.55 V read 2.2 MHz high 5 ns in and was still 0.8 MHz high at 15 ns, where a plain run had settled to within 0.05 MHz by 14 ns. Started without the tail node's clamp it read 1.2 MHz high at 3 ns. The snapshot now holds the tank's common mode as well, and the settled start puts outp and outn 20 mV either side of it. The same run then read 0.3 MHz high at 3 ns and 0.1 MHz at 5 ns, and at tt it is unchanged (runs by hand at slow and tt).
