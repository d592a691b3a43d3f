==========================================
Loop offset drifting after the VCO's start
==========================================

:Block: vco_core, loop bench

With the capacitor-coupled NMOS gates in the VCO core, the plain transistor run of the loop at tt drifted 21.6 ps over its ten cycles (22.8 to 24.1 ps with the pump servo), over the 20 ps of the lock_drift row. Before the change it drifted 11.9 ps.

Cause
-----

The runs start from a snapshot of the core's node voltages, but the tank starts from a 20 mV swing. As the swing grows, the charge of the varactors and of the NMOS gates shifts, and it settles through the gate resistors and the vb_n replica over tens of ns. A VCO run at fixed vctrl from a settled start moved 3.4 MHz over 100 ns, of which vctrl moved 17 mV, where the first core moved under 0.1 MHz. The loop took the rest of that settling as a frequency error. Priming for 80 ns in place of 26 ns left the same motion, so it comes from the start and not from the snapshot.

Fix
---

The vb_n replica runs eight fingers at eight times the feed (130 to 280 uA), which cuts its impedance, and the loop bench holds vctrl for 14 ns of a 16 ns lead in place of 6 of 8. The drift at tt is then 9.8 ps, and the probe reads 1.03 MHz off the sweep's curve (0.07 MHz before), because the curves are read earlier in the settling. The 16 ns lead alone gave 13.6 ps, and the stiffer replica alone 22.8 ps.

With the 16 ns lead the first probe read 2.48 MHz off the sweep's curve at fast, over the 2 MHz of the probe_offset row, because the sweep reads its curves a few ns after its own settled start. The first probe is therefore read over 5 to 8 ns for the offset, as before, and over its last 3 ns for the hold level of the second probe.
