=====================================================
Window monitor deck stopped with a timestep too small
=====================================================

:Block: benches (vmon deck)

At 1.14 and 1.26 V the first window monitor deck stopped with "timestep too small" at node clk, at 115 ns and 67 ns, and 15 and 13 of 20 mismatch samples found no threshold.

Cause
-----

The clock came from a pulse source through 50 ohm onto a few fF, a node hundreds of times stiffer than the steps of up to 1 ns between edges. Trapezoidal integration rang on it, and when a comparator decided the ringing left no step that met the error limit. A stdcell buffer or gate in the clock path rang in the same way, and the runs failed with and without KLU. The step levels of the sweep, 20 mV beyond each tap, did not reach the thresholds of samples further out, and the readings depended on the step size: with steps of up to 250 ps the lower comparator decided wrongly near its threshold.

Fix
---

The clock reaches the monitor through 1 kohm onto 50 fF of clock wire, and the pause between the upper and lower windows comes from two pulse sources in series. The sweep runs through 40 mV either side of every tap, the time constant of each input filter is read from an AC run first, and the largest step is 100 ps, where the thresholds agree with runs at 20 ps within 0.2 mV.
