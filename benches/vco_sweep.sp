* vco_sweep.sp  VCO band sweep at one vctrl, tank on its real loads
* ============================================================================
* vco_sweep.sp    band sweep of the VCO at one vctrl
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
.param tcode  = 3n
.param codes  = 32
.param first  = 0
.param lead   = 5n
.param tstop  = {lead + codes*tcode}
.param tedge  = 50p
.param bypass = 0
.param tfirst = 5p

.csparam tcode = {tcode}
.csparam first = {first}
.csparam codes = {codes}
.csparam lead  = {lead}

* ============================================================================
* Supplies, enable and bias
* ============================================================================

vsup     vdd      0        {vdd}
vload    vddl     0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
* fast is low, as in the chip from the band search on, so the tail gate
* sits behind its filter with the filter's DC drop. A run that steps the
* code from a plain start sets bypass = 1 and closes the bypass instead.
* With the filter open, each code's move of the tail's drain kicks the
* tail gate through Cgd (0.036 of the drain's move) for the filter's 9 to
* 14 us. Over the bank at tt that put the gate 0.1 mV below to 1.4 mV above
* its DC level, against a drop of 0.62 mV.
vfast    fasts    0        {bypass*vdd}
rfast    fasts    fast     1k

* The counter is held in reset. Its clock and the CML stages still run, so
* the tank sees the prescaler as in the loop before release.
vrst     rsts     0        {vdd}
rrst     rsts     rst      1k

xbias    vdd      0        en       i_cp     i_vco    i_cml    i_buf    bias
xcp_load i_cp     i_cp     0        0        sg13_lv_nmos w=2.5u l=0.5u

* ============================================================================
* Control voltage
* ============================================================================
* The loop filter sits on vctrl as in the loop. The pump is a current
* source, so the level comes through 100 kohm, and the 8 GHz kickback is
* held only by C2 and the pump's output capacitance.

vtune    tunes    0        {vctrl}
xrtune   tunes    vctrl    0        rppd     w=0.5u   l=192u
xlpf     vctrl    czero    0        lpf
cpump    vctrl    0        0.3p                  ; pump output at 8 GHz, estimate

* ============================================================================
* Band code
* ============================================================================
* Bit k of code first+i is a square wave of period 2^(k+1) tcode, so pulse
* sources replace a long PWL list. A bit that starts high is drawn inverted.

.param r0 = {first - 2*floor(first/2)}
.param r1 = {first - 4*floor(first/4)}
.param r2 = {first - 8*floor(first/8)}
.param r3 = {first - 16*floor(first/16)}
.param r4 = {first - 32*floor(first/32)}

vb0  bit0 0 pulse({r0>=1 ? vdd : 0}  {r0>=1 ? 0 : vdd}  {lead + (r0>=1 ? 2-r0 : 1-r0)*tcode}   {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vb1  bit1 0 pulse({r1>=2 ? vdd : 0}  {r1>=2 ? 0 : vdd}  {lead + (r1>=2 ? 4-r1 : 2-r1)*tcode}   {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vb2  bit2 0 pulse({r2>=4 ? vdd : 0}  {r2>=4 ? 0 : vdd}  {lead + (r2>=4 ? 8-r2 : 4-r2)*tcode}   {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vb3  bit3 0 pulse({r3>=8 ? vdd : 0}  {r3>=8 ? 0 : vdd}  {lead + (r3>=8 ? 16-r3 : 8-r3)*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vb4  bit4 0 pulse({r4>=16 ? vdd : 0} {r4>=16 ? 0 : vdd} {lead + (r4>=16 ? 32-r4 : 16-r4)*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
rb0  bit0 b0 1k
rb1  bit1 b1 1k
rb2  bit2 b2 1k
rb3  bit3 b3 1k
rb4  bit4 b4 1k

* ============================================================================
* Oscillator and its loads
* ============================================================================

xvco     vdd      0        en       fast     vctrl    i_vco    b0 b1 b2 b3 b4   outp outn  vco
xdiv     vdd      0        i_cml    rst      outp     outn     q0 q1 q2 q3  prescaler
xbuf     vdd      0        en       i_buf    outp     outn     clk_out  outbuf

* spine driver and its wire
xspine   spine    clk_out  vddl     0        sg13g2_inv_16
cwire    clk_out  0        20f
cspine   spine    0        100f

* PFD and synchroniser inputs
cq0      q0       0        10f
cq1      q1       0        10f
cq2      q2       0        10f
cq3      q3       0        10f

* Kick of 40 mV across the tank at about its running CM. The filter starts
* charged to vctrl, since its time constant is far beyond the run.
.ic v(outp)=0.70 v(outn)=0.66 v(vctrl)={vctrl} v(czero)={vctrl}

* KLU reads the same waveforms as the default solver to 7 digits and runs
* the oscillator about 30 % faster.
.option klu

* tfirst sets only the first time step. A settled start that fails its
* first step is run again with another one (settled.py).
.tran {tfirst} {tstop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
wrdata sweep.txt vdiff v(vctrl)
meas tran isup avg i(vsup)
let ivdd_ma = -isup*1000
let tail_drop_mv = (v(xvco.xcore.gate_f)[0] - v(xvco.xcore.gate_t)[0])*1000
echo "tcode = $&tcode"
echo "first = $&first"
echo "codes = $&codes"
echo "lead = $&lead"
echo "ivdd_ma = $&ivdd_ma"
echo "tail_drop_mv = $&tail_drop_mv"
rusage time
.endc

.end
