* loop_settle.sp  settling run, transistor PFD, pump, filter and bias
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include stim.spice
.include vcofit.spice

* ============================================================================
* Parameters
* ============================================================================

.param vstart = 0.575
.param tstop  = 3u
.param phase0 = -0.25

.csparam tstop = {tstop}

* ============================================================================
* Supplies and control inputs
* ============================================================================

vsup     vdd      0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
vpreset  presets  0        0
rpreset  presets  preset   1k
vtrim0   trims0   0        0
rtrim0   trims0   trim0    1k
vtrim1   trims1   0        0
rtrim1   trims1   trim1    1k

* ============================================================================
* Transistor blocks
* ============================================================================

xbias    vdd      0        en       i_cp     i_vco    i_cml    i_buf    bias
xpfd     vdd      0        preset   ref      fb       up       upb      dn  dnb  pfd
xpump    vdd      0        up       upb      dn       dnb      trim0    trim1    preset   i_cp   vctrl   czero   pump
xlpf     vctrl    czero    0        lpf

* The window monitor is left out of this run, whose oscillator and divider
* are a fit. The whole-PLL transistor runs carry it, and with it this run
* took 207 s of CPU against 128 s at tt for a kick of under 0.2 mV.

* The VCO core stays on vctrl, disabled, so the node carries its tuning
* network and varactors. The bias mirrors of the other blocks stay on.
voff     offs     0        0
roff     offs     vco_off  1k
xvco     vdd      0        vco_off  vco_off  vctrl    i_vco    vco_off vco_off vco_off vco_off vco_off  outp outn  vco
xld_cma  i_cml    i_cml    0        0        sg13_lv_nmos w=2u   l=0.5u
xld_cmb  i_cml    i_cml    0        0        sg13_lv_nmos w=2u   l=0.5u
xld_buf  i_buf    i_buf    0        0        sg13_lv_nmos w=2u   l=0.5u

* ============================================================================
* Oscillator and divider, fitted to the VCO bench
* ============================================================================
* dphase is the feedback phase, in cycles, less 125 MHz times time, so the
* node stays small and keeps its precision over the run.

cphase   dphase   0        1
bfb      fbs      0        v = {vdd}/2*(1 + tanh(40*sin(2*pi*(125e6*time + phase0 + v(dphase)))))
rfb      fbs      fb       500
cfb      fb       0        5f

.ic v(vctrl)={vstart} v(czero)={vstart} v(dphase)=0

* Between edges only the filter moves, so the step may grow to 100 ps, and
* trtol=1 brings it back down at each edge. Over 120 cycles at typical the
* offsets stay within 0.85 ps, and vctrl within 0.08 mV, of a run with
* trtol=1 and 20 ps steps, where 20 ps steps at the default trtol were
* 2.1 ps and 0.06 mV off with 2.4 times the time points. 250 ps steps lose
* the feedback edge in the first cycles.
.option trtol=1

.tran 20p {tstop} 0 100p

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
echo "tstop = $&tstop"
.endc

.end
