* noise_pump.sp  output noise current of the pump with both sides on
* ============================================================================
* noise_pump.sp   output noise current of the pump with both sides on
* ============================================================================

.include header.spice
.include cells.spice

.param vctrl  = 0.616
.param rhold  = 1

* KLU breaks the noise analysis
.option sparse

* ============================================================================
* Supplies and steering inputs
* ============================================================================
* up and dn high, upb and dnb low: both currents flow into vctrl, as in the
* PFD's reset pulse

vsup     vdd      0        {vdd}
vhi      hi_src   0        {vdd}
vlo      lo_src   0        0
rup      hi_src   up       50
rdn      hi_src   dn       50
rupb     lo_src   upb      50
rdnb     lo_src   dnb      50

* ============================================================================
* Bias block, unused outputs on diodes
* ============================================================================

xbias    vdd      0        vdd      i_cp     i_vco    i_cml    i_buf    bias
xld_vco  i_vco    i_vco    0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA

* ============================================================================
* Pump, output held
* ============================================================================
* czero is held at the control voltage, as C1 holds it far below a
* megahertz. vctrl is held through rhold, so v(vctrl,hold) is rhold times
* the pump's output noise current.

vzero    czero    0        {vctrl}
vhold    hold     0        dc {vctrl} ac 1
rhold    hold     vctrl    {rhold}
xpump    vdd      0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    czero  pump

.control
set filetype=ascii
op
let i_net = i(vhold) * 1e6
noise v(vctrl,hold) vhold dec 4 1k 10g 1
setplot noise1
write pump_noise.raw all
echo "i_net_ua = $&op1.i_net"
rusage time
.endc

.end
