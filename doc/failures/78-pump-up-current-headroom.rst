==============================================
Up current short of the down current at 0.80 V
==============================================

:Block: pump

At ss devices with bcs passives, 1.14 V and 125 C the static phase error was 40.9 ps at a vctrl of 0.80 V, over the 40 ps limit. Ammeters in the output switches read 254.2 uA up against 271.5 uA down, and the dummy buffer carried the difference, which held the dummy node 22.6 mV below vctrl.

Cause
-----

The PMOS reference copies the up cells at its own drain voltage, not at vctrl. At 0.80 V and 1.14 V the up source, cascode and switch share 0.34 V, so the up cells leave saturation while the reference does not. At 0.35 V the down side does the same in the other direction.

Fix
---

A replica of 0.6 of a cell with its switches held on drives a node of its own. A folded cascode amplifier with NMOS and PMOS pairs compares that node with vctrl, filtered by 4 us, and integrates the difference onto a trim device that supplies a fifth of the PMOS reference current. The up cells then match the down cells within 0.7 % at every corner and crossing over 0.35 to 0.80 V, and the static phase error at the crossing is 4.1 ps. The replica's switches are 1.4 and 0.8 um wide, not 0.15 of the cells' switches, because the narrow-width effect raised the replica's switch drop and left the up current 1.6 to 2.3 % off at the window ends. With a 1 us filter the servo drifted over the PFD and pump bench and cost 1 to 3 % of pump gain.
