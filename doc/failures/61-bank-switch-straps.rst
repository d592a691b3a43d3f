=========================================
Switch straps loaded the unit's off state
=========================================

:Block: bank

The first extracted bank read 302 fF at code 0 and a mean step of 13.6 fF at the typical corner, against 158 fF and 16.4 fF for the schematic without its wire estimates. Each switch node carried 8.5 to 9.2 fF of wiring, against the 1 fF that the schematic had estimated, and 4.2 fF of it was between node_p and node_n of the same unit.

Cause
-----

The kit's MOS generator straps every source and drain finger with Metal2 over its Metal1 by default. In the 4-finger switch these straps run side by side at 0.51 um pitch, and they put 3.3 fF between node_p and node_n. In the off state this capacitance bridges the two unit capacitors, so it adds to code 0 and is lost from every step.

Fix
---

The switch and the pull-downs are drawn with viasrc and viadrn set to 0, so their fingers stay on Metal1 alone and are joined on Metal3 through single via stacks. The coupling between node_p and node_n fell to 2.6 fF, each node to 6.2 to 6.8 fF, code 0 to 276 fF and the mean step rose to 14.4 fF (typical corner).
