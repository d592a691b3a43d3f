======================================
Stopped divider read as a window loss
======================================

:Block: logic

A divider stopped in lock, or q held at 1111, cleared lock 232 ns after the stop with STATUS 12 (window bit), never the phase bit, and with CTRL[4] set the logic then stepped the band to 15 on a fault that no band can fix. It then stayed in the run step without lock and without search_fail (cases div_stop_lock and q_high_lock on the RTL of commit 3ae80bd).

Cause
-----

vctrl reaches a rail within about 12 ns of the stop, and the window path clears lock four samples after the comparator's decision, 232 ns after the stop. The phase path waited for 64 reference cycles without a q3 toggle (512 ns), so it always came second and the reason bits named the window.

Fix
---

A divider counts as stalled after eight reference cycles without a q3 rise seen, which a running q3 never shows (in lock it rises every cycle, and its first rise after the release is seen within five cycles). The stall clears lock on the phase path 88 to 96 ns after the stop, before the window path, and sets STATUS 42. While the divider is stalled the settling wait from a rail (424 cycles) starts again, so no band is stepped on the rail it leaves. After eight lock windows without a q3 rise the run step is retried from the preset, and the search then raises search_fail on the missing toggles, 5.46 to 5.98 us after the stop, with the retry bit (STATUS[7]) set. A 2 us stall or hold of q at 0000 clears lock with STATUS 42 and lock returns in band 16 5.43 us after the stall began, without a step.

Figures are from the logic bench on the RTL of commit eef1aa9.
