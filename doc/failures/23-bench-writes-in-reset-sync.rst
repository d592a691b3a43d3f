===============================
Register writes after release
===============================

:Block: logic bench

The band override cases wrote BAND_OVR and CTRL on the first edges after rst_n rose, and the search ran on band 16 as if no override had been set.

Cause
-----

The reset synchroniser holds every register in reset for two more reference edges after rst_n rises, so those writes were lost.

Fix
---

The bench writes from the third edge after the release. Register writes are accepted from the third reference edge after rst_n rises, and the preset wait of 64 cycles leaves ample time to set the override before the search starts.
