* pfd_timing.sp  PFD reset pulse and pump switch turn-on
* ============================================================================
* pfd_timing.sp   PFD reset pulse and pump switch turn-on
* ============================================================================
.include header.spice
.include cells.spice

.param vctrl  = 0.575
.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n
.param tlong  = 1.5n
.param tnear  = 25p
.param tread  = 1.2n
.csparam tread = {tread}
.csparam tnear = {tnear}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam_pfd  vdd      vdd_pfd  0

* ----------------------------------------------------------------------------
* Reference and feedback through 50 ohm
* ----------------------------------------------------------------------------
* fb is late by tlong in cycle 1 and early by tlong in cycle 2, so each
* switch stays on long enough to settle. In cycles 3 and 4 fb is early and
* then late by tnear, so up and then dn trail and carry the reset pulse
* alone.
vref     ref_src  0        pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50

vfb      fb_src   0        pwl(0 0
+  {tfirst+0*tper+tlong} 0 {tfirst+0*tper+tlong+tedge} {vdd} {tfirst+0*tper+tlong+tper/2} {vdd} {tfirst+0*tper+tlong+tper/2+tedge} 0
+  {tfirst+1*tper-tlong} 0 {tfirst+1*tper-tlong+tedge} {vdd} {tfirst+1*tper-tlong+tper/2} {vdd} {tfirst+1*tper-tlong+tper/2+tedge} 0
+  {tfirst+2*tper-tnear} 0 {tfirst+2*tper-tnear+tedge} {vdd} {tfirst+2*tper-tnear+tper/2} {vdd} {tfirst+2*tper-tnear+tper/2+tedge} 0
+  {tfirst+3*tper+tnear} 0 {tfirst+3*tper+tnear+tedge} {vdd} {tfirst+3*tper+tnear+tper/2} {vdd} {tfirst+3*tper+tnear+tper/2+tedge} 0)
rfb      fb_src   fb       50

vrst     rst_src  0        pwl(0 {vdd} 1n {vdd} {1n+tedge} 0)
rrst     rst_src  rst      50

* ----------------------------------------------------------------------------
* Bias block, unused outputs on diodes
* ----------------------------------------------------------------------------
xbias    vdd      0        vdd      i_cp     i_vco    i_cml    i_buf    bias
xld_vco  i_vco    i_vco    0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA

* ----------------------------------------------------------------------------
* PFD into the pump, vctrl held
* ----------------------------------------------------------------------------
* vctrl is held so that the switch currents settle to the static current of
* the window point and not to a moving vctrl.
xpfd     vdd_pfd  0        rst      ref      fb       up       upb      dn       dnb      pfd
xpump    vdd      0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    vctrl    pump
vheld    vctrl    0        {vctrl}

.save v(up) v(dn) v(vdd) i(vam_pfd)
.save @n.xpump.xsw_uo.nsg13_lv_pmos[ids] @n.xpump.xsw_do.nsg13_lv_nmos[ids]

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
.option noopiter klu rshunt=1e10

.control
tran 1p 34n 0 5p

let half = v(vdd)[0] / 2
let i_uo = @n.xpump.xsw_uo.nsg13_lv_pmos[ids]
let i_do = @n.xpump.xsw_do.nsg13_lv_nmos[ids]

* switch turn-on, from the PFD output at mid-supply to 90 % of the
* switch current read tread later
meas tran t_up      when v(up)=$&half rise=1
meas tran t_dn      when v(dn)=$&half rise=2
let at_up = t_up + tread
let at_dn = t_dn + tread
meas tran i_up_set  find i_uo at=$&at_up
meas tran i_dn_set  find i_do at=$&at_dn
let up90 = 0.9 * i_up_set
let dn90 = 0.9 * i_dn_set
meas tran t_up90    when i_uo=$&up90 rise=1 from=$&t_up
meas tran t_dn90    when i_do=$&dn90 rise=1 from=$&t_dn

* reset pulse, up trailing in cycle 3 and dn trailing in cycle 4
meas tran up_width  trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dn_width  trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4

* The leading side should outlast the trailing one by the offset alone. A
* trailing output that is cut before it settles leaves an excess that does
* not shrink with the offset, and the pump gain near lock reads high.
meas tran dn_lead   trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran up_lead   trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4

let up_on   = (t_up90 - t_up) * 1e12
let dn_on   = (t_dn90 - t_dn) * 1e12
let up_ua   = i_up_set * 1e6
let dn_ua   = i_dn_set * 1e6
let up_rst  = up_width * 1e12
let dn_rst  = dn_width * 1e12
let excess  = ((dn_lead - up_width) + (up_lead - dn_width)) / 2 - tnear
let excess_ps = excess * 1e12
echo "switch_on_up_ps = $&up_on"
echo "switch_on_dn_ps = $&dn_on"
echo "switch_up_ua = $&up_ua"
echo "switch_dn_ua = $&dn_ua"
echo "reset_up_ps = $&up_rst"
echo "reset_dn_ps = $&dn_rst"
echo "lead_excess_ps = $&excess_ps"
.endc

.end
