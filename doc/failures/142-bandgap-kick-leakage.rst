================================
Reference kick leaking off pg
================================

:Block: bandgap

At ff and 125 C the output read up to 791.6 mV, 6 mV above the typical
corner, with the core's nodes 1 mV apart.

Cause
-----

The start-up's NMOS kick held its gate a few mV above vss once released, and
at ff and 125 C it still drew 13 to 15 nA off the mirror gate pg (also with
two devices stacked). The amplifier's gm of about 10 uS read that as 1 mV of
offset.

Fix
---

The kick is a PMOS from pg to vss whose gate is driven to vdd by an
inverter once the core runs, so its gate stands 0.5 V above its source.
The taps then stand 0.5 to 0.8 mV apart at every corner, the amplifier's
own systematic offset, which the R1 and R2 values take in. The NMOS kick
added later for ss and -40 C is two small devices in series whose gate is
driven to vss, and it moves the output by 0.8 mV at ff and 125 C.
