* pump_dummy_pulse.sp  dummy branch through 100 ns one-sided pulses
* ============================================================================
* pump_dummy_pulse.sp  dummy branch through 100 ns one-sided pulses
* ============================================================================
.include header.spice
.include cells.spice

.param vctrl = 0.575
.param tedge = 80p

vsup     vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Steering through 50 ohm, up from 20 to 120 ns, down from 200 to 300 ns
* ----------------------------------------------------------------------------
vs_up    s_up_src  0       pwl(0 0 20n 0 {20n+tedge} {vdd} 120n {vdd} {120n+tedge} 0)
vs_upb   s_upb_src 0       pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 120n 0 {120n+tedge} {vdd})
vs_dn    s_dn_src  0       pwl(0 0 200n 0 {200n+tedge} {vdd} 300n {vdd} {300n+tedge} 0)
vs_dnb   s_dnb_src 0       pwl(0 {vdd} 200n {vdd} {200n+tedge} 0 300n 0 {300n+tedge} {vdd})
rs_up    s_up_src  s_up    50
rs_upb   s_upb_src s_upb   50
rs_dn    s_dn_src  s_dn    50
rs_dnb   s_dnb_src s_dnb   50

* ----------------------------------------------------------------------------
* Pump on a held vctrl, own bias block
* ----------------------------------------------------------------------------
xbias    vdd      0        vdd      i_cp     i_vco    i_cml    i_buf    bias
xld_vco  i_vco    i_vco    0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
xpump    vdd      0        s_up     s_upb    s_dn     s_dnb    0        0        0        i_cp     held     held     pump
vheld    held     0        {vctrl}

.option noopiter

.control
tran 10p 380n 0 200p

let err = (v(xpump.dummy) - v(held)) * 1000
meas tran low      min err from=20n  to=200n
meas tran high     max err from=200n to=380n
meas tran up_end   find err at=119n
meas tran dn_end   find err at=299n
meas tran up_ripple pp err from=60n  to=119n
meas tran dn_ripple pp err from=240n to=299n
meas tran up_back  find err at=160n
meas tran dn_back  find err at=370n

echo "pulse_low_mv = $&low"
echo "pulse_high_mv = $&high"
echo "pulse_up_end_mv = $&up_end"
echo "pulse_dn_end_mv = $&dn_end"
echo "pulse_up_ripple_mv = $&up_ripple"
echo "pulse_dn_ripple_mv = $&dn_ripple"
echo "pulse_up_back_mv = $&up_back"
echo "pulse_dn_back_mv = $&dn_back"
.endc

.end
