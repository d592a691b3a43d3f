===================================
Hold latch clear with set active
===================================

:Block: vmon

With the comparators deciding while ``mon_en`` was low, the upper comparator still read above after the clear (the clear run of the ``vmon`` deck by hand at tt, working tree of commit 3bbe439, before the fix).

Cause
-----

The clear forced q low, but each decision above still pulled qb low. The tap switches take both q and qb, so the comparator's reference sat between the inner and the outer tap, the next decision was above again, and q rose as soon as the clear ended.

Fix
---

The clear gates the set input of each hold latch as well: an NMOS in series with the set pull-down and a PMOS beside the set pull-up in the NOR latch, and the mirror of both in the NAND latch. The clear run then reads inside for both comparators.
