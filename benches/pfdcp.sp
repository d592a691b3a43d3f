* pfdcp.sp  PFD, pump and filter static phase error
* ============================================================================
* pfdcp.sp        static phase error of PFD, pump and filter
* ============================================================================

.param vctrl  = 0.575
.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n
.param tprobe = 25p
.csparam tprobe = {tprobe}

* ----------------------------------------------------------------------------
* Supplies, split for power
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam_pfd  vdd      vdd_pfd  0
vam_cp   vdd      vdd_cp   0

* ----------------------------------------------------------------------------
* Reference and feedback through 50 ohm
* ----------------------------------------------------------------------------
* The feedback edges run tprobe early for cycles 0 to 3 and tprobe late for
* cycles 4 to 7, so one transient gives the charge at both offsets and one
* mismatch sample serves both.
vref     ref_src  0        pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50

vfb      fb_src   0        pwl(0 0
+  {tfirst+0*tper-tprobe} 0 {tfirst+0*tper-tprobe+tedge} {vdd} {tfirst+0.5*tper-tprobe} {vdd} {tfirst+0.5*tper-tprobe+tedge} 0
+  {tfirst+1*tper-tprobe} 0 {tfirst+1*tper-tprobe+tedge} {vdd} {tfirst+1.5*tper-tprobe} {vdd} {tfirst+1.5*tper-tprobe+tedge} 0
+  {tfirst+2*tper-tprobe} 0 {tfirst+2*tper-tprobe+tedge} {vdd} {tfirst+2.5*tper-tprobe} {vdd} {tfirst+2.5*tper-tprobe+tedge} 0
+  {tfirst+3*tper-tprobe} 0 {tfirst+3*tper-tprobe+tedge} {vdd} {tfirst+3.5*tper-tprobe} {vdd} {tfirst+3.5*tper-tprobe+tedge} 0
+  {tfirst+4*tper+tprobe} 0 {tfirst+4*tper+tprobe+tedge} {vdd} {tfirst+4.5*tper+tprobe} {vdd} {tfirst+4.5*tper+tprobe+tedge} 0
+  {tfirst+5*tper+tprobe} 0 {tfirst+5*tper+tprobe+tedge} {vdd} {tfirst+5.5*tper+tprobe} {vdd} {tfirst+5.5*tper+tprobe+tedge} 0
+  {tfirst+6*tper+tprobe} 0 {tfirst+6*tper+tprobe+tedge} {vdd} {tfirst+6.5*tper+tprobe} {vdd} {tfirst+6.5*tper+tprobe+tedge} 0
+  {tfirst+7*tper+tprobe} 0 {tfirst+7*tper+tprobe+tedge} {vdd} {tfirst+7.5*tper+tprobe} {vdd} {tfirst+7.5*tper+tprobe+tedge} 0)
rfb      fb_src   fb       50

* rst clears both flip-flops for the first nanosecond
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
* PFD, pump and filter
* ----------------------------------------------------------------------------
xpfd     vdd_pfd  0        rst      ref      fb       up       upb      dn       dnb      pfd
xpump    vdd_cp   0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    pump

vam_lpf  vctrl    vctrl_f  0
xlpf     vctrl_f  czero    0        lpf
cw_vctrl vctrl_f  0        30f                      ; wire and varactor bias network estimate

.ic v(vctrl_f)={vctrl} v(czero)={vctrl} v(vctrl)={vctrl}

* ----------------------------------------------------------------------------
* Charge per cycle at both offsets
* ----------------------------------------------------------------------------
* The up pulse of the early group, where ref trails fb, is the reset pulse.
* cp_gain_ua is the charge per cycle per second of offset near lock.
.control
tran 1p 62n 0 20p

* windows run from mid-cycle to mid-cycle: cycles 1 to 3, then 5 to 7
let half    = v(vdd)[0] / 2
meas tran charge_early integ i(vam_lpf) from=6n  to=30n
meas tran charge_late  integ i(vam_lpf) from=38n to=62n
meas tran up_width     trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran i_pfd        avg  i(vam_pfd) from=6n to=30n
meas tran i_cp_supply  avg  i(vam_cp)  from=6n to=30n

* zero of the charge per cycle, linear between the two offsets
let probe   = tprobe
let skew    = -probe - charge_early * 2 * probe / (charge_late - charge_early)
let signed  = skew * 1e12
let mag     = abs(signed)
let gain    = (charge_late - charge_early) / (2 * probe) / 3 * 1e6
let reset   = up_width * 1e12
let pfd_uw  = i_pfd * 1e6 * v(vdd)[0]
let cp_uw   = i_cp_supply * 1e6 * v(vdd)[0]

echo "phase_error_ps = $&mag"
echo "phase_error_signed_ps = $&signed"
echo "cp_gain_ua = $&gain"
echo "reset_pulse_ps = $&reset"
echo "pfd_power_uw = $&pfd_uw"
echo "pump_power_uw = $&cp_uw"
.endc

.end
