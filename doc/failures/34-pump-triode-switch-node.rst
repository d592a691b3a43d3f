=====================================
Pump gain lost on the switch node
=====================================

:Block: pump

With the VCO tuning input on vctrl and the charge on the pump's own pin counted, the pump gave 0.81 of the static current at 0.80 V and 0.82 at 0.35 V (typical, 100 ps offset). Ammeters in series with the output switches showed that one side alone fell short. At 0.80 V the up side delivered 14.6 fC more in a leading pulse than in a trailing one, against 25.3 fC expected, while the down side delivered 24.7 fC. At 0.35 V the roles were reversed.

Cause
-----

The switch that is in triode ties its cell output node to vctrl, the PMOS switch at the top of the window and the NMOS switch at the bottom (the other one works as a follower and holds its node). When the leading side moves vctrl by 40 to 50 mV, the trailing side's node sits on the dummy branch at the old voltage, and at turn-on the charge on its six cascode drains and two switch sources goes to vctrl. Faster switch turn-off, four times more decoupling on the bias lines and three times the dummy OTA tail current (the dummy then matched vctrl at the start of each cycle) each changed the gain by 1 % or less.

Fix
---

The output cascodes are a quarter of their width on the up side (15 um) and three eighths on the down side (7.5 um), with the reference cascodes scaled alike so that the current densities still match, and the switches are half as wide. Cascodes at a third and a half of their width gave 0.896 at 0.80 V at the slow corner. NMOS cascodes of 5 um gave 0.96 at 0.35 V at typical but a 16 uA up to down difference and -23 ps of static phase error, so they were not kept.
