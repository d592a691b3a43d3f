=============================================
A band that reaches refused at the bank's end
=============================================

:Block: logic

With 4.0 GHz within 0.1 % of the reach of the top or bottom band, search_fail was raised at 5.8 us, although band 0 holds 4.0 GHz at 0.722 V and band 31 at 0.473 V.

Cause
-----

The check of the chosen band failed code 31 while still fast and code 0 while still slow at the preset voltage, and the check of the neighbour failed a kept end band in the same way, and also when its error at the preset voltage was over 0.6 of a step. Those rules read the band at one voltage and say nothing about its reach in closed loop.

Fix
---

At an end of the bank with 4.0 GHz beyond the kept band's preset point, the loop is released and the closed-loop confirmation decides, as it does inside the bank: the band is kept when vctrl settles between the thresholds, and search_fail is raised when vctrl asks for a band beyond the bank. The cases end_reach_high (band 31 at 0.473 V) and end_reach_low (band 0 at 0.722 V) lock in the end band, 7.89 us after reset release. This withdraws the end-of-bank rule of the note on the last band kept through the neighbour: its table, 4.0 GHz 0.3 step below band 31, locks in band 31 at 0.500 V, inside the thresholds. The cases end_high and end_low now put 4.0 GHz 1.5 steps beyond the bank, out of reach even at a rail, and raise search_fail.

One run still fails. At +300 ps skew the settling after release in end_reach_low overshoots the upper comparator's rising threshold and does not ring back under its falling threshold, and 0.722 V lies between the two (0.718 and 0.738 V at 1.2 V). The comparator therefore stays high, and at the bank's end there is no band to step to. Inside the bank the same case steps to the neighbour, which holds 4.0 GHz near 0.47 V. The run stays in the logic bench as a listed miss.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
