=========================================
No recovery after an off-frequency return
=========================================

:Block: logic

After a 2 us loss the reference returned 1 % off. The band was kept, vctrl sat past a threshold or at a rail, lock never returned over 23 us, and no step, search or search_fail followed.

Cause
-----

The closed-loop confirmation ran once, after the first release, and was never rerun.

Fix
---

When the reference returns, the confirmation is armed again with its step count cleared, and the 424-cycle wait starts. The loop then locks in a band that holds the new frequency between the thresholds, or search_fail is raised. A reference 1 % fast locks in band 14 and one 1 % slow in band 18, 10.15 to 10.36 us after the return. A return at the same frequency locks in the same band 3.46 us after the return, as before. The confirmation now allows four steps, so that a return 1 % off, two band steps, is followed.

The figures are from the sign-off run of commit 9597ebb (datasheet, section 12), whose logic bench read every case as above.
