======================================
Search held for ever at the alignment
======================================

:Block: logic

A reference gap of 1 us whose last edge was the edge that entered the alignment step, or the edge before it, left the logic in the alignment step for good: preset and div_rst high, no lock, no search_fail, STATUS 28. The logic bench cases gap_w7k0, gap_w7k0_high and gap_w7k-1 on the RTL of commit 3ae80bd ran 2,888 cycles after the search started without leaving the step, while gap_w7k1 (last edge one cycle later) locked 2.10 us after the return.

Cause
-----

The watchdog timed out during the gap, while q3 still ran. Its flag reached the reference domain only two edges after the return, and on those edges the alignment step set div_rst, which froze q3. The watchdog is clocked by q3 alone, so its timeout could never clear, the reference-lost flag stayed set, and with searching still set the flag held the step's count at 0, so the count of 8 that ends the alignment never came.

Fix
---

The watchdog is held clear while the divider is held (div_rst) or stalled (eight reference cycles without a q3 rise). The clear is a register in the reference domain, so it acts while the reference runs whatever q3 does, and it is released through two q3 stages, after which three samples are taken before one is judged. Only the measuring steps (search and checks) restart their window after a reference loss, so the alignment always ends after 8 cycles. As a bound on every step before the run, the search is retried from the preset when it has not reached the loop's release 2,048 reference cycles after the divider's release, and the third attempt that does not end raises search_fail.

With the fix every gap case locks in band 16, 2.10 to 2.12 us after the return at the alignment entry and 4.29 us for a gap that restarts the neighbour check, and the longest search is 896 cycles (904 and 1,165 where a window restarts). The scans of make logic-scans put the gap's last edge from 4 edges before to 4 after the alignment entry (1 us low and high, 50 ns low) and at the end of every earlier search window, at the three skews, and all 151 runs pass. A reference that stops for 60 ns every 50 cycles (case ref_chatter) holds every window, and search_fail is raised after two retries, 6,352 cycles after the search started, where the RTL of commit 3ae80bd searched for ever.

Figures are from the logic bench and make logic-scans on the RTL of commit eef1aa9.
