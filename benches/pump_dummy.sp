* pump_dummy.sp  dummy branch against vctrl with one side steered to it
* ============================================================================
* pump_dummy.sp   dummy branch against vctrl with one side steered to it
* ============================================================================
.include header.spice
.include cells.spice

.param vctrl = 0.575
.param trim0 = 0
.param trim1 = 0
.csparam vsup = {vdd}

vsup     vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Steering and trim through their source impedance
* ----------------------------------------------------------------------------
vs_up    s_up_src  0       0
vs_upb   s_upb_src 0       0
vs_dn    s_dn_src  0       0
vs_dnb   s_dnb_src 0       0
rs_up    s_up_src  s_up    50
rs_upb   s_upb_src s_upb   50
rs_dn    s_dn_src  s_dn    50
rs_dnb   s_dnb_src s_dnb   50

vtrim0   trim0_src 0       {trim0 * vdd}
vtrim1   trim1_src 0       {trim1 * vdd}
rtrim0   trim0_src trim0   1k
rtrim1   trim1_src trim1   1k

* ----------------------------------------------------------------------------
* Pump on a held vctrl, own bias block
* ----------------------------------------------------------------------------
xbias    vdd      0        vdd      i_cp     i_vco    i_cml    i_buf    bias
xld_vco  i_vco    i_vco    0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
xpump    vdd      0        s_up     s_upb    s_dn     s_dnb    trim0    trim1    0        i_cp     held     held     pump
vheld    held     0        {vctrl}

.option noopiter

.control

* up to vctrl, down to the dummy
alter vs_up  = $&vsup
alter vs_dnb = $&vsup
op
let up_mv = (v(xpump.dummy) - v(held)) * 1000
let up_ua = i(vheld) * 1e6
set up_mv = "$&up_mv"
set up_ua = "$&up_ua"

* down to vctrl, up to the dummy
alter vs_up  = 0
alter vs_dnb = 0
alter vs_upb = $&vsup
alter vs_dn  = $&vsup
op
let dn_mv = (v(xpump.dummy) - v(held)) * 1000
let dn_ua = -i(vheld) * 1e6
set dn_mv = "$&dn_mv"
set dn_ua = "$&dn_ua"

* both sides on the dummy
alter vs_dn  = 0
alter vs_dnb = $&vsup
op
let idle_mv = (v(xpump.dummy) - v(held)) * 1000
let idle_ua = -i(vsup) * 1e6

echo "dummy_up_on_mv = $up_mv"
echo "dummy_dn_on_mv = $dn_mv"
echo "dummy_idle_mv = $&idle_mv"
echo "icp_up_on_ua = $up_ua"
echo "icp_dn_on_ua = $dn_ua"
echo "supply_idle_ua = $&idle_ua"
.endc

.end
