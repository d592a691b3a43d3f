* vctrl_node.sp  capacitance of the pump and VCO sides of vctrl
* ============================================================================
* vctrl_node.sp   capacitance of the pump and VCO sides of vctrl
* ============================================================================
.include header.spice
.include cells.spice
.include circuits/vco.spice

.param vctrl = 0.575
.param code  = 16
.param flow  = 3meg
.param fhigh = 1g
.csparam flow  = {flow}
.csparam fhigh = {fhigh}

vsup     vdd      0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
vfast    fasts    0        0
rfast    fasts    fast     1k

* ----------------------------------------------------------------------------
* Band code
* ----------------------------------------------------------------------------
vb0      bs0      0        {vdd*(code - 2*floor(code/2))}
vb1      bs1      0        {vdd*(floor(code/2) - 2*floor(code/4))}
vb2      bs2      0        {vdd*(floor(code/4) - 2*floor(code/8))}
vb3      bs3      0        {vdd*(floor(code/8) - 2*floor(code/16))}
vb4      bs4      0        {vdd*(floor(code/16) - 2*floor(code/32))}
rb0      bs0      b0       1k
rb1      bs1      b1       1k
rb2      bs2      b2       1k
rb3      bs3      b3       1k
rb4      bs4      b4       1k

* ----------------------------------------------------------------------------
* Bias, unused outputs on diodes
* ----------------------------------------------------------------------------
xbias    vdd      0        en       i_cp     i_vco    i_cml    i_buf    bias
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA

* ----------------------------------------------------------------------------
* Pump side: switches idle as in lock between pulses
* ----------------------------------------------------------------------------
* czero is held at the control voltage, as C1 holds it far below a megahertz.
vlo      lo_src   0        0
vhi      hi_src   0        {vdd}
rlo      lo_src   sw_lo    1k
rhi      hi_src   sw_hi    1k
vpump    pump_src 0        dc {vctrl} ac 1
vam_pump pump_src vpump_n  0
vzero    czero    0        {vctrl}
xpump    vdd      0        sw_lo    sw_hi    sw_lo    sw_hi    0        0        0        i_cp     vpump_n  czero  pump

* The window monitor's input network hangs on the pump's side of the node,
* so its share of the capacitance at flow goes into c_pump.
vclk     clk_src  0        {vdd}
rclk     clk_src  clk      50
xbg      vdd      0        en       iref     bandgap
xvmon    vdd      0        en       en       clk      vpump_n  iref     above    below    vmon
cabove   above    0        10f
cbelow   below    0        10f

* ----------------------------------------------------------------------------
* VCO side: core at its operating point with bank and coil
* ----------------------------------------------------------------------------
vvco     vco_src  0        dc {vctrl} ac 1
vam_vco  vco_src  vvco_n   0
xvco     vdd      0        en       fast     vvco_n   i_vco    b0 b1 b2 b3 b4   outp outn  vco

* ----------------------------------------------------------------------------
* Admittances
* ----------------------------------------------------------------------------
* At flow both sides are capacitive. At fhigh the VCO side's decoupling
* resistor is in series with its capacitance, so Re(1/Y) is that resistor.
.control
ac lin 1 $&flow $&flow
let c_pump = imag(i(vam_pump)) / (2 * pi * flow) * 1e12
let c_vco  = imag(i(vam_vco)) / (2 * pi * flow) * 1e12
ac lin 1 $&fhigh $&fhigh
let z_vco  = 1 / i(vam_vco)
let r_dec  = real(z_vco)
echo "c_pump_pf = $&ac1.c_pump"
echo "c_vco_pf = $&ac1.c_vco"
echo "r_dec_ohm = $&r_dec"
.endc

.end
