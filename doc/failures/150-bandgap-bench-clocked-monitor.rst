=======================================================
Reference start-up runs with the monitor clocked
=======================================================

:Block: bandgap (bench)

With the window monitor as the reference's load and clocked at 125 MHz through the start-up runs, the slow supply ramp at fast stopped at both supplies with a timestep too small in the reference's pnpMPA 1.3 us after the ramp's end, and each corner's bench took 818 to 873 s of CPU, 14 minutes of one core (``signoff sim`` of the ``bandgap`` bench on commit 7e6691f).

Cause
-----

The clocked comparators set the time step for the whole run, some 10 us from en and a 100 us ramp, while the start-up is the ladder and its tap filters following the reference's current. The step control near the pnpMPA's turn-on at -40 C then failed in the slow ramp.

Fix
---

The start-up runs hold the monitor's clock high, in precharge, with the monitor otherwise in place. At tt the start-ups read 6.11 and 5.94 us from en at 1.14 and 1.26 V against 6.14 and 5.96 us clocked, the slow ramp gives its figure at fast, and each corner takes about 45 s of CPU (``signoff sim`` of the ``bandgap`` bench at tt, slow and fast on the tree of commit 7611bfb). The operating-point runs, which the mismatch samples judge, keep the monitor clocked.
