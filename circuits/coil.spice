* ============================================================================
* coil.spice      1.0 nH differential coil, pi model
* ============================================================================
* The kit has no inductor model, so plain L, R and C are used here.
* Series R gives Q = 10 at 4.0 GHz (2 pi 4G x 1.0n / 10 = 2.51 ohm).

.subckt coil p n vss

* series branch
lcoil     p     mid    1.0n
rcoil     mid   n      2.51

* shunt capacitance to substrate, 40 fF estimate per end
cshunt_p  p     vss    40f     $ pi-model end, winding to substrate
cshunt_n  n     vss    40f     $ pi-model end, winding to substrate

.ends coil
