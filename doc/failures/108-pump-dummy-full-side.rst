==================================
Dummy branch short of a whole side
==================================

:Block: pump, ``pfdcp`` and ``pump_preset`` decks

At ss devices, 1.14 V and -40 C (ss_cold and ss_cold_wcs) the ``pfdcp`` deck found no operating point at a vctrl of 0.80 V (trouble with node s_up). The ``pump_dummy`` deck, one pump on a held vctrl, run by hand on the pump of commit 5730786, put the dummy 741 mV below vctrl with the up side on and 298 mV above it with the down side on at ss_cold and 0.80 V, and 732 mV below and 347 mV above at tt.

Cause
-----

With one side steered to vctrl, the other side's whole current (250 uA at trim code 00, up to 457 uA at fast and code 11) flows into or out of the dummy. The two class-A OTAs of the dummy buffer carry only their tail currents, so the dummy runs towards a rail and the nodes behind the off switches are left with almost no conductance at -40 C. The same happens in any long one-sided pulse, and the charge on the switch nodes then goes to vctrl at the next turn-on.

Fix
---

Two clamp loops share the dummy with the OTAs. A PMOS output holds the dummy no lower than about 30 mV below vctrl and an NMOS output no higher than about 30 mV above it. Each output is driven by a copy of the servo's folded-cascode amplifier with NMOS and PMOS pairs, whose pair widths are 1.5 to 1, so both outputs are off in a band around vctrl and the OTAs alone set the dummy in lock. With a whole side on the dummy the ``pump_dummy`` deck reads 21 to 59 mV at every corner and crossing over 0.35 to 0.80 V, and 26 to 61 mV with six cells on (by hand, each). The clamps add 3.75 um2 of gate on vctrl and 71 uA of idle supply current at tt, 0.80 V (774 against 703 uA).

In a 100 ns one-sided pulse (``pump_dummy_pulse`` deck, by hand at tt, slow, fast, ss_cold and ss_bcs, 0.35 and 0.80 V) the dummy still leaves vctrl by 249 to 443 mV at the start, because each clamp's output gate sits at its rail inside the band and its amplifier must slew it over the Miller capacitor. At every one of these points the dummy is at its static figure by the end of the pulse. At ss_cold and 0.35 V, the one point whose waveform was read, it is back within 0.1 V of vctrl 42 ns into the pulse and does not ring.

Three clamp versions came before this one, each tried with the same deck.

* Pair widths of 4 to 1 set the band edges 72 to 77 mV from vctrl at tt, too close to 0.1 V for 125 C.
* Without a 1 Mohm leak on each output gate, the operating point failed at ss_cold, 0.35 V and at ss_cold_wcs, 0.35 and 0.575 V. The leak limits the amplifier's DC gain to about 100, as in the servo.
* With the clamps' 0.5 pF Miller capacitors on top of the 2 pF dummy capacitor the pump gain fell (see the failure on the clamps' capacitors).
