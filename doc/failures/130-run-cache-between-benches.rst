===============================
Run cache shared by the benches
===============================

:Block: benches (``vco``, ``blocks``, ``noise``, ``loop``)

The run helper kept a cache in the build tree: a deck whose inputs had been simulated before took the earlier result, so the ``blocks``, ``noise`` and ``loop`` benches of a corner shared their preset sweeps, close-spaced curves, chain, pump and node runs.

Cause
-----

The cache was added to bring the check under its CPU budget. It broke the rule that benches share no results. A bench whose runs were all hits read the library only to compute its keys, so it passed signoff's guard against a bench that never reads its netlist with nothing simulated. The key named the kit's models, OSDI binaries and the standard-cell netlist by path only, and the cache outlived each sign-off run, so a changed model or a second run in a warm checkout returned old results. A hit was booked as zero CPU, so the per-bench figures showed the order in which the benches ran and not their cost.

Fix
---

The cache and its tests are removed, and every run simulates. The budget is met by structure instead. The ``loop`` and ``noise`` benches measure only the band that the search keeps: one preset sweep, one priming run and a settled run of that code alone at each voltage of its curve, against the close-spaced curves of every band near 4.0 GHz before. The ``loop`` bench takes the divider's delays from its own transistor runs in place of the chain run, and the ``noise`` bench leaves the divider's 0.5 ns out of the loop shaping (under half a degree at the bandwidth). The ``blocks`` bench reads the codes near 4.0 GHz at the window's ends from the wider settled runs of its curves, in place of two plain-start sweeps.
