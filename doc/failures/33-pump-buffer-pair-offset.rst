====================================
Dummy buffer offset with small pairs
====================================

:Block: pump

With the dummy buffer's input pairs at 8 and 24 um2, the 20 mismatch samples gave static phase errors of up to 49 ps at typical, and 4 of 60 runs were over 40 ps.

Cause
-----

The offset of the smaller pairs sets the dummy branch away from vctrl, and the difference becomes charge sharing on the cell output nodes at every switch event. The three worst samples were the same at every control voltage.

Fix
---

The pairs are 24 and 72 um2, three times the smaller ones. The worst sample at 0.80 V moved from -48.9 to -32.1 ps, against -24.5 ps with the first 64 and 192 um2 pairs, which held four times the gate charge on vctrl.
