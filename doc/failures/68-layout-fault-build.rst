=========================================
Layout fault stopped in its own build
=========================================

:Block: bank, sign-off configuration

The first clean-clone run of the bank's configuration ended SIGNOFF FAIL: the fault with one unit of bit 4 left unconnected was not counted as caught, because its build failed.

Cause
-----

The fault's build was ``make layout``, which by then also ran ``signoff extract``. The extraction compares the layout with the schematic first and refused the patched layout, so the build stopped before LVS could judge it.

Fix
---

``make layout-gds`` draws the GDS alone, and the fault's build uses it. ``make layout`` adds the extraction and the reduced netlist on top. Run by hand, the bank's configuration then ended SIGNOFF PASS with the fault caught by LVS.
