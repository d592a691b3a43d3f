===============================================
Tank noise deck without operating point at fast
===============================================

:Block: benches (noise)

With the idle pump in place of the 0.3 pF estimate on vctrl, the ``noise`` bench at fast (``signoff sim signoff/sevtank.toml noise --corner fast``) stopped in ``noise_tank.sp``: the operating point failed with a timestep too small, and the bench gave no jitter or phase noise at fast. The same deck ran at tt and slow.

Cause
-----

Not yet found. The deck skips gmin stepping because it fails with both tank nodes held through 1 ohm, while the pump's servo needed gmin stepping ahead of source stepping in ``pfdcp.sp``. The two needs probably conflict at fast.

Fix
---

Open. The deck is unchanged since the run, and the fast figures are still to be read.
