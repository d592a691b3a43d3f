=======================================
Tail noise lost its sign in the budget
=======================================

:Block: benches

The first typical budget read the device noise as the difference of the currents into the two held tank nodes, v(outp, outn) over the hold resistor. The tail path (tail, its diode and the bias block) showed the same flicker density over both halves of the cycle and none where the tank nodes cross, and its flicker term came out of the ISF's small common-mode part alone.

Cause
-----

The pair steers the tail current into outn for one half of the cycle and into outp for the other, so its share of the difference changes sign each half cycle. ``.noise`` gives densities without sign, and the budget took both halves with the same sign against the outp ISF.

Fix
---

The held-tank deck runs two noise analyses, one on v(outp) and one on v(outn), and the budget takes each device's current into outp with the outp ISF and into outn with the same ISF half a cycle later. The two node terms of a device are added with the relative sign that gives the larger result. At typical the tail path's share of the jitter rose from 2.7 to 14 % and the jitter from 0.357 to 0.376 ps.
