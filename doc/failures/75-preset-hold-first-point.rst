================================================
Preset hold read from whichever point came first
================================================

:Block: benches (pump_preset)

The preset hold figure is the larger deviation of vctrl from the preset divider over 200 to 260 ns. With the maximum step raised from 50 to 500 ps it moved by up to 1 %, although nothing in the circuit had changed.

Cause
-----

`meas min` and `meas max` look only at time points, and vctrl is still settling at 200 ns, so the first time point inside the window set the figure.

Fix
---

The deck also takes vctrl at 200 ns itself, so the window is read from where it opens. The hold is 0.130, 0.654 and 0.012 mV at tt, slow and fast (by hand), against its 10 mV limit. The static and idle pumps of the deck moved into an operating point of a second circuit, which gives their currents to every printed digit, and the preset run took 16 to 30 s of CPU where it took 103 to 139 s.
