* pfdcp_gain.sp  PFD, pump and filter pump gain near lock
* ============================================================================
* pfdcp_gain.sp   pump gain and static phase error near lock
* ============================================================================
.include circuits/vco.spice

.param vctrl  = 0.575
.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n
.param tnear  = 25p
.param tfar   = 100p
.csparam tnear = {tnear}
.csparam tfar  = {tfar}
.csparam vsup  = {vdd}

* The deck holds two circuits. With static_run = 1 it is the second pump on
* its held source, for the static currents and the pin capacitance. The
* control section then sets static_run = 0 and resets, and the transient
* runs on the PFD, pump, filter and VCO alone. ngspice expands both parts
* before it drops the unused one, so every instance draws the same mismatch
* in both circuits and as in a single circuit.
.param static_run = 1

* ----------------------------------------------------------------------------
* Supplies, split for power
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}

.if (static_run == 0)
vam_pfd  vdd      vdd_pfd  0
vam_cp   vdd      vdd_cp   0

* ----------------------------------------------------------------------------
* Reference and feedback through 50 ohm
* ----------------------------------------------------------------------------
* fb runs early (negative) by tnear in cycles 1 and 2, late by tnear in 3
* and 4, and likewise by tfar in 5 and 6 and late by tfar in 7. The windows
* hold cycles 1, 3, 5 and 7, each the first cycle at a new offset. The run
* ends with the window of cycle 7, so there is no cycle 8.
vref     ref_src  0        pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50

vfb      fb_src   0        pwl(0 0
+  {tfirst+0*tper} 0 {tfirst+0*tper+tedge} {vdd} {tfirst+0*tper+tper/2} {vdd} {tfirst+0*tper+tper/2+tedge} 0
+  {tfirst+1*tper+(-tnear)} 0 {tfirst+1*tper+(-tnear)+tedge} {vdd} {tfirst+1*tper+(-tnear)+tper/2} {vdd} {tfirst+1*tper+(-tnear)+tper/2+tedge} 0
+  {tfirst+2*tper+(-tnear)} 0 {tfirst+2*tper+(-tnear)+tedge} {vdd} {tfirst+2*tper+(-tnear)+tper/2} {vdd} {tfirst+2*tper+(-tnear)+tper/2+tedge} 0
+  {tfirst+3*tper+(tnear)} 0 {tfirst+3*tper+(tnear)+tedge} {vdd} {tfirst+3*tper+(tnear)+tper/2} {vdd} {tfirst+3*tper+(tnear)+tper/2+tedge} 0
+  {tfirst+4*tper+(tnear)} 0 {tfirst+4*tper+(tnear)+tedge} {vdd} {tfirst+4*tper+(tnear)+tper/2} {vdd} {tfirst+4*tper+(tnear)+tper/2+tedge} 0
+  {tfirst+5*tper+(-tfar)} 0 {tfirst+5*tper+(-tfar)+tedge} {vdd} {tfirst+5*tper+(-tfar)+tper/2} {vdd} {tfirst+5*tper+(-tfar)+tper/2+tedge} 0
+  {tfirst+6*tper+(-tfar)} 0 {tfirst+6*tper+(-tfar)+tedge} {vdd} {tfirst+6*tper+(-tfar)+tper/2} {vdd} {tfirst+6*tper+(-tfar)+tper/2+tedge} 0
+  {tfirst+7*tper+(tfar)} 0 {tfirst+7*tper+(tfar)+tedge} {vdd} {tfirst+7*tper+(tfar)+tper/2} {vdd} {tfirst+7*tper+(tfar)+tper/2+tedge} 0)
rfb      fb_src   fb       50

* rst clears both flip-flops for the first nanosecond
vrst     rst_src  0        pwl(0 {vdd} 1n {vdd} {1n+tedge} 0)
rrst     rst_src  rst      50

* ----------------------------------------------------------------------------
* Bias block, unused outputs on diodes
* ----------------------------------------------------------------------------
xbias    vdd      0        vdd      i_cp     i_vco    i_cml    i_buf    bias
xld_cml  i_cml    i_cml    0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA

* ----------------------------------------------------------------------------
* PFD, pump, filter and VCO tuning input
* ----------------------------------------------------------------------------
* The VCO sits behind the ammeters with the filter, so they see every charge
* that leaves the pump, the preset pass gates' leakage from C1 included. It
* is held off, with its band bits low.
xpfd     vdd_pfd  0        rst      ref      fb       up       upb      dn       dnb      pfd
xpump    vdd_cp   0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    czero    pump

vam_lpf  vctrl    vctrl_f  0
vam_cz   czero    czero_f  0
xlpf     vctrl_f  czero_f  0        lpf

ven      en_src   0        0
ren      en_src   en_vco   1k
vfast    fasts    0        0
rfast    fasts    fast     1k
vband    band_src 0        0
rb0      band_src b0       1k
rb1      band_src b1       1k
rb2      band_src b2       1k
rb3      band_src b3       1k
rb4      band_src b4       1k
xvco     vdd      0        en_vco   fast     vctrl_f  i_vco    b0 b1 b2 b3 b4   outp outn  vco

.ic v(vctrl_f)={vctrl} v(czero_f)={vctrl} v(czero)={vctrl} v(vctrl)={vctrl}
.endif

* ----------------------------------------------------------------------------
* Static currents into a held vctrl
* ----------------------------------------------------------------------------
* A second pump with its own bias block steers one side into the held
* source, up first and then down, in two operating points. Its pin
* capacitance is read in an AC run. The sources below are set by alter.
.if (static_run == 1)
vs_up    s_up_src  0       0
vs_upb   s_upb_src 0       0
vs_dn    s_dn_src  0       0
vs_dnb   s_dnb_src 0       0
rs_up    s_up_src  s_up    50
rs_upb   s_upb_src s_upb   50
rs_dn    s_dn_src  s_dn    50
rs_dnb   s_dnb_src s_dnb   50

xbias_s  vdd      0        vdd      icp_s    ivco_s   icml_s   ibuf_s   bias
xldv_s   ivco_s   ivco_s   0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xldc_s   icml_s   icml_s   0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xldb_s   ibuf_s   ibuf_s   0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
xpump_s  vdd      0        s_up     s_upb    s_dn     s_dnb    0        0        0        icp_s    held_s   held_s   pump
vheld_s  held_s   0        dc {vctrl} ac 1

.endif

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
* Plain Newton from the initial guess gives NaN at its first iteration
* here, so it is skipped. Source stepping alone failed at some corners once
* the pump's servo integrates, so gmin stepping runs first and source
* stepping is kept behind it, which costs about 2 s a run. Twenty fixed
* gmin steps take half as long, but found no operating point at ss_cold
* and 0.35 V or at ss_cold_wcs and 0.80 V.
.option noopiter

* The default sparse solver is kept. At -40 C the internal noise node of a
* device held far off has next to no conductance, and KLU then stopped
* gmin stepping on a singular matrix at some vctrl points of ss_cold,
* ss_cold_wcs and ff_wcs, where the default solver converges.

* The charge error of the switch edges is held by chgtol, which tightens
* the truncation control only where the device charges are a few fC. The
* filter settles between the edges at steps of up to 500 ps. Against runs
* at a 4 ps maximum step (tt, vctrl 0.35, 0.575 and 0.80 V), trtol=3 and
* chgtol=1e-16 read the 25 ps gain 0.1 to 0.4 % high, the 100 ps gain
* within 0.1 % and the phase error within 0.1 ps. At 0.35 V they read the
* 25 ps gain 0.6 % high at the slow corner and 0.2 % at the fast one. The
* default chgtol with trtol=0.5 and a 20 ps maximum step read it 0.8 to
* 1.7 % high at tt and 1.8 % at slow. A 3 ps run at tt and 0.575 V agrees
* with the 4 ps run within 0.01 %.
.option trtol=3 chgtol=1e-16

.control

* static currents, up and then down
alter vs_up  = $&vsup
alter vs_dnb = $&vsup
op
let up_static = i(vheld_s) * 1e6
set up_static = "$&up_static"
alter vs_up  = 0
alter vs_dnb = 0
alter vs_upb = $&vsup
alter vs_dn  = $&vsup
op
let dn_static = -i(vheld_s) * 1e6
set dn_static = "$&dn_static"

* pump pin capacitance, both sides on the dummy branch
alter vs_upb = $&vsup
alter vs_dn  = 0
alter vs_dnb = $&vsup
ac lin 1 10meg 10meg
let pin_pf = -imag(i(vheld_s)) / (2 * pi * 10e6) * 1e12
set pin_pf = "$&pin_pf"

* transient circuit, without the second pump, up to just after the last
* window and ahead of the PFD's response to the next reference edge
alterparam static_run = 0
reset
tran 1p 66.02n 0 500p

* The ammeters miss the charge that stays on the pump's own vctrl
* capacitance. After an offset step, vctrl moves against czero by the mean
* pump current times R1 over about 20 ns, and the pin holds its share of
* that move, which reaches the filter only cycles later. The loop sees the
* node as a whole, so the pin's share is added back from the change of
* vctrl over each window. Windows run from just ahead of one reference
* edge to just ahead of the next, where both sides sit on the dummy branch
* as in the capacitance run.
let pin      = $pin_pf * 1e-12
let half     = v(vdd)[0] / 2
let i_out    = i(vam_lpf) + i(vam_cz)
meas tran q_early_near  integ i_out from=10n to=18n
meas tran q_late_near   integ i_out from=26n to=34n
meas tran q_early_far   integ i_out from=42n to=50n
meas tran q_late_far    integ i_out from=58n to=66n
meas tran v_10          find v(vctrl) at=10n
meas tran v_18          find v(vctrl) at=18n
meas tran v_26          find v(vctrl) at=26n
meas tran v_34          find v(vctrl) at=34n
meas tran v_42          find v(vctrl) at=42n
meas tran v_50          find v(vctrl) at=50n
meas tran v_58          find v(vctrl) at=58n
meas tran v_66          find v(vctrl) at=66n
* cycle 2, where up trails, gives the reset pulse
meas tran up_width      trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
* supply currents over the eight whole cycles that are run
meas tran i_pfd         avg  i(vam_pfd)  from=2n to=66n
meas tran i_cp_supply   avg  i(vam_cp)   from=2n to=66n

let node_early_near = q_early_near + pin * (v_18 - v_10)
let node_late_near  = q_late_near  + pin * (v_34 - v_26)
let node_early_far  = q_early_far  + pin * (v_50 - v_42)
let node_late_far   = q_late_far   + pin * (v_66 - v_58)

* zero of the charge per cycle, linear between the near offsets
let near     = tnear
let far      = tfar
let skew     = -near - node_early_near * 2 * near / (node_late_near - node_early_near)
let signed   = skew * 1e12
let mag      = abs(signed)

* gains against the static current
let gain_near  = (node_late_near - node_early_near) / (2 * near) * 1e6
let gain_far   = (node_late_far - node_early_far) / (2 * far) * 1e6
let up_ua      = $up_static
let dn_ua      = $dn_static
let static     = (up_ua + dn_ua) / 2
let ratio_near = gain_near / static
let ratio_far  = gain_far / static
let ratio      = ratio_near
if ratio_far < ratio_near
  let ratio    = ratio_far
end

let reset    = up_width * 1e12
let pfd_uw   = i_pfd * 1e6 * v(vdd)[0]
let cp_uw    = i_cp_supply * 1e6 * v(vdd)[0]
let pin_ff   = pin * 1e15

echo "phase_error_ps = $&mag"
echo "phase_error_signed_ps = $&signed"
echo "cp_gain_ratio = $&ratio"
echo "cp_gain_ratio_near = $&ratio_near"
echo "cp_gain_ratio_far = $&ratio_far"
echo "cp_gain_ua = $&gain_near"
echo "cp_gain_far_ua = $&gain_far"
echo "icp_static_ua = $&static"
echo "icp_static_up_ua = $&up_ua"
echo "icp_static_dn_ua = $&dn_ua"
echo "pump_pin_ff = $&pin_ff"
echo "reset_pulse_ps = $&reset"
echo "pfd_power_uw = $&pfd_uw"
echo "pump_power_uw = $&cp_uw"
.endc

.end
