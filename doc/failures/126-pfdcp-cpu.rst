=======================================
PFD and pump bench over its CPU share
=======================================

:Block: benches (``pfdcp``, ``pfdcp_gain``)

The ``pfdcp`` bench ran 69 times in the sign-off, three corners at three vctrl and 20 mismatch samples at three vctrl at tt, for 31.7 minutes of CPU in the two-core run of commit 67ff12b. Every run simulated the gain at 25 and 100 ps, though only the nine nominal runs feed the pump_gain row.

Cause
-----

One run at tt and 0.575 V on commit 3ae80bd (by hand, 48.4 s of CPU on a shared machine) spent 2.5 s parsing its two circuits, 3.7 s on the static pump's two operating points and AC run, about 3.5 s on the transient's operating point and 32.5 s in the transient itself. The transient took 2405 steps and rejected 818, with 10159 iterations, and 85 % of its time went to loading the devices. With the dummy clamps taken out of a copy of the pump the same 34 ns took 1228 steps against 1222, so the clamps make each step about 10 % dearer but do not force smaller steps.

Fix
---

The deck is split. ``pfdcp`` runs the first four cycles, which set the phase error, with chgtol at 1e-15 and the pin capacitance from one AC run. ``pfdcp_gain`` keeps the eight cycles and the gain. Both count the charge that leaves C1 through the pump. At tt, slow and fast and 0.35, 0.575 and 0.80 V the ``pfdcp`` deck reads the phase error within 0.24 ps and the reset pulse within 0.2 % of the ``pfdcp_gain`` deck. By hand at tt and 0.575 V, one run at a time, the old deck took 29.0 and 30.7 s, ``pfdcp`` 11.2 and 14.3 s and ``pfdcp_gain`` 32.9 and 34.6 s. ``signoff sim`` with two cores on commit d476dde ran the 69 ``pfdcp`` runs in 7.1 minutes and the nine ``pfdcp_gain`` runs in 2.3 minutes of wall time, about 19 minutes of CPU in all against the aim of 15.

Tried and not kept, each at the nine points unless stated:

* the default chgtol in ``pfdcp``: 0.86 ps off at tt and 0.575 V, and 3e-15 was 2.9 ps off at fast and 0.575 V;
* trtol at its default, the gear method, or a 1 ns maximum step in ``pfdcp``: the phase error within 0.4 ps but no CPU saved;
* the repeated cycle at -25 ps left out (26 ns): up to 0.40 ps off at slow and 0.80 V for a quarter less simulated time;
* twenty fixed gmin steps for the operating points, half the iterations of the dynamic stepping: no operating point at ss_cold and 0.35 V (``pfdcp``) or at ss_cold_wcs and 0.80 V (``pfdcp_gain``);
* chgtol at 3e-16 in ``pfdcp_gain``: the gain at 25 ps 6 % high at slow and 0.80 V, with no CPU saved.
