* vco_fast.sp  tail settling after enable with the filter bypassed
* ============================================================================
* vco_fast.sp     tail settling after enable, filter bypassed
* ============================================================================

.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ============================================================================
* Parameters
* ============================================================================

.param vctrl  = 0.575
.param code   = 15
.param ten    = 10n
.param tedge  = 50p
.param tstop  = 300n

* ============================================================================
* Supplies, enable, band code and bias
* ============================================================================

vsup     vdd      0        {vdd}
vload    vddl     0        {vdd}

* The bias block runs from the start and the VCO is enabled at ten with
* fast already high, as after the control logic's reset.
vbias    enbs     0        {vdd}
rbias    enbs     en_bias  1k
ven      ens      0        pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren      ens      en       1k
vfast    fasts    0        {vdd}
rfast    fasts    fast     1k
vrst     rsts     0        {vdd}
rrst     rsts     rst      1k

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

xbias    vdd      0        en_bias  i_cp     i_vco    i_cml    i_buf    bias

vtune    tunes    0        {vctrl}
xrtune   tunes    vctrl    0        rppd     w=0.5u   l=192u
xlpf     vctrl    czero    0        lpf

* pump idle, both sides and the preset off, on its own supply
vsup_cp  vdd_cp   0        {vdd}
vidle_lo idle_lo  0        0
vidle_hi idle_hi  0        {vdd}
rup      idle_lo  up       1k
rupb     idle_hi  upb      1k
rdn      idle_lo  dn       1k
rdnb     idle_hi  dnb      1k
rpreset  idle_lo  preset   1k
xpump    vdd_cp   0        up       upb      dn       dnb      0        0        preset   i_cp     vctrl    czero    pump
.nodeset v(xpump.rep)={vctrl} v(xpump.vflt)={vctrl}

* ============================================================================
* Oscillator and its loads
* ============================================================================

xvco     vdd      0        en       fast     vctrl    i_vco    b0 b1 b2 b3 b4   outp outn  vco
xdiv     vdd      0        i_cml    rst      outp     outn     q0 q1 q2 q3  prescaler
xbuf     vdd      0        en       i_buf    outp     outn     clk_out  outbuf
xspine   spine    clk_out  vddl     0        sg13g2_inv_16
cwire    clk_out  0        20f
cspine   spine    0        100f
cq0      q0       0        10f
cq1      q1       0        10f
cq2      q2       0        10f
cq3      q3       0        10f

.option klu
.tran 5p {tstop} 0 5p

.control
save v(xvco.xcore.gate_t) v(outp) v(outn) @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
linearize v(xvco.xcore.gate_t) v(outp) v(outn) @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]
let itail = @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]
let vgate = v(xvco.xcore.gate_t)
let vdiff = v(outp) - v(outn)
wrdata fast.txt vgate itail vdiff
rusage time
.endc

.end
