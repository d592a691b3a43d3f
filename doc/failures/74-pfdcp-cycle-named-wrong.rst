=============================================
Static phase error deck named the wrong cycle
=============================================

:Block: benches (pfdcp)

The deck's comment said that the second cycle of each pair of offset cycles is measured, after the dummy branch has taken up the step. The charge windows (10 to 18 ns, 26 to 34, 42 to 50 and 58 to 66 ns) hold the first cycle of each pair, and the eighth cycle ran after the last window for nothing.

Cause
-----

The windows were placed by the reference edges of cycles 1, 3, 5 and 7, and the comment was written for the pairs.

Fix
---

The comment now names the cycles that the windows hold, and the run ends after the last window. The windows stay where they were, so the static phase error and pump gain read the same cycles as every earlier run. Reading the second cycle of each pair would move both figures and is left to the pump's rework at the crossings. The same rework of the deck put the static-current pump into an operating point of its own circuit, uses KLU and source stepping, and reads the 25 ps gain within 0.4 % of a 4 ps run, where the old 20 ps step read it 0.8 to 1.8 % high. The pump_gain row's worst point moved from fast at 0.35 V (0.913) to slow at 0.35 V (0.909 by hand).
