==============================
Stall count at the release
==============================

:Block: logic

With a divider counted as stalled after four reference cycles without a q3 rise, unequal_fast_2 and near_search_low at +300 ps locked 14.79 us after reset release, over the 13.5 us of the start-up budget, and unequal_fast_1 dropped lock once.

Cause
-----

The count of cycles without a q3 rise ran through the alignment step, where the divider is held, and after the release the first q3 rise took up to five cycles to be seen through the synchroniser. The run step read this as a stall and restarted the 424-cycle wait in place of the 200-cycle one.

Fix
---

The count starts again while div_rst is high, and a stall needs eight cycles, so the release never reads as one (the most seen in the bench is four). Every lock time of the bench is then as before the change.
