* chain.sp  VCO driving the prescaler and the output buffer
* ============================================================================
* chain.sp        VCO, prescaler and output buffer on real loads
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
.param code   = 16
.param trel   = 6n
.param tstop  = 60n
.param tedge  = 50p

.csparam trel  = {trel}
.csparam tstop = {tstop}
.csparam vsup  = {vdd}

* ============================================================================
* Supplies, enables and band code
* ============================================================================

vsup     vdd      0        {vdd}
vam_vco  vdd      vdd_vco  0
vam_div  vdd      vdd_div  0
vam_buf  vdd      vdd_buf  0
vam_bias vdd      vdd_bias 0

ven      ens      0        {vdd}
ren      ens      en       1k
* fast is high, as through the amplitude wait, so the start's kick on the
* tail gate settles through the bypass and not over the filter's 9 to 14 us.
vfast    fasts    0        {vdd}
rfast    fasts    fast     1k
vrst     rsts     0        pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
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

* loop filter on vctrl, level through 100 kohm as from the pump
vtune    tune     0        {vctrl}
xrtune   tune     vctrl    0        rppd     w=0.5u   l=192u
xlpf     vctrl    czero    0        lpf
cpump    vctrl    0        0.3p                  ; pump output at 8 GHz, estimate

* ============================================================================
* Blocks
* ============================================================================

xbias    vdd_bias 0        en       i_cp     i_vco    i_cml    i_buf    bias
xvco     vdd_vco  0        en       fast     vctrl    i_vco    b0 b1 b2 b3 b4   outp outn  vco
xdiv     vdd_div  0        i_cml    rst      outp     outn     q0 q1 q2 q3  prescaler
xbuf     vdd_buf  0        en       i_buf    outp     outn     clk_out  outbuf

* pump mirror input stands in as the load of i_cp
xcp_load i_cp     i_cp     0        0        sg13_lv_nmos w=2.5u l=0.5u

* spine driver and its wire
xspine   spine    clk_out  vdd      0        sg13g2_inv_16
cwire    clk_out  0        20f
cspine   spine    0        100f

* PFD and synchroniser inputs on q3, alike on q0 to q2
cq0      q0       0        10f
cq1      q1       0        10f
cq2      q2       0        10f
cq3      q3       0        10f

.ic v(outp)=0.70 v(outn)=0.66 v(vctrl)={vctrl} v(czero)={vctrl}

* KLU reads the same waveforms as the default solver to 7 digits and runs
* the oscillator about 30 % faster.
.option klu

.tran 5p {tstop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
let div2 = v(xdiv.div2p) - v(xdiv.div2n)
let div4 = v(xdiv.div4p) - v(xdiv.div4n)
wrdata chain.txt vdiff div2 div4 v(xdiv.clk) v(q3) v(rst) v(clk_out) v(q0) v(q1) v(q2)
meas tran i_vco  avg i(vam_vco)  from=$&trel to=$&tstop
meas tran i_div  avg i(vam_div)  from=$&trel to=$&tstop
meas tran i_buf  avg i(vam_buf)  from=$&trel to=$&tstop
meas tran i_bias avg i(vam_bias) from=$&trel to=$&tstop
let p_vco_mw  = i_vco*vsup*1000
let p_div_mw  = i_div*vsup*1000
let p_buf_mw  = i_buf*vsup*1000
let p_bias_mw = i_bias*vsup*1000
echo "trel = $&trel"
echo "tstop = $&tstop"
echo "p_vco_mw = $&p_vco_mw"
echo "p_div_mw = $&p_div_mw"
echo "p_buf_mw = $&p_buf_mw"
echo "p_bias_mw = $&p_bias_mw"
rusage time
.endc

.end
