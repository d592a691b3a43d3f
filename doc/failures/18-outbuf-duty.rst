=========================
Output duty cycle of 68 %
=========================

:Block: outbuf

At typical the first chain gave 68 % duty and a low level of 0.3 V, and a fanout-2 chain dropped pulses at the slow corner and 4.4 GHz.

Cause
-----

The stages were too weak for 4 GHz, and the self-bias of each converter did not correct the chain's own skew.

Fix
---

Stronger stages at a fanout of 1.7, a larger CML swing, and the converter's bias resistor taken from the output, which forms a slow loop that holds the mean of out at mid-supply.
