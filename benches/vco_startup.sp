* vco_startup.sp  small-signal start-up margin of the VCO at one code
* ============================================================================
* vco_startup.sp    small-signal start-up margin at one code and vctrl
* ============================================================================

.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ============================================================================
* Parameters
* ============================================================================

.param vctrl  = 0.35
.param code   = 31
.param fstart = 2.8e9
.param fstop  = 5.2e9

.csparam fstart = {fstart}
.csparam fstop  = {fstop}

.option klu

* ============================================================================
* Supplies, enable, band code and bias
* ============================================================================

vsup     vdd      0        {vdd}
vload    vddl     0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
vfast    fasts    0        0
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

xbias    vdd      0        en       i_cp     i_vco    i_cml    i_buf    bias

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
* Oscillator and its loads, as in the band sweep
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

* Test current across the tank. At the balanced operating point the coil
* shorts the tank, so the pairs sit where the oscillation must start from.
itest    outn     outp     dc 0 ac 1

* ============================================================================
* Coil and bank alone at the same code
* ============================================================================
* Their loss is read at the whole oscillator's resonance. The 1 Gohm pins
* the otherwise floating tank nodes for the operating point.

xbank_t  tp       tn       0        b0 b1 b2 b3 b4   bank
xcoil_t  tp       tn       0        coil
rpin_t   tp       0        1e9
itank    tn       tp       dc 0 ac 1

.control
op
let itail_ma   = @n.xvco.xcore.xtail.nsg13_lv_nmos[ids]*1e3
let vds_tail   = v(xvco.xcore.source)
let vdss_tail  = @n.xvco.xcore.xtail.nsg13_lv_nmos[vdss]
let vcm        = v(outp)
let vb_n       = v(xvco.xcore.vb_n)
let gm_n       = @n.xvco.xcore.xn_p.nsg13_lv_nmos[gm]
let gm_p       = @n.xvco.xcore.xp_p.nsg13_lv_pmos[gm]
let gds_n      = @n.xvco.xcore.xn_p.nsg13_lv_nmos[gds]
let gds_p      = @n.xvco.xcore.xp_p.nsg13_lv_pmos[gds]
let ivco_ua    = @n.xbias.xo_vco.nsg13_lv_pmos[ids]*1e6
let ivdd_ma    = -i(vsup)*1e3
echo "itail_ma = $&itail_ma"
echo "vds_tail = $&vds_tail"
echo "vdss_tail = $&vdss_tail"
echo "vcm = $&vcm"
echo "vb_n = $&vb_n"
let gm_n_ms = gm_n*1e3
echo "gm_n_ms = $&gm_n_ms"
let gm_p_ms = gm_p*1e3
echo "gm_p_ms = $&gm_p_ms"
let gds_n_ms = gds_n*1e3
echo "gds_n_ms = $&gds_n_ms"
let gds_p_ms = gds_p*1e3
echo "gds_p_ms = $&gds_p_ms"
echo "ivco_ua = $&ivco_ua"
echo "ivdd_ma = $&ivdd_ma"

ac lin 481 $&fstart $&fstop
let ynet   = 1/(v(outp) - v(outn))
let gnet   = real(ynet)
let bnet   = imag(ynet)
let ytank  = 1/(v(tp) - v(tn))
let gtank  = real(ytank)
let fhz    = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata startup.txt fhz gnet bnet gtank
rusage time
.endc

.end
