========================================
Tail filter bypass stepping the VCO open
========================================

:Block: vco_core

With the tail gate filter and its bypass in place, the sign-off run of commit 67ff12b on a clean clone read a lock drift (``loop`` bench, unstepped transistor run, last ten cycles) of 36.8, 22.2 and 52.7 ps at tt, slow and fast, against the lock_drift row's 20 ps.

Cause
-----

In the whole-PLL run div_rst, and with it fast, falls at the divider's release, so the bypass opens at the start of the run. The transmission gate's channel charge split evenly between the diode's side and the filter node, and the 16 um PMOS fed more charge through its gate overlap than the 8 um NMOS took back. With the tank held and the gate edges as drawn, gate_t stepped by 1.3, 1.2 and 1.5 mV at tt, slow and fast 100 ns after fast fell (scratch deck by hand, core, bias and held tank), and a running VCO's tail current rose by 1.0 to 1.2 % (35 to 52 uA). At a pushing of about 40 kHz/uA the frequency stepped by 1.5 to 2 MHz, which decays only over the filter's 8 us.

Fix
---

Each switch gate is driven through 500 kohm of rhigh onto 0.25 pF of MIM, so the gates move over about 100 ns and the channel charge drains to the diode's low-impedance side while the switches turn off. The PMOS is 12 um, 1.5 times the NMOS, so that the two gates' feedthrough cancels once both are off. In the same scratch deck gate_t now moves by at most 0.08 mV 100 ns after fast falls and 0.17 mV after 400 ns at tt, slow, fast, ss_cold and ff_hot_low. The bypass is closed before the VCO is enabled, so the slow gates do not slow the start-up.
