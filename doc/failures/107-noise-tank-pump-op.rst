===============================================
Tank noise deck without operating point at fast
===============================================

:Block: benches (noise)

With the idle pump in place of the 0.3 pF estimate on vctrl, the ``noise`` bench at fast (``signoff sim signoff/sevtank.toml noise --corner fast``) stopped in ``noise_tank.sp``: the operating point failed with a timestep too small, and the bench gave no jitter or phase noise at fast. The same deck ran at tt and slow.

Cause
-----

The deck went to source stepping at once, because gmin stepping had failed with both tank nodes held through 1 ohm. The pump's servo needs gmin stepping ahead of source stepping, as in ``pfdcp.sp``.

Fix
---

The deck skips plain Newton only (``.option noopiter``). Its tail analysis then found the operating point at fast with the bench's parameters of the failed run (code 17, vctrl 0.517 V, tank at 0.725 V, tail at 0.294 V), and at tt and slow (by hand, ``scripts/spicerun.py``). The ``noise`` bench at fast then ran through and read 0.341 ps.
