==============================
Reset pulse longer than needed
==============================

:Block: pfd

The reset pulse was 456 ps at the slow corner, while each steering switch reaches 90 % of its current 77 to 80 ps after the PFD outputs cross mid-supply. The pump's share of the jitter variance was 48 to 84 %.

Cause
-----

Four delay inverters were chosen when the up and down currents were 6 % apart, to keep a wide mismatch spread from the reset pulse. The current mismatch times the pulse width then set the static phase error, and two inverters gave 36.8 ps at ss devices with bcs passives, too close to the 40 ps limit.

Fix
---

The reset pulse is sized to at least four times the slowest switch's 90 % time at slow, which ammeters in the switches read as 74 to 89 ps at 0.575 V, so 356 ps. Two inverters give 367 ps at slow, 261 ps at tt and 190 ps at fast, now that the servo matches the currents. The least pump gain near lock over tt, slow and fast is 0.910, at fast and 0.35 V.
