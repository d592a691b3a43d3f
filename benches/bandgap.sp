* bandgap.sp  reference output, line, power and start-up
* ============================================================================
* bandgap.sp      reference output, line, power and start-up
* ============================================================================

* With start_run = 0 the deck runs the operating point alone, which the
* mismatch samples judge. start_run = 1 runs the start-ups from en and from
* the fast supply ramp, start_run = 2 the one from the slow ramp.
.param start_run = 0
.param ten       = 0.5u
.param tedge     = 80p
.param tper      = 8n
.param vctrl_dc  = 0.575
.param tslow     = 100u
.param tfast     = 10n
.param tstop_en  = 10u
.param tstop_slow = {tslow + 4u}

.csparam vsup       = {vdd}
.csparam start_run  = {start_run}
.csparam ten        = {ten}
.csparam tslow      = {tslow}
.csparam tfast      = {tfast}
.csparam tedge      = {tedge}
.csparam tstop_en   = {tstop_en}
.csparam tstop_slow = {tstop_slow}

* Every reference drives its own window monitor, whose ladder is the load
* and whose top tap is iref. A monitor is clocked at 125 MHz through 1 kohm
* with 80 ps edges in the operating-point runs and held in precharge in the
* start-up runs, en and mon_en are high through 1 kohm, vctrl sits at
* 0.575 V through 1 kohm, and each output carries its synchroniser's D pin
* and 10 fF of wire. The monitors have supplies of their own, so the power
* is the reference's alone. A clock is a unit pulse times its supply, so it
* follows the line runs' supply steps and the supply ramps.
.if (start_run == 0)
vck1     ck1      0        pulse(1 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
.else
vck1     ck1      0        1
.endif

.if (start_run == 0)

* ----------------------------------------------------------------------------
* Operating point: supply up, en high through 1 kohm
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam      vdd      vdd_bg   0
vam_mon  vdd      vdd_mon  0
ven      en_src   0        {vdd}
ren      en_src   en       1k
xdut     vdd_bg   0        en       iref     bandgap

bclk     clk_src  0        v = v(vdd)*v(ck1)
rclk     clk_src  clk      1k
cw_clk   clk      0        50f
vctl     vctrl_src 0       {vctrl_dc}
rctl     vctrl_src vctrl   1k
ren_mon  en_src   en_mon   1k
rmon     en_src   mon_en   1k
xmon     vdd_mon  0        en_mon   mon_en   clk      vctrl    iref     above    below    vmon
cd_a     above    0        1.55f
cw_a     above    0        10f
cd_b     below    0        1.55f
cw_b     below    0        10f

.endif

.if (start_run == 1)

* ----------------------------------------------------------------------------
* Start-up from en, supply up
* ----------------------------------------------------------------------------
vsup_e   vdd_e    0        {vdd}
ven_e    ens_e    0        pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren_e    ens_e    en_e     1k
xen      vdd_e    0        en_e     iref_e   bandgap
bclk_e   clke_src 0        v = v(vdd_e)*v(ck1)
rclk_e   clke_src clk_e    1k
cw_clk_e clk_e    0        50f
vctl_e   ctle_src 0        {vctrl_dc}
rctl_e   ctle_src vctrl_e  1k
ren_me   vdd_e    en_me    1k
rmon_e   vdd_e    mon_e    1k
xmon_e   vdd_e    0        en_me    mon_e    clk_e    vctrl_e  iref_e   above_e  below_e  vmon
cd_ae    above_e  0        1.55f
cw_ae    above_e  0        10f
cd_be    below_e  0        1.55f
cw_be    below_e  0        10f

* ----------------------------------------------------------------------------
* Start-up from 0 V, fast supply ramp, en tied to the supply
* ----------------------------------------------------------------------------
* vctrl scales with the ramped supply, as it would from the loop filter,
* so no input of the monitor stands above its supply.
vsup_f   vdd_f    0        pwl(0 0 {tfast} {vdd})
ren_f    vdd_f    en_f     1k
xfast    vdd_f    0        en_f     iref_f   bandgap
bclk_f   clkf_src 0        v = v(vdd_f)*v(ck1)
rclk_f   clkf_src clk_f    1k
cw_clk_f clk_f    0        50f
bctl_f   ctlf_src 0        v = {vctrl_dc}*v(vdd_f)/{vdd}
rctl_f   ctlf_src vctrl_f  1k
ren_mf   vdd_f    en_mf    1k
rmon_f   vdd_f    mon_f    1k
xmon_f   vdd_f    0        en_mf    mon_f    clk_f    vctrl_f  iref_f   above_f  below_f  vmon
cd_af    above_f  0        1.55f
cw_af    above_f  0        10f
cd_bf    below_f  0        1.55f
cw_bf    below_f  0        10f

.endif

.if (start_run == 2)

* ----------------------------------------------------------------------------
* Start-up from 0 V, slow supply ramp, en tied to the supply
* ----------------------------------------------------------------------------
* The monitor's clock is held high, in precharge, through the start-up
* runs. The taps settle through the ladder and their filters alone, and the
* start-ups at tt read within 0.04 us of runs with the monitor clocked
* (6.11 against 6.14 us from en at 1.14 V) for a twentieth of the CPU.
* Clocked over the whole slow ramp the run took tens of minutes of CPU.
vsup_s   vdd_s    0        pwl(0 0 {tslow} {vdd})
ren_s    vdd_s    en_s     1k
xslow    vdd_s    0        en_s     iref_s   bandgap
bclk_s   clks_src 0        v = v(vdd_s)*v(ck1)
rclk_s   clks_src clk_s    1k
cw_clk_s clk_s    0        50f
bctl_s   ctls_src 0        v = {vctrl_dc}*v(vdd_s)/{vdd}
rctl_s   ctls_src vctrl_s  1k
ren_ms   vdd_s    en_ms    1k
rmon_s   vdd_s    mon_s    1k
xmon_s   vdd_s    0        en_ms    mon_s    clk_s    vctrl_s  iref_s   above_s  below_s  vmon
cd_as    above_s  0        1.55f
cw_as    above_s  0        10f
cd_bs    below_s  0        1.55f
cw_bs    below_s  0        10f

.endif

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
if start_run = 0
  op
  let vref_mv  = v(iref) * 1e3
  let power_uw = i(vam) * $&vsup * 1e6
  let vref     = v(iref)
  set vref     = "$&vref"
  echo "vref_mv = $&vref_mv"
  echo "power_uw = $&power_uw"

  * emitter voltages of the core, against the pnpMPA's -40 to 125 C range
  let veb_a_v   = v(xdut.na)
  let veb_b_v   = v(xdut.eb)
  let i_a_ua    = (@n.xdut.xm_a1.nsg13_lv_pmos[ids] + @n.xdut.xm_a2.nsg13_lv_pmos[ids]
+              + @n.xdut.xm_a3.nsg13_lv_pmos[ids] + @n.xdut.xm_a4.nsg13_lv_pmos[ids]) * 1e6
  let i_b_ua    = (@n.xdut.xm_b1.nsg13_lv_pmos[ids] + @n.xdut.xm_b2.nsg13_lv_pmos[ids]
+              + @n.xdut.xm_b3.nsg13_lv_pmos[ids] + @n.xdut.xm_b4.nsg13_lv_pmos[ids]) * 1e6
  let i_out_ua  = @n.xdut.xm_out.nsg13_lv_pmos[ids] * 1e6
  let i_amp_ua  = @n.xdut.xm_tail.nsg13_lv_pmos[ids] * 1e6
  let i_tail_ua = @n.xdut.xtail.nsg13_lv_nmos[ids] * 1e6
  let amp_in_mv = (v(xdut.ta) - v(xdut.tb)) * 1e3
  let vsd_out_v = $&vsup - v(iref)
  let vsd_core_v = $&vsup - v(xdut.na)
  echo "veb_a_v = $&veb_a_v"
  echo "veb_b_v = $&veb_b_v"
  echo "i_a_ua = $&i_a_ua"
  echo "i_b_ua = $&i_b_ua"
  echo "i_out_ua = $&i_out_ua"
  echo "i_amp_ua = $&i_amp_ua"
  echo "i_tail_ua = $&i_tail_ua"
  echo "amp_in_mv = $&amp_in_mv"
  echo "vsd_out_v = $&vsd_out_v"
  echo "vsd_core_v = $&vsd_core_v"

  * line: both supply ends in the same run
  alter vsup dc = 1.14
  alter ven dc = 1.14
  op
  let v_low = v(iref)
  set v_low = "$&v_low"
  alter vsup dc = 1.26
  alter ven dc = 1.26
  op
  let line_mv = abs(v(iref) - $v_low) * 1e3
  echo "line_mv = $&line_mv"
end

* The start-ups run on trap. On gear the monitor's enable inverter stopped
* the run at 1.26 V with a timestep too small. A start-up is the
* time after which iref stays within 4 mV of its mean over the run's last
* 0.5 us. A run that never starts ends far from 0.785 V, so a mean more
* than 25 mV off prints no figure and fails its row. A core already
* settled by a ramp's end reads 0.
if start_run = 1
  tran 1n $&tstop_en 0 5n
  let from_en = tstop_en - 0.5u
  meas tran fin_e avg v(iref_e) from=$&from_en to=$&tstop_en
  meas tran fin_f avg v(iref_f) from=$&from_en to=$&tstop_en
  let err_e = abs(v(iref_e) - fin_e)
  let err_f = abs(v(iref_f) - fin_f)
  meas tran ok_e when err_e=4m cross=last
  meas tran ok_f when err_f=4m cross=last
  let start_en_us   = (ok_e - ten - tedge/2) * 1e6
  let start_fast_us = (ok_f - tfast) * 1e6
  if start_fast_us lt 0
    let start_fast_us = 0
  end
  if abs(fin_e - 0.785) lt 25m
    echo "start_en_us = $&start_en_us"
  else
    echo "Error: no start-up from en, iref ends at $&fin_e V"
  end
  if abs(fin_f - 0.785) lt 25m
    echo "start_fast_us = $&start_fast_us"
  else
    echo "Error: no start-up from the fast ramp, iref ends at $&fin_f V"
  end
end

if start_run = 2
  tran 5n $&tstop_slow 0 20n
  let from_slow = tstop_slow - 0.5u
  meas tran fin_s avg v(iref_s) from=$&from_slow to=$&tstop_slow
  let err_s = abs(v(iref_s) - fin_s)
  meas tran ok_s when err_s=4m cross=last
  let start_slow_us = (ok_s - tslow) * 1e6
  if start_slow_us lt 0
    let start_slow_us = 0
  end
  if abs(fin_s - 0.785) lt 25m
    echo "start_slow_us = $&start_slow_us"
  else
    echo "Error: no start-up from the slow ramp, iref ends at $&fin_s V"
  end
end
.endc

.end
