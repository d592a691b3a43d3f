==================================================
Close-spaced curves read during the start-up creep
==================================================

:Block: VCO runs of the blocks and loop benches

The whole PLL ran 2.08 MHz above the close-spaced curve at tt and 1.48 MHz at fast, at the same band and vctrl.

Cause
-----

After the start the tail gate, the tank's common mode and the amplitude settle with a time constant of about 7 ns at typical, and the frequency rises by 2.5 MHz from 12 ns on (a 40 ns run of the VCO on its loads at tt, band 15). The curves were read from 10 to 16 ns, the probe from 32 to 40 ns.

Fix
---

The close-spaced runs read from 24 ns on, more than three time constants after the start.
