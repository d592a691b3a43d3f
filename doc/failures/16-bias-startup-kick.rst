==================
Slow bias start-up
==================

:Block: bias

The bias took 0.5 to 0.8 us to start.

Cause
-----

The start-up device first fed pb into nb, and coupling raised nb by 0.15 V, which stopped the kick after pb had moved 0.2 V. A weak sense device also left the kick node at 135 mV in normal operation.

Fix
---

The kick pulls pb to vss and senses nb, and the sense device is 40 um wide. Start-up from a supply ramp takes 0.14 to 0.17 us, and the kick device carries nA once running.
