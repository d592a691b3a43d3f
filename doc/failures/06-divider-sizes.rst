========================
Prescaler stages starved
========================

:Block: cml_div2, cml2cmos, tspc_div8

The first divider and the converter did not toggle.

Cause
-----

Sizes were set from a generic 130 nm process, but sg13_lv_nmos has a threshold near 0.5 V and gives about 18 uA/um at 0.6 V.

Fix
---

Every stage was sized again from a measured Id-Vgs sweep.
