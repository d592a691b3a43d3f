==========================================
Extracted bank elements merged in .noise
==========================================

:Block: benches

The first held-tank noise run on the reduced extracted bank stopped with "device xbank listed twice" before any density was read.

Cause
-----

The device name of a noise total was taken as the path between the element type and the last field, which drops the kit's own element inside a kit subcircuit (``onoise_n.xcore.xn_p.nsg13_lv_nmos`` is ``xcore.xn_p``). The reduced extracted bank holds plain resistors (``onoise_r.xbank.rfloat0``), for which the same rule drops the element itself, so every one of them was named ``xbank``. The schematic bank has none, and the earlier noise runs used it.

Fix
---

Only a last field that is a kit cell's inner element (``nsg13_*``, ``nr1``, ``r1``) is dropped. The extracted resistors keep their own names and fall into the bank group.
