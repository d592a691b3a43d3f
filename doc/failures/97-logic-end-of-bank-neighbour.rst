====================================
Last band kept through the neighbour
====================================

:Block: logic

With 4.0 GHz 0.3 step beyond band 31 and the shorter search windows, the loop locked in band 31 in place of raising search_fail.

Cause
-----

The search could end at code 30, and the neighbour check then kept code 31 although it was still fast. The end-of-bank rule was applied only to the chosen band.

Fix
---

The rule is applied to the band that the check keeps, chosen or neighbour, so code 31 still fast or code 0 still slow raises search_fail either way.
