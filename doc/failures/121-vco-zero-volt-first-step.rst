=====================================================
VCO curve at 0 V stopped at its first step at ss cold
=====================================================

:Block: vco_core

At ss devices, 1.14 V and -40 C with typical passives (crossing ss_cold) the ``blocks`` bench of ``make crossings`` on commit 67ff12b stopped at the settled run of the close-spaced curves at vctrl 0 V, with "Timestep too small" at 50 fs on node xvco.xcore.tune, so the crossing had no bandwidth, phase margin or lock time. ``python3 scripts/vcoruns.py blocks --corner ss_cold`` on commit 3ae80bd, with the bank's extracted view, stopped in the same run (codes 14 to 16, primed at 0.62 V). The same curve ran at ss_cold_wcs and at every other crossing and corner.

Cause
-----

The operating point of the failing run is sound: source stepping converges, tune sits 1.2 uV above vctrl, and every core node holds its snapshot value. Newton fails at ngspice's first time step alone, a hundredth of the deck's 5 ps tstep. The same deck, unchanged otherwise, ran with first steps of 10, 20, 30, 40, 60, 100 and 200 fs, and ran at -1 mV and +10 mV of vctrl, but not at +1 mV. With the low varactor gates started at exactly bias_lo instead of their snapshot means (2 mV apart) it also ran. The circuit is not at fault. The start lands on a point where ngspice's first step cannot converge.

Attempts
--------

1. Solver options on the failing run, each alone: gmin stepping in place of source stepping, the default solver in place of KLU, Gear integration, itl4 = 100, abstol = 1e-10, vntol = 1e-5, chgtol = 1e-15, trtol = 1, rshunt = 1e12 and gmin = 1e-11. Every one stopped at 50 fs on tune.
2. The varactor gates left to the operating point, as tune is. The run at 0 V went through, but the settled run at 0.35 V read 0.07 to 0.09 MHz lower on all three codes than with the gates set, because the gates' rectified mean then settles over their 4 ns time constant inside the read window. It would have moved every settled run at every corner, so it was not kept.
3. Another first step. The failing run went through with every other first step tried, and first steps of 20 to 100 fs read the same frequencies within 0.02 MHz on the first code and 0.0005 MHz on the other two.

Fix
---

A settled start that ngspice stops within its first picosecond is run once more with a first step of 20 fs (``tfirst`` of ``vco_sweep.sp``, ``settled.first_step_failed``). Any other failure still fails the bench. On commit 5c73f2f the VCO part alone (``vcoruns.py blocks --corner ss_cold``, 203 s of CPU) ran through, with the run at 0 V retried once, and gave Kvco of 106.4 and 105.0 MHz/V and vctrl at 4.0 GHz of 0.476 and 0.592 V for bands 15 and 16. The whole bench (``python3 scripts/blocks.py blocks --corner ss_cold``, 493 s of CPU) then gave a bandwidth of 2.24 MHz in both bands, a least phase margin of 57.8 deg, a decoupling pole 74.9 times the bandwidth, a reference spur of -92.9 dBc and a model lock time of 9.24 us. Both runs read the curves in the chip's state of failure note 120.
