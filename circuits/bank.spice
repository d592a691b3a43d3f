* ============================================================================
* bank.spice      5-bit binary-weighted switched capacitor bank
* ============================================================================

* ----------------------------------------------------------------------------
* unit cell
* ----------------------------------------------------------------------------
* The off nodes are held near 0 V by 100 k to vss. Left floating, the
* rectified swing lifted them by 0.1 V over about 100 ns and moved the band
* by half a step with its code history. The pull-downs take most of the
* channel charge at turn-off, which would otherwise kick the nodes negative.

.subckt bank_unit outp outn vss bit

xcap_p    outp     node_p   cap_cmim w=5.3u l=5.3u                          $ 42 fF, 20 MHz step at 4.0 GHz
xcap_n    outn     node_n   cap_cmim w=5.3u l=5.3u                          $ 42 fF, 20 MHz step at 4.0 GHz
xsw       node_p   bit      node_n   vss  sg13_lv_nmos w=12u l=0.13u ng=4   $ Ron 54 ohm, unit Q about 35
xpull_p   node_p   bit      vss      vss  sg13_lv_nmos w=4u  l=0.13u ng=2   $ a third of the switch, sinks its charge
xpull_n   node_n   bit      vss      vss  sg13_lv_nmos w=4u  l=0.13u ng=2   $ a third of the switch, sinks its charge
xleak_p   node_p   vss      vss      rhigh w=0.5u l=36u                     $ 100 k, 6 ns settling, 4 % tank loss
xleak_n   node_n   vss      vss      rhigh w=0.5u l=36u                     $ 100 k, 6 ns settling, 4 % tank loss

.ends bank_unit

* ----------------------------------------------------------------------------
* bank
* ----------------------------------------------------------------------------

.subckt bank outp outn vss b0 b1 b2 b3 b4

* bit 0, 1 unit
xb0_0     outp     outn     vss      b0       bank_unit

* bit 1, 2 units
xb1_0     outp     outn     vss      b1       bank_unit
xb1_1     outp     outn     vss      b1       bank_unit

* bit 2, 4 units
xb2_0     outp     outn     vss      b2       bank_unit
xb2_1     outp     outn     vss      b2       bank_unit
xb2_2     outp     outn     vss      b2       bank_unit
xb2_3     outp     outn     vss      b2       bank_unit

* bit 3, 8 units
xb3_0     outp     outn     vss      b3       bank_unit
xb3_1     outp     outn     vss      b3       bank_unit
xb3_2     outp     outn     vss      b3       bank_unit
xb3_3     outp     outn     vss      b3       bank_unit
xb3_4     outp     outn     vss      b3       bank_unit
xb3_5     outp     outn     vss      b3       bank_unit
xb3_6     outp     outn     vss      b3       bank_unit
xb3_7     outp     outn     vss      b3       bank_unit

* bit 4, 16 units
xb4_0     outp     outn     vss      b4       bank_unit
xb4_1     outp     outn     vss      b4       bank_unit
xb4_2     outp     outn     vss      b4       bank_unit
xb4_3     outp     outn     vss      b4       bank_unit
xb4_4     outp     outn     vss      b4       bank_unit
xb4_5     outp     outn     vss      b4       bank_unit
xb4_6     outp     outn     vss      b4       bank_unit
xb4_7     outp     outn     vss      b4       bank_unit
xb4_8     outp     outn     vss      b4       bank_unit
xb4_9     outp     outn     vss      b4       bank_unit
xb4_10    outp     outn     vss      b4       bank_unit
xb4_11    outp     outn     vss      b4       bank_unit
xb4_12    outp     outn     vss      b4       bank_unit
xb4_13    outp     outn     vss      b4       bank_unit
xb4_14    outp     outn     vss      b4       bank_unit
xb4_15    outp     outn     vss      b4       bank_unit

.ends bank
