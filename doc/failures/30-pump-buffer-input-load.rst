====================================
Dummy buffer inputs loading the pump
====================================

:Block: pump

The PFD and pump bench gave 0.43 to 0.75 of the static pump current as charge per cycle per unit offset. With vctrl held by a source, the same pump gave 0.98 to 1.0.

Cause
-----

The input pairs of the two dummy-branch OTAs put 256 um2 of gate on vctrl, 1.06 pF at 100 MHz. The charge that lands on them stays inside the pump and reaches the filter only through R1, over tens of nanoseconds, so the filter saw a fraction of each pulse.

Fix
---

The input pairs are 24 and 72 um2, three eighths of their first size, and the pump's vctrl pin shows 0.50 pF at 100 MHz. They are not smaller because of their offset (see the failure on the buffer pairs' offset). The pump gain with the filter is still short of 0.9, for the reason given in the failure on control voltage ripple.
