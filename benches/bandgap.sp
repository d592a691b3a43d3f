* bandgap.sp  reference output, line, power and start-up
* ============================================================================
* bandgap.sp      reference output, line, power and start-up
* ============================================================================

* With start_run = 0 the deck runs the operating point alone, which the
* mismatch samples judge. With start_run = 1 it adds the three start-ups.
.param start_run = 0
.param ten       = 1u
.param tedge     = 80p
.param tslow     = 100u
.param tfast     = 10n
.param tstop_en  = 12u
.param tstop_slow = {tslow + 12u}

.csparam vsup       = {vdd}
.csparam start_run  = {start_run}
.csparam ten        = {ten}
.csparam tslow      = {tslow}
.csparam tfast      = {tfast}
.csparam tedge      = {tedge}
.csparam tstop_en   = {tstop_en}
.csparam tstop_slow = {tstop_slow}

* ----------------------------------------------------------------------------
* Operating point: supply up, en high through 1 kohm
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam      vdd      vdd_bg   0
ven      en_src   0        {vdd}
ren      en_src   en       1k
xdut     vdd_bg   0        en       iref     bandgap

* the monitor's ladder, 314 kohm of rppd w = 1 um in eight pieces
xl1      iref     l1       0        rppd     w=1u     l=151u
xl2      l1       l2       0        rppd     w=1u     l=151u
xl3      l2       l3       0        rppd     w=1u     l=151u
xl4      l3       l4       0        rppd     w=1u     l=151u
xl5      l4       l5       0        rppd     w=1u     l=151u
xl6      l5       l6       0        rppd     w=1u     l=151u
xl7      l6       l7       0        rppd     w=1u     l=151u
xl8      l7       0        0        rppd     w=1u     l=151u

.if (start_run == 1)

* ----------------------------------------------------------------------------
* Start-up from en, supply up
* ----------------------------------------------------------------------------
vsup_e   vdd_e    0        {vdd}
ven_e    ens_e    0        pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren_e    ens_e    en_e     1k
xen      vdd_e    0        en_e     iref_e   bandgap
xle1     iref_e   le1      0        rppd     w=1u     l=604u
xle2     le1      0        0        rppd     w=1u     l=604u

* ----------------------------------------------------------------------------
* Start-up from 0 V, slow and fast supply ramps, en tied to the supply
* ----------------------------------------------------------------------------
vsup_s   vdd_s    0        pwl(0 0 {tslow} {vdd})
ren_s    vdd_s    en_s     1k
xslow    vdd_s    0        en_s     iref_s   bandgap
xls1     iref_s   ls1      0        rppd     w=1u     l=604u
xls2     ls1      0        0        rppd     w=1u     l=604u

vsup_f   vdd_f    0        pwl(0 0 {tfast} {vdd})
ren_f    vdd_f    en_f     1k
xfast    vdd_f    0        en_f     iref_f   bandgap
xlf1     iref_f   lf1      0        rppd     w=1u     l=604u
xlf2     lf1      0        0        rppd     w=1u     l=604u

.endif

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
op
let vref_mv  = v(iref) * 1e3
let power_uw = -i(vsup) * $&vsup * 1e6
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

if start_run = 1
  * Trapezoidal steps ring on the mirror gates after the kick, as on the
  * bias block's receivers, so the start-ups run on gear.
  option method=gear
  alter vsup dc = $&vsup
  alter ven dc = $&vsup

  * en and fast ramp, 5 ns steps
  tran 1n $&tstop_en 0 5n
  let from_en = tstop_en - 0.5u
  meas tran fin_e avg v(iref_e) from=$&from_en to=$&tstop_en
  meas tran fin_f avg v(iref_f) from=$&from_en to=$&tstop_en
  * a core already settled at the ramp's end reads 0
  let err_e = abs(v(iref_e) - fin_e)
  let err_f = abs(v(iref_f) - fin_f)
  meas tran ok_e when err_e=4m cross=last
  meas tran ok_f when err_f=4m cross=last
  let start_en_us   = (ok_e - ten - tedge/2) * 1e6
  let start_fast_us = (ok_f - tfast) * 1e6
  if start_fast_us lt 0
    let start_fast_us = 0
  end
  set start_en_us   = "$&start_en_us"
  set start_fast_us = "$&start_fast_us"
  set fin_e = "$&fin_e"
  set fin_f = "$&fin_f"

  * slow ramp, 20 ns steps
  tran 5n $&tstop_slow 0 20n
  let from_slow = tstop_slow - 0.5u
  meas tran fin_s avg v(iref_s) from=$&from_slow to=$&tstop_slow
  let err_s = abs(v(iref_s) - fin_s)
  meas tran ok_s when err_s=4m cross=last
  let start_slow_us = (ok_s - tslow) * 1e6
  if start_slow_us lt 0
    let start_slow_us = 0
  end

  * A run that never starts has no final value near the operating point,
  * so it prints no start-up figure and fails its row.
  let started_e = abs($fin_e - $vref) lt 4m
  let started_f = abs($fin_f - $vref) lt 4m
  let started_s = abs(fin_s - $vref) lt 4m
  if started_e
    echo "start_en_us = $start_en_us"
  else
    echo "Error: no start-up from en, iref ends at $fin_e V"
  end
  if started_f
    echo "start_fast_us = $start_fast_us"
  else
    echo "Error: no start-up from the fast ramp, iref ends at $fin_f V"
  end
  if started_s
    echo "start_slow_us = $&start_slow_us"
  else
    echo "Error: no start-up from the slow ramp, iref ends at $&fin_s V"
  end
end
.endc

.end
