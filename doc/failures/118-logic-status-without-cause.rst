=================================================
Reference-lost bit on an extra edge, STATUS 00
=================================================

:Block: logic

One extra reference pulse in lock set the reference-lost bit although the reference never stopped (case extra_edge on the RTL of commit 3ae80bd read STATUS 21 after lock returned). Writing the override enable during the search of a table that needs a confirmation step left the loop with STATUS 00, no lock, no search_fail and not searching (case override_search with the unequal_tt_1 table).

Cause
-----

The watchdog sampled a flip-flop toggled by the reference, so two reference edges between two falling q3 edges read as none, and in lock the first q3 cycle without a change sets the timeout. The override enable was read live in the run step, so an enable written during the search took away the confirmation from a search that had not used the override.

Fix
---

The watchdog samples a two-bit Gray count of reference edges, which an extra edge changes as well. The clear of the watchdog while the divider is stalled (failure note 115) keeps stale samples taken before a stall from being judged after it. The override enable is taken at the end of the amplitude wait, where the band override is read, and holds until the next start. After the fix an extra pulse at any of eight positions in the low half period leaves the reference-lost bit clear, lock falls on the phase path (STATUS 42, the loop does see the extra edge) and returns in band 16 2.06 to 2.58 us later, and an override written during the search leaves the search to lock (STATUS 01), with the override band taken after the next restart.

The hold of q at 0000 for 2 us, which was also reported to set the reference-lost bit, did not do so on the RTL of commit 3ae80bd in the logic bench at any of 16 hold lengths and starts tried, so that part is covered by construction (the clear while stalled) and by the case q_low_2us with its scan of eight start positions, not by a failing case.

Figures are from the logic bench and make logic-scans on the RTL of commit eef1aa9.
