==========================
Undriven outputs in Yosys
==========================

:Block: logic synthesis

After mapping to sg13g2_stdcell, check -assert reported every output of sevtank_ctrl as used but not driven.

Cause
-----

The mapped cells were instances of modules that Yosys did not know, so it could not tell their outputs from their inputs.

Fix
---

The synthesis script reads the Liberty file with read_liberty -lib before the RTL, which gives every cell its port directions. The check then passes with no problem found.
