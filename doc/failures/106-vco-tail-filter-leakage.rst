=====================================================
VCO tail filter offset by leakage and slow to charge
=====================================================

:Block: vco_core

The first tail gate filter used 1.5 Mohm of rhigh and 8 pF of NMOS gate capacitance. In the tail analysis of ``noise_tank.sp`` at tt (tank held at 0.68 V, tail node at 0.25 V) the filter resistor carried 2.9 mV, and the tail current was 2 % below its value with the bypass closed. At ff, 1.14 V and 125 C (crossing ff_hot_low), with the capacitor changed to MIM, the drop was still 3.9 mV. With the capacitor at 8 pF MIM and 1 Mohm, ``vco_fast.sp`` (enable rising with fast high, code 15, 0.575 V) brought the tail current within 1 % of its final value only 343 ns after enable at tt, beyond the 256 ns amplitude wait.

Cause
-----

The NMOS capacitor leaked 1.45 nA through its gate at tt, and the tail's own gate 0.28 nA. At 125 C the off device xoff, which held the filtered node, leaked 3.4 nA below threshold, and 25 nA once it was made 1 um long. Any drop across the resistor becomes a step of the tail current when the bypass opens, and it decays over the filter's time constant of several microseconds. The charge was slow because the 1 um pass device and transmission gate added some 4 kohm in series with 9 pF.

Fix
---

The capacitor is 3.0 pF of MIM, which does not leak, with 2 Mohm of rhigh. xoff pulls the node ahead of the filter, and the bypass closes whenever the VCO is disabled, so the tail is still turned off through it. The pass device and the transmission gate are 8 um (NMOS) and 16 um (PMOS) wide. The drop across the resistor is now 0.61 mV at tt and below 0.1 mV at ff_hot_low, where the off transmission gate's leakage shunts the resistor. ``vco_fast.sp`` brings the tail within 1 % of its final value 90 ns after enable at tt and 145 ns after at ss, 1.14 V, -40 C (crossing ss_cold), read as a 4 ns running mean of the tail current against its mean over the last 20 ns of the 300 ns run.

The remaining drop still lowered the tail current at ss, -40 C with wcs passives (crossing ss_cold_wcs) from 2.584 to 2.577 mA, and the start-up margin of ``vco_startup.sp`` at code 31 and 0.35 V from 2.615 to 2.610. xdiode is therefore 3.99 um wide, 0.25 % under a tail finger, which gives 2.584 mA and a margin of 2.615 there, and 3.525 mA at tt against 3.534 mA before the filter (same deck, code 15, 0.575 V).

The PMOS of the transmission gate was later made 12 um and its gates slowed (failure note 114). With those switches the same deck brings the tail within 1 % of its final value 138 ns after enable at ss_cold, read as 2 ns means of the tail current against its mean after 250 ns.
