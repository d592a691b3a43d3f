========================================
Model vctrl stale between divider events
========================================

:Block: model

After the divider stopped in lock, the window assertion stayed silent, although the pump drove vctrl to a rail for half a microsecond before lock fell.

Cause
-----

The model brought vctrl up to date only at divider clocks and input changes. With the divider stopped and the pump held on, neither came.

Fix
---

The window monitor reads vctrl at every falling reference edge, so vctrl is now current at least once a cycle. The stopped-divider case counts the assertions up to the fall of lock as expected, because no window-based rule can clear lock sooner.
