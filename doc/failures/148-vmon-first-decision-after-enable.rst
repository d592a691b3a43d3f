=======================================
Monitor's first decision after enable
=======================================

:Block: vmon

With the monitor's enable from the control logic stopping both comparators and clearing their hold latches, a lower comparator held below with vctrl 6 mV above its falling threshold read below again after the enable (the clear run of the ``vmon`` deck by hand at tt, working tree of commit b5fc79b). Once read below, the hysteresis held it, so a fresh read could refuse a band that holds 4.0 GHz inside the window.

Cause
-----

Two faults. The preamplifiers were switched with the enable, and their outputs had not settled at the first decision. With the preamplifiers left on, the first decision after a stop still differed from a running comparator's by about 5 mV, because the kick of the previous decisions on the preamplifier outputs was missing.

Fix
---

The comparators and preamplifiers run with the bias enable, and the logic's ``mon_en`` only clears the hold latches and holds the outputs low, so the comparators keep deciding against the outer taps throughout the settling wait. The clear also keeps the latch's set input from the hold latch (failure note 149). The ``vmon`` bench's clear run checks both comparators at every corner and supply (row vmon_clear).
