* ============================================================================
* sevtank_analog.spice      analog top level of sevtank
* ============================================================================

.subckt sevtank_analog vdd vss ref en_bias en_vco mon_en div_rst preset trim0 trim1
+ b0 b1 b2 b3 b4 clk_out vctrl q0 q1 q2 q3 above below

* bias
xbias  vdd vss en_bias i_cp i_vco i_cml i_buf                  bias

* phase detector and pump
xpfd   vdd vss preset ref q3 up upb dn dnb                      pfd
xpump  vdd vss up upb dn dnb trim0 trim1 preset i_cp vctrl czero  pump
xlpf   vctrl czero vss                                          lpf

* window monitor and its reference
xbg    vdd vss en_bias iref                                     bandgap
xvmon  vdd vss en_bias mon_en ref vctrl iref above below        vmon

* oscillator
* div_rst is high from reset through the preset wait and the 32-cycle
* amplitude wait, and low in the search and in lock. It closes the tail
* filter's bypass, so the tail settles at the diode's speed while the loop
* does not yet count edges. The 8-cycle align step raises div_rst again,
* but the bypass's slow switch gates reach only 33 to 42 % of vdd in its
* 64 ns, so the bypass stays open and gate_t moves by 0.06 mV at most.
xvco   vdd vss en_vco div_rst vctrl i_vco b0 b1 b2 b3 b4 outp outn  vco

* feedback divider
xdiv   vdd vss i_cml div_rst outp outn q0 q1 q2 q3              prescaler

* clock output
xbuf   vdd vss en_vco i_buf outp outn clk_out                   outbuf

.ends sevtank_analog
