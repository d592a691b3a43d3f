=====================================
Lock on a phase history across a step
=====================================

:Block: logic

After a confirmation step from a rail, lock rose 1.6 us after the step and fell about 0.4 us later in some of the unequal-reach cases. The phase settled to 10 ps only 1.9 to 3.2 us after the step.

Cause
-----

The movement rule summed four windows that began before the step, while vctrl was at a rail and the phase was slipping. The wait after the release (1.56 us at most) was also too short for a loop that starts from a rail with a large phase error.

Fix
---

A confirmation step clears the window count, so lock needs four fresh windows, and it starts a longer wait of 424 cycles (3.39 us) that covers the slowest settling found after a step (3.19 us, slow corner). The same wait follows the return of a lost reference.
