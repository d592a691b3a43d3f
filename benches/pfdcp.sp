* pfdcp.sp  PFD, pump and filter static phase error
* ============================================================================
* pfdcp.sp        static phase error near lock
* ============================================================================
.include circuits/vco.spice

.param vctrl  = 0.575
.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n
.param tnear  = 25p
.csparam tnear = {tnear}

* The stimulus and windows are the first four cycles of the pfdcp_gain
* deck, so both read the same phase error. The mismatch samples run this
* deck alone, and the gain at 100 ps is left to the other.
*
* The deck holds two circuits. With static_run = 1 it is the second pump on
* its held source, for the pin capacitance. The control section then sets
* static_run = 0 and resets, and the transient runs on the PFD, pump,
* filter and VCO alone. ngspice expands both parts before it drops the
* unused one, so every instance draws the same mismatch in both circuits
* and as in a single circuit.
.param static_run = 1

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}

.if (static_run == 0)

* ----------------------------------------------------------------------------
* Reference and feedback through 50 ohm
* ----------------------------------------------------------------------------
* fb runs early (negative) by tnear in cycles 1 and 2 and late by tnear in
* cycle 3. The windows hold cycles 1 and 3, each the first cycle at a new
* offset, and the run ends with the window of cycle 3.
vref     ref_src  0        pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50

vfb      fb_src   0        pwl(0 0
+  {tfirst+0*tper} 0 {tfirst+0*tper+tedge} {vdd} {tfirst+0*tper+tper/2} {vdd} {tfirst+0*tper+tper/2+tedge} 0
+  {tfirst+1*tper+(-tnear)} 0 {tfirst+1*tper+(-tnear)+tedge} {vdd} {tfirst+1*tper+(-tnear)+tper/2} {vdd} {tfirst+1*tper+(-tnear)+tper/2+tedge} 0
+  {tfirst+2*tper+(-tnear)} 0 {tfirst+2*tper+(-tnear)+tedge} {vdd} {tfirst+2*tper+(-tnear)+tper/2} {vdd} {tfirst+2*tper+(-tnear)+tper/2+tedge} 0
+  {tfirst+3*tper+(tnear)} 0 {tfirst+3*tper+(tnear)+tedge} {vdd} {tfirst+3*tper+(tnear)+tper/2} {vdd} {tfirst+3*tper+(tnear)+tper/2+tedge} 0)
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
xpfd     vdd      0        rst      ref      fb       up       upb      dn       dnb      pfd
xpump    vdd      0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    czero    pump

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
* Pin capacitance at a held vctrl
* ----------------------------------------------------------------------------
* A second pump with its own bias block steers both sides to its dummy
* branch, and its pin capacitance is read in an AC run.
.if (static_run == 1)
vs_on    s_on_src  0       {vdd}
vs_off   s_off_src 0       0
rs_on    s_on_src  s_on    50
rs_off   s_off_src s_off   50

xbias_s  vdd      0        vdd      icp_s    ivco_s   icml_s   ibuf_s   bias
xldv_s   ivco_s   ivco_s   0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
xldc_s   icml_s   icml_s   0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xldb_s   ibuf_s   ibuf_s   0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
xpump_s  vdd      0        s_off    s_on     s_off    s_on     0        0        0        icp_s    held_s   held_s   pump
vheld_s  held_s   0        dc {vctrl} ac 1
.endif

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
* Plain Newton from the initial guess gives NaN at its first iteration
* here, so it is skipped, and gmin stepping runs first, as in the
* pfdcp_gain deck.
.option noopiter

* The default sparse solver is kept. At -40 C KLU stopped gmin stepping on
* a singular matrix at some vctrl points of ss_cold, ss_cold_wcs and ff_wcs.

* The phase error is the zero of the charge between two offsets of
* opposite sign, so a charge error of the switch edges that is common to
* both windows cancels. chgtol is 1e-15 here, against 1e-16 in the
* pfdcp_gain deck, whose gain reads the charges themselves. At tt, slow
* and fast and 0.35, 0.575 and 0.80 V this reads the phase error within
* 0.24 ps and the reset pulse within 0.2 % of the pfdcp_gain deck, with
* 60 % of its transient iterations over the same cycles. The default
* chgtol moved the phase error by 0.86 ps at tt and 0.575 V.
.option trtol=3 chgtol=1e-15

.control

* pump pin capacitance, both sides on the dummy branch
ac lin 1 10meg 10meg
let pin_pf = -imag(i(vheld_s)) / (2 * pi * 10e6) * 1e12
set pin_pf = "$&pin_pf"

* transient circuit, without the second pump, up to just after the window
* of cycle 3 and ahead of the PFD's response to the next reference edge
alterparam static_run = 0
reset
tran 1p 34.02n 0 500p

* The ammeters miss the charge that stays on the pump's own vctrl
* capacitance. The pin's share is added back from the change of vctrl
* over each window, as in the pfdcp_gain deck.
let pin      = $pin_pf * 1e-12
let half     = v(vdd)[0] / 2
let i_out    = i(vam_lpf) + i(vam_cz)
meas tran q_early_near  integ i_out from=10n to=18n
meas tran q_late_near   integ i_out from=26n to=34n
meas tran v_10          find v(vctrl) at=10n
meas tran v_18          find v(vctrl) at=18n
meas tran v_26          find v(vctrl) at=26n
meas tran v_34          find v(vctrl) at=34n
* cycle 2, where up trails, gives the reset pulse
meas tran up_width      trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3

let node_early_near = q_early_near + pin * (v_18 - v_10)
let node_late_near  = q_late_near  + pin * (v_34 - v_26)

* zero of the charge per cycle, linear between the near offsets
let near     = tnear
let skew     = -near - node_early_near * 2 * near / (node_late_near - node_early_near)
let signed   = skew * 1e12
let mag      = abs(signed)
let reset    = up_width * 1e12
let pin_ff   = pin * 1e15

echo "phase_error_ps = $&mag"
echo "phase_error_signed_ps = $&signed"
echo "pump_pin_ff = $&pin_ff"
echo "reset_pulse_ps = $&reset"
.endc

.end
