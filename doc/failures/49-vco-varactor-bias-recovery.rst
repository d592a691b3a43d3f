====================================
Varactor bias slow to recover at hot
====================================

:Block: vco_core

Once the tail gate filter was shortened, the slow corner still drifted. With vctrl held at 0.622 V and band 15 the frequency fell by 0.7 MHz between 30 and 58 ns and had not settled, while bias_hi rose from 0.940 V at 2 ns towards its operating point of 0.981 V.

Cause
-----

The run starts the tank at a common mode of 0.68 V, but at the slow corner it runs at 0.63 V. The step couples through the coupling capacitors into the varactor gates and, through the 10 kohm gate resistors, into bias_hi and bias_lo, which carry about 0.9 pF each with the gates. A bias node pulled below its level turns its replica off, so only the 160 kohm feed at about 1 uA recharges it, with a time constant of some 50 ns. The typical corner starts at its own common mode and was kicked far less.

Fix
---

The feed resistors, replicas and reference ladder are all made ten times wider, so the bias levels move by less than 10 mV and the replica currents are 10 and 20 uA. At the slow corner the frequency now reads within 0.05 MHz of its final value from 26 ns on. The bias takes 0.2 mW more.

At the typical corner the frequency of the whole PLL with the reference held low still reads 0.26 MHz below its final value at 30 ns and comes within 0.2 MHz at 34 ns. The remaining creep follows i_vco, which the bias block still moves by 0.2 mV after 30 ns, and is open.
