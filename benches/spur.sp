* spur.sp  control voltage ripple of PFD, pump and filter in lock
* ============================================================================
* spur.sp         vctrl ripple at zero net charge
* ============================================================================
.include circuits/vco.spice

.param vctrl  = 0.575
.param tskew  = -3.67p
.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n
.param cycles = 8
.csparam tper   = {tper}
.csparam tstop  = {tfirst+cycles*tper}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Reference and feedback through 50 ohm
* ----------------------------------------------------------------------------
* fb trails ref by tskew, the signed static phase error of the PFD and pump
* bench at this vctrl, so the net charge per cycle is zero.
vref     ref_src  0        pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50
vfb      fb_src   0        pulse(0 {vdd} {tfirst+tskew} {tedge} {tedge} {tper/2-tedge} {tper})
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
* The VCO is held off, with its band bits low.
xpfd     vdd      0        rst      ref      fb       up       upb      dn       dnb      pfd
xpump    vdd      0        up       upb      dn       dnb      0        0        0        i_cp     vctrl    czero    pump
xlpf     vctrl    czero    0        lpf

* The window monitor decides on the falling reference edge, and its kick
* lands on vctrl at the reference rate.
xbg      vdd      0        vdd      iref     bandgap
xvmon    vdd      0        vdd      vdd      ref      vctrl    iref     above    below    vmon
* Its outputs carry their synchronisers' D pins (1.55 fF in the typical
* Liberty), which the monitor's kick does not pass through.
cd_above above    0        1.55f
cd_below below    0        1.55f
cabove   above    0        10f
cbelow   below    0        10f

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
xvco     vdd      0        en_vco   fast     vctrl    i_vco    b0 b1 b2 b3 b4   outp outn  vco

.ic v(vctrl)={vctrl} v(czero)={vctrl}

* ----------------------------------------------------------------------------
* Last two reference cycles, 5 ps apart
* ----------------------------------------------------------------------------
.control
let tstart = tstop - 2 * tper
tran 5p $&tstop $&tstart 20p

meas tran ripple_pp pp  v(vctrl)
meas tran vctrl_avg avg v(vctrl)
let ripple_mv = ripple_pp * 1e3
echo "ripple_pp_mv = $&ripple_mv"
echo "vctrl_avg_v = $&vctrl_avg"

linearize v(vctrl) v(czero)
set wr_singlescale
set wr_vecnames
wrdata spur.txt v(vctrl) v(czero)
.endc

.end
