* loop_tr.sp  closed loop on transistors, started in lock
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/prescaler.spice
.include circuits/sevtank_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include stim.spice

* ============================================================================
* Parameters
* ============================================================================

.param vstart = 0.575
.param vzero  = {vstart}
.param code   = 16
.param trel   = 8n
.param tstop  = 120n
.param tend   = {tstop}
.param nsnap  = 0
.param tsnap  = 0
.param tgap   = 1n
.param tedge  = 50p
.param thold  = {trel - 2n}

.csparam tstop = {tstop}
.csparam tend  = {tend}
.csparam nsnap = {nsnap}
.csparam tsnap = {tsnap}
.csparam tgap  = {tgap}
.csparam trel  = {trel}
.csparam vsup  = {vdd}

* ============================================================================
* Supplies and control inputs, as the control logic drives them
* ============================================================================

vsup     vdd      0        {vdd}
vload    vddl     0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
vrst     rsts     0        pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
rrst     rsts     div_rst  1k
* The control logic holds preset high until release, which keeps the PFD
* flip-flops reset. The run starts in lock, so preset is high only for the
* operating point and the first 0.2 ns, long enough to clear the flip-flops
* (at ss the operating point otherwise leaves up set) and short enough that
* the preset divider moves czero by under 1 mV.
vpreset  presets  0        pwl(0 {vdd} 0.2n {vdd} {0.2n+tedge} 0)
rpreset  presets  preset   1k
vtrim0   trims0   0        0
rtrim0   trims0   trim0    1k
vtrim1   trims1   0        0
rtrim1   trims1   trim1    1k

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
* Start hold
* ----------------------------------------------------------------------------
* A bench source holds vctrl through a transmission gate until thold, so the
* varactors' start-up charge does not pull vctrl off its start value while
* the tank settles. The gate opens before the divider is freed.
vhold    holds    0        {vstart}
rhold    holds    hold_in  100
vhon     hons     0        pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
rhon     hons     hold_n   1k
vhoff    hoffs    0        pwl(0 0 {thold} 0 {thold+tedge} {vdd})
rhoff    hoffs    hold_p   1k
xhold_n  hold_in  hold_n   vctrl    0        sg13_lv_nmos w=4u  l=0.13u
xhold_p  hold_in  hold_p   vctrl    vddl     sg13_lv_pmos w=8u  l=0.13u

* ============================================================================
* PLL
* ============================================================================

xpll     vdd 0 ref en en en div_rst preset trim0 trim1 b0 b1 b2 b3 b4
+        clk_out vctrl q0 q1 q2 q3 above below sevtank_analog

* spine driver and its wire
xspine   spine    clk_out  vddl     0        sg13g2_inv_16
cwire    clk_out  0        20f
cspine   spine    0        100f

* synchronisers of the control logic
* q3 also drives the PFD, so its synchroniser is the kit's cell, whose
* clock-edge kick reaches the PFD's input. q0 to q2 and the monitor's
* outputs feed only the logic, which does not act in these runs, so each
* carries its synchroniser's D pin (1.55 fF in the typical Liberty). The
* five cells took a quarter of each run's CPU time.
xsync3   s3 s3n ref q3 vddl vddl 0 sg13g2_dfrbp_1
cd_q0    q0       0        1.55f
cd_q1    q1       0        1.55f
cd_q2    q2       0        1.55f

* window monitor outputs, 10 fF of wire each
cd_above above    0        1.55f
cd_below below    0        1.55f
cabove   above    0        10f
cbelow   below    0        10f

* vctrl starts at the hold level, czero at vzero: the hold fixes the
* oscillator's start-up history, and czero, behind R1, the frequency in lock.
.ic v(vctrl)={vstart} v(xpll.czero)={vzero} v(xpll.outp)=0.70 v(xpll.outn)=0.66

* No .option klu: a run continued from a snapshot of a KLU run crashes
* ngspice 45 in its first step, and KLU saves only a few percent here,
* where the devices' load takes nearly nine tenths of the time.

.tran 5p {tstop} 0 5p

* ============================================================================
* Run, snapshots and stop
* ============================================================================
* Snapshot k (file snap_k) is saved at the first time point after
* tsnap + k tgap, and the run stops after tend. loop_resume.sp continues a
* run from a snapshot, and the snapshot holds tstop, so a run that will be
* continued takes the tstop of the longest continuation.

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < nsnap
  let at = tsnap + k*tgap
  stop when time > $&at
  if k = 0
    run
  else
    resume
  end
  snsave snap_$&k
  delete all
  let k = k + 1
end
if tend < tstop
  stop when time > $&tend
end
if nsnap = 0
  run
else
  resume
end
let pll_mw = -i(vsup)*vsup*1000
let vdiff = v(xpll.outp) - v(xpll.outn)
let div2 = v(xpll.xdiv.div2p) - v(xpll.xdiv.div2n)
let div4 = v(xpll.xdiv.div4p) - v(xpll.xdiv.div4n)
wrdata loop.txt v(ref) v(q3) v(vctrl) pll_mw vdiff div2 div4 v(xpll.xdiv.clk) v(div_rst)
echo "tstop = $&tstop"
rusage time
.endc

.end
