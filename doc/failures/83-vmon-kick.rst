======================================
Window monitor kick on the loop filter
======================================

:Block: vmon

With vctrl on the loop filter behind 10 Mohm, the first window monitor put 2.02 mV peak to peak on vctrl at the upper threshold, twice the limit.

Cause
-----

The input pairs were 6 um by 1 um, and their common-source nodes swing 0.3 to 0.4 V each cycle, so each input filter node carried a ripple of several mV. Through 100 kohm that ripple reached vctrl, which holds only C2 at 125 MHz.

Fix
---

The input resistors are 200 kohm, which also cuts the monitor's load on vctrl to 0.17 pF at 3 MHz, and the pairs are 4 um by 1 um. The kick reads 0.46 mV at tt and at most 0.66 mV, at the fast corner and 1.26 V.
