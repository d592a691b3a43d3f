===========================================================
Drift row read in the creep and at one placement of 4.0 GHz
===========================================================

:Block: benches (vco)

The drift_window row read the chosen band 6.6 to 7.9 ns after a plain start, inside the VCO's creep (failure note "Close-spaced curves read in the VCO creep"), and only where 4.0 GHz fell in this corner's own band table. At fast, band 19 at 125 C, the old figure was 0.727 V where a settled run gives about 0.685 V. A band is kept by the search whenever 4.0 GHz lies within half a band step of its frequency at the preset voltage, so a die can lock anywhere in that range, and the row did not look at its ends.

Cause
-----

The bench took its drift points from one-code runs with a 5 ns lead, and its target was 4.0 GHz on the chosen band alone.

Fix
---

The chosen band is primed at each temperature. Its frequency at the preset voltage comes from two settled runs 45 mV either side, and the band step from its neighbours in the band table. The points at the other temperature extreme come from settled runs at 0 to 0.80 V and the supply. Both ends of the placement range, the preset frequency less and plus half a step, are then held against the curve at the other extreme. At fast (``vco`` bench by ``signoff sim``) the ends need 0.633 and 0.801 V at 125 C, so the worst placement leaves the window by 1.0 mV and the row is missed. It stands in the pending list with that figure until the circuit is mended.
