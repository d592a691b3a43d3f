===================================
Bottom plate via too close to MIM
===================================

:Block: bank

With the node vias moved to the ring of Metal5 that the generator leaves around the MIM, Magic's DRC still reported "Via4 cannot contact MiM cap bottom plate (MIM.i)" once for each capacitor.

Cause
-----

Via4 must keep 0.81 um from the MIM layer, and the generator's bottom plate reaches only 0.6 um beyond it. No Via4 can be placed on the plate itself.

Fix
---

Each bottom plate gets a 0.4 um wide Metal5 tab above its capacitor, and the Via3 and Via4 stack lands on the tab 0.86 um from the MIM edge.
