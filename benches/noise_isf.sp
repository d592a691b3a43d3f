* noise_isf.sp  charge kicks into the running VCO on its real loads
* ============================================================================
* noise_isf.sp    charge kicks into the running VCO on its real loads
* ============================================================================

.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ============================================================================
* Parameters
* ============================================================================

.param vctrl  = 0.616
.param code   = 15
.param tstop  = 100n
.param tstep  = 2.5p

.csparam tstop = {tstop}

* ============================================================================
* Supplies, enable, band code and bias
* ============================================================================

vsup     vdd      0        {vdd}
vload    vddl     0        {vdd}
ven      ens      0        {vdd}
ren      ens      en       1k
* fast is low, as in lock, so a current into the tail node kicks the tail
* gate through Cgd as in the chip, and the pushing runs' settled starts take
* the filter's DC drop. The kicked run's own start leaves its kick on the
* tail gate for the filter's 9 to 14 us.
vfast    fasts    0        0
rfast    fasts    fast     1k

* counter held in reset, its clock and both CML stages running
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
xcp_load i_cp     i_cp     0        0        sg13_lv_nmos w=2.5u l=0.5u

* ============================================================================
* Control voltage through the loop filter
* ============================================================================

vtune    tunes    0        {vctrl}
xrtune   tunes    vctrl    0        rppd     w=0.5u   l=192u
xlpf     vctrl    czero    0        lpf
cpump    vctrl    0        0.3p                  ; pump output at 8 GHz, estimate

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

* ============================================================================
* Charge kicks
* ============================================================================
* kicks.spice holds the bench current sources from ground, ikick into outp
* and ikick_tail into the tail node (xvco.xcore.source), each a PWL list
* written by scripts/noiseruns.py into the run folder: short pulses for the
* kicked run, and a 50 uA step or nothing for the two pushing runs.

.include kicks.spice

.ic v(outp)=0.70 v(outn)=0.66 v(vctrl)={vctrl} v(czero)={vctrl}

* Maximum step T/100 for the kicked run and 5 ps for the pushing runs. The
* kick's phase shift is a few hundred femtoseconds, so the crossings need
* the finer grid.

* KLU gives the kicked run's figures of the default solver to 6 digits.
.option klu

.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.txt v(outp) v(outn) v(xvco.xcore.source)
echo "tstop = $&tstop"
rusage time
.endc

.end
