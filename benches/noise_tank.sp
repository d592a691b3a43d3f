* noise_tank.sp  device noise into the tank held at one point of the cycle
* ============================================================================
* noise_tank.sp   device noise into the tank held at one point of the cycle
* ============================================================================

.include header.spice
.include cells.spice
.include circuits/prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ============================================================================
* Parameters
* ============================================================================

.param vctrl  = 0.616
.param code   = 15
.param vp     = 0.70
.param vn     = 0.66
.param vs     = 0.25
.param rhold  = 1


* KLU breaks the noise analysis
.option sparse

* Plain Newton is skipped because it fails with both tank nodes held
* through 1 ohm. Gmin stepping is kept, because with the idle pump source
* stepping alone found no operating point at fast.
.option noopiter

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
* Core, bank and loads, tank held
* ============================================================================
* The coil is left out, because its 2.5 ohm would short the two held
* voltages. Its loss is added to the budget as a parallel resistor. Both
* tank nodes are held through rhold, so v(outp) and v(outn) are rhold times
* the noise currents into each node.

xcore    vdd      0        en       fast     vctrl    i_vco    outp     outn     vco_core
xbank    outp     outn     0        b0 b1 b2 b3 b4                    bank
xdiv     vdd      0        i_cml    rst      outp     outn     q0 q1 q2 q3  prescaler
xbuf     vdd      0        en       i_buf    outp     outn     clk_out  outbuf

xspine   spine    clk_out  vddl     0        sg13g2_inv_16
cwire    clk_out  0        20f
cspine   spine    0        100f
cq0      q0       0        10f
cq1      q1       0        10f
cq2      q2       0        10f
cq3      q3       0        10f

vhold_p  hold_p   0        dc {vp} ac 1
vhold_n  hold_n   0        dc {vn}
rhold_p  hold_p   outp     {rhold}
rhold_n  hold_n   outn     {rhold}

* The tail node is open for the two tank analyses (1 Tohm adds 2e-32 A^2/Hz)
* and held through 1 ohm for the third, where v(xcore.source) is 1 ohm
* times the noise current into the tail node with the tank still held.
vhold_s  hold_s   0        dc {vs}
rhold_s  hold_s   xcore.source  1e12

.control
set filetype=ascii
noise v(outp) vhold_p dec 4 1k 10g 1
setplot noise1
write tank_outp.raw all
noise v(outn) vhold_p dec 4 1k 10g 1
setplot noise3
write tank_outn.raw all
alter rhold_s = 1
noise v(xcore.source) vhold_p dec 4 1k 10g 1
setplot noise5
write tank_tail.raw all
rusage time
.endc

.end
