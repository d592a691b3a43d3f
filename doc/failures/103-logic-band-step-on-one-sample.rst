===================================
One comparator pulse moves the band
===================================

:Block: logic

A single 6 ns pulse on ``above``, with vctrl at 0.574 V and the band step enabled, stepped band 16 to 15 and left vctrl at 0.27 V with lock high for 3.4 us.

Cause
-----

The logic acted on the first synchronised sample beyond a threshold.

Fix
---

Each comparator state is counted over consecutive reference samples. Lock falls after four samples beyond a threshold, a band step needs eight, and lock needs eight samples inside. The case above_pulse holds lock and band 16 through a 6 ns pulse with the band step enabled, and STATUS stays 01.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
