* ============================================================================
* vco.spice      oscillator level with core, bank and coil
* ============================================================================

.subckt vco vdd vss en fast vctrl i_vco b0 b1 b2 b3 b4 outp outn

xcore  vdd vss en fast vctrl i_vco outp outn     vco_core
xbank  outp outn vss b0 b1 b2 b3 b4         bank
xcoil  outp outn vss                        coil

.ends vco
