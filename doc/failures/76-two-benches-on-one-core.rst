====================================================
Two ngspice processes of one bench on a two-core run
====================================================

:Block: benches (bench runner)

In the check pinned to two cores the ``loop`` bench's ngspice runs took 21.2 minutes of one core at tt, over the 20 a corner, and its preset sweep read 95 s where the same run took 62 s in the ``blocks`` bench of the same check.

Cause
-----

signoff gives every bench a core of its own, and the bench runner ran the close-spaced curves, the settling run beside the probes and other independent runs two at a time. With two benches at once on two cores, four ngspice processes time-shared the cores, and each run's CPU time grew by up to a factor of two.

Fix
---

The bench runner runs a bench's ngspice processes one at a time on a machine of two cores or fewer, and two at a time above that, so the results and their order do not change. Run so with ``signoff sim`` pinned to two cores, the ``loop`` bench at tt took 13.4 minutes of one core in all, with every figure as in the check. A check pinned to two cores has not been run with the change yet, so the case stands in the pending list.
