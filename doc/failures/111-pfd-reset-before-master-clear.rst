======================================
Reset released before the master clear
======================================

:Block: pfd

A trial reset loop without the two delay inverters, with its NAND, reset gate and q pull-down widened, let q_up rise again within about 300 ps of each reset at the slow corner, with clk still high, and q_up stayed high into the next cycle (``pfd_timing`` deck by hand at slow and 0.575 V, trial circuit).

Cause
-----

The master is cleared only through its keeper. resetb sets masterb high, the keeper inverter pulls master_fb low and the keeper pass gate then pulls master low, 156 to 305 ps after reset rises. Once reset fell, masterb followed a master that was still high, the slave copied it while clk was high, and q rose. The committed loop passes with little to spare: its reset node falls 11 to 17 ps after the master crosses mid-supply at tt, slow, fast, ss_cold, ff_hot_low and ff_wcs (the same deck at 0.575 V with the master and reset nodes read).

Fix
---

In the trials, a stacked NMOS pair gated by reset and clk pulled the master low directly, and it conducts only while clk is high, so it never fights the master's pull-up. With 1 um devices on the committed loop the master crossed mid-supply 92, 119, 120 and 166 ps after reset rose at fast, tt, ff_hot_low and slow, while reset stayed high for 170, 233, 216 and 327 ps (``pfd_timing`` deck by hand at 0.575 V). The pair was not kept. It lengthened the pulse by 3 to 6 ps and moved the pump gain at 100 ps, 0.35 V and ff_hot_low from 0.9011 to 0.8995 (``pfdcp`` deck by hand), which is within the deck's accuracy but below the pump_gain row.
