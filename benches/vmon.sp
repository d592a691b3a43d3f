* vmon.sp  window monitor thresholds, hysteresis, kick and power
* ============================================================================
* vmon.sp         window monitor thresholds, hysteresis, kick and power
* ============================================================================

.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n

* design thresholds, the centres of the sweeps and the kick runs
.param th_hh = 0.785
.param th_hl = 0.775
.param th_lh = 0.375
.param th_ll = 0.365

* The deck holds two circuits. With kick_run = 0 vctrl is swept through
* 1 kohm for the thresholds and the power. With kick_run = 1 vctrl sits on
* the loop filter behind 10 Mohm at a tap, for the kick alone, so the
* mismatch samples, which judge no kick, skip those runs.
.param kick_run = 0
.param vkick    = 0.6

* With clear_run = 1 each comparator is latched beyond its outer threshold,
* vctrl is moved into its hysteresis, en is pulsed low for three cycles and
* the output read again, which must then read inside.
.param clear_run = 0

* ----------------------------------------------------------------------------
* Supplies, clock and enable
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam      vdd      vdd_mon  0

* clk starts high, so both comparators start in precharge. It is held high
* while vctrl crosses from the upper to the lower windows: vclk stops after
* n_run pulses, and vclk2 in series takes over at the edge t_resume. The
* driver is 1 kohm into the clock wire. Through 50 ohm the clock net was
* far stiffer than the steps between edges, and trapezoidal integration
* rang on it until the run stopped with a timestep too small.
vclk     clk_a    0        pulse({vdd} 0 {tfirst} {tedge} {tedge} {tper/2-tedge} {tper} {n_run})
vclk2    clk_src  clk_a    pulse(0 {-vdd} {t_resume} {tedge} {tedge} {tper/2-tedge} {tper})
rclk     clk_src  clk      1k
cw_clk   clk      0        50f

ven      en_src   0        {vdd}
ren      en_src   en       1k
.if (clear_run == 0)
rmon     en_src   mon_en   1k
.endif

* ----------------------------------------------------------------------------
* Monitor and its loads
* ----------------------------------------------------------------------------
xbg      vdd      0        en       iref     bandgap
xdut     vdd_mon  0        en       mon_en   clk      vctrl    iref     above    below    vmon

* Each output carries its synchroniser's D pin (1.55 fF in the typical
* Liberty). The synchroniser samples on the rising edge, while the latch
* decides on the falling one, and with the two kit cells in place the
* thresholds, kick and power read within 0.1 mV, 0.1 uV and 0.01 uW at tt
* for two and a half times the CPU time.
cd_a     above    0        1.55f
cd_b     below    0        1.55f
cw_a     above    0        10f
cw_b     below    0        10f

* The run starts between the windows, so neither output is asserted. A
* latch left midway at the operating point would leave both tap switches
* half on.
.if (clear_run == 0)
.ic v(xdut.q_h)=0 v(xdut.q_hb)={vdd} v(xdut.q_l)=0 v(xdut.q_lb)={vdd}
.endif

* ----------------------------------------------------------------------------
* Sweeps through the four thresholds
* ----------------------------------------------------------------------------
* The filtered input of each comparator (fil_inh, fil_inl) ramps through a
* window of marg either side of each tap, by fine_step a cycle within
* fine_half of the tap and by coarse_step a cycle further out. vctrl leads
* the filtered node by its time constant times the slope, so the node
* follows the ramp from the first cycle. The time constants, tau_h and
* tau_l, are read from an AC run ahead of the sweep, as the corners move
* them by up to 20 %. Between the upper and the lower windows vctrl sits at
* 0 V for the time the filter takes to reach the next window.
.param tau_h       = 200n
.param tau_l       = 200n
.param fine_step   = 1m
.param coarse_step = 10m
.param fine_half   = 10m
.param marg        = 40m
.param fine        = {fine_step/tper}
.param coarse      = {coarse_step/tper}
.param t_fine      = {2*fine_half/fine}
.param t_coarse    = {(marg - fine_half)/coarse}

.param v_hh = {th_hh}
.param v_hl = {th_hl}
.param v_lh = {th_lh}
.param v_ll = {th_ll}

* upper windows: up through v_hh, then down through v_hl
.param t_1  = {tfirst + tper}
.param t_1a = {t_1 + t_coarse}
.param t_1b = {t_1a + t_fine}
.param t_2  = {t_1b + t_coarse}
.param t_2a = {t_2 + (v_hh - v_hl)/coarse + t_coarse}
.param t_2b = {t_2a + t_fine}
.param t_3  = {t_2b + t_coarse}

* crossing with the clock held, then down through v_ll and up through v_lh
.param n_run    = {ceil((t_3 - tfirst)/tper) + 1}
.param t_hold   = {tfirst + (n_run - 1)*tper + tper/2}
.param t_4      = {t_3 + tau_l*ln((v_hl - marg)/(v_ll + marg))}
.param t_resume = {tfirst + floor((t_4 - tfirst)/tper)*tper}
.param t_4a = {t_4 + t_coarse}
.param t_4b = {t_4a + t_fine}
.param t_5  = {t_4b + t_coarse}
.param t_5a = {t_5 + (v_lh - v_ll)/coarse + t_coarse}
.param t_5b = {t_5a + t_fine}
.param t_6  = {t_5b + t_coarse}
.param t_step = 100p

* kick runs: two cycles to settle, then three read
.param t_kick      = {tfirst + 5*tper}
.param t_kick_from = {tfirst + 2*tper}

.csparam tper   = {tper}
.csparam tfall  = {tfirst}
.csparam t_1    = {t_1}
.csparam t_2    = {t_2}
.csparam t_3    = {t_3}
.csparam t_hold = {t_hold}
.csparam t_4    = {t_4}
.csparam t_5    = {t_5}
.csparam t_6    = {t_6}
.csparam t_kick      = {t_kick}
.csparam t_kick_from = {t_kick_from}
.csparam kick_run    = {kick_run}
.csparam clear_run   = {clear_run}
.csparam v_hh        = {v_hh}
.csparam v_ll        = {v_ll}

.if (kick_run + clear_run == 0)
vramp    ramp_src 0        dc {v_hh - marg} ac 1 pwl(0 {v_hh-marg} {t_1} {v_hh-marg}
+  {t_1+t_step}  {v_hh-marg+tau_h*coarse}     {t_1a} {v_hh-fine_half+tau_h*coarse}
+  {t_1a+t_step} {v_hh-fine_half+tau_h*fine}  {t_1b} {v_hh+fine_half+tau_h*fine}
+  {t_1b+t_step} {v_hh+fine_half+tau_h*coarse} {t_2} {v_hh+marg+tau_h*coarse}
+  {t_2+t_step}  {v_hh+marg-tau_h*coarse}     {t_2a} {v_hl+fine_half-tau_h*coarse}
+  {t_2a+t_step} {v_hl+fine_half-tau_h*fine}  {t_2b} {v_hl-fine_half-tau_h*fine}
+  {t_2b+t_step} {v_hl-fine_half-tau_h*coarse} {t_3} {v_hl-marg-tau_h*coarse}
+  {t_3+t_step}  0                            {t_4} 0
+  {t_4+t_step}  {v_ll+marg-tau_l*coarse}     {t_4a} {v_ll+fine_half-tau_l*coarse}
+  {t_4a+t_step} {v_ll+fine_half-tau_l*fine}  {t_4b} {v_ll-fine_half-tau_l*fine}
+  {t_4b+t_step} {v_ll-fine_half-tau_l*coarse} {t_5} {v_ll-marg-tau_l*coarse}
+  {t_5+t_step}  {v_ll-marg+tau_l*coarse}     {t_5a} {v_lh-fine_half+tau_l*coarse}
+  {t_5a+t_step} {v_lh-fine_half+tau_l*fine}  {t_5b} {v_lh+fine_half+tau_l*fine}
+  {t_5b+t_step} {v_lh+fine_half+tau_l*coarse} {t_6} {v_lh+marg+tau_l*coarse})
rramp    ramp_src vctrl    1k
.endif

* ----------------------------------------------------------------------------
* Kick on the loop filter
* ----------------------------------------------------------------------------
.if (kick_run == 1)
vhold    hold_src 0        {vkick}
rhold    hold_src vctrl    10meg
xlpf     vctrl    czero    0        lpf
.ic v(vctrl)={vkick} v(czero)={vkick}
.endif

* ----------------------------------------------------------------------------
* Clear of the hold latches
* ----------------------------------------------------------------------------
* One comparator at a time starts latched beyond its outer threshold with
* vctrl inside its hysteresis, 30 % of the way from the inner threshold, so
* the hysteresis holds the decision. mon_en is low for 60 cycles, so that
* the outer tap settles on the gate, and the output is read before the clear
* and five cycles after it.
.param clear_side = 1
.param v_clear    = {clear_side == 1 ? v_hl + 0.3*(v_hh - v_hl) : v_lh - 0.3*(v_lh - v_ll)}
.param q_high0    = {clear_side == 1 ? vdd : 0}
.param q_low0     = {clear_side == 1 ? 0 : vdd}
.param t_clear    = {tfirst + 10*tper}
.param t_enable   = {t_clear + 60*tper}
.param t_read     = {t_enable + 5*tper}
.csparam t_clear  = {t_clear}
.csparam t_read   = {t_read}
.if (clear_run == 1)
vclear   clear_src 0       {v_clear}
rclear   clear_src vctrl   1k
vmon     mon_src  0        pwl(0 {vdd} {t_clear} {vdd} {t_clear+tedge} 0 {t_enable} 0 {t_enable+tedge} {vdd})
rmon     mon_src  mon_en   1k
.ic v(vctrl)={v_clear} v(xdut.fil_inh)={v_clear} v(xdut.fil_inl)={v_clear}
.ic v(xdut.q_h)={q_high0} v(xdut.q_hb)={vdd-q_high0} v(xdut.q_l)={q_low0} v(xdut.q_lb)={vdd-q_low0}
.endif



.control
if clear_run = 1
  * upper comparator, then lower
  tran 20p $&t_read 0 200p
  let half = v(vdd)[0] / 2
  meas tran above_held  find v(above) at=$&t_clear
  meas tran above_fresh find v(above) at=$&t_read
  set above_held  = "$&above_held"
  set above_fresh = "$&above_fresh"
  alterparam clear_side = 2
  reset
  tran 20p $&t_read 0 200p
  meas tran below_held  find v(below) at=$&t_clear
  meas tran below_fresh find v(below) at=$&t_read
  let half = v(vdd)[0] / 2
  let clear_ok = ($above_held gt half) & ($above_fresh lt half) & (below_held gt half) & (below_fresh lt half)
  echo "clear_ok = $&clear_ok"
else
if kick_run = 1
  * kick at the rising upper and the falling lower tap, where each
  * comparator is near balance
  alterparam vkick = $&v_hh
  reset
  tran 20p $&t_kick 0 100p
  meas tran kick_high pp v(vctrl) from=$&t_kick_from to=$&t_kick
  set kick_high = "$&kick_high"
  alterparam vkick = $&v_ll
  reset
  tran 20p $&t_kick 0 100p
  meas tran kick_low pp v(vctrl) from=$&t_kick_from to=$&t_kick
  let kick = $kick_high * 1e3
  if kick_low > $kick_high
    let kick = kick_low * 1e3
  end
  echo "kick_mv = $&kick"
else

  * time constants of the two input filters
  ac lin 1 100k 100k
  let tau_h = -imag(v(xdut.fil_inh)) / real(v(xdut.fil_inh)) / (2*pi*100e3)
  let tau_l = -imag(v(xdut.fil_inl)) / real(v(xdut.fil_inl)) / (2*pi*100e3)
  set tau_h = "$&tau_h"
  set tau_l = "$&tau_l"
  let tau_h_ns = tau_h * 1e9
  let tau_l_ns = tau_l * 1e9
  set tau_h_ns = "$&tau_h_ns"
  set tau_l_ns = "$&tau_l_ns"
  alterparam tau_h = $tau_h
  alterparam tau_l = $tau_l
  reset

  * sweeps; 150 ps steps between the clock edges read within 0.1 mV of
  * 100 ps at tt, slow and fast, where 200 ps upset the lower comparator
  tran 20p $&t_6 0 150p

  let vsup = v(vdd)[0]
  let half = vsup / 2
  meas tran t_above_on  when v(above)=$&half rise=1 td=$&t_1
  meas tran t_above_off when v(above)=$&half fall=1 td=$&t_2
  meas tran t_below_on  when v(below)=$&half rise=1 td=$&t_4
  meas tran t_below_off when v(below)=$&half fall=1 td=$&t_5

  * Each threshold lies between the filtered input at the last falling clock
  * edge that left the output alone and at the edge that flipped it, so it is
  * read as the mean over the cycle between the two. The mean leaves out the
  * comparator's own kick, which the filtered node carries at 125 MHz. A flip
  * outside its window gives no reading, so its figures are not printed.
  let flip = floor((t_above_on - tfall) / tper) * tper + tfall
  let flip_before = flip - tper
  let in_window = (flip_before >= t_1) & (flip <= t_2)
  meas tran hr_mean avg v(xdut.fil_inh) from=$&flip_before to=$&flip
  let flip = floor((t_above_off - tfall) / tper) * tper + tfall
  let flip_before = flip - tper
  let in_window = in_window & (flip_before >= t_2) & (flip <= t_3 + tper)
  meas tran hf_mean avg v(xdut.fil_inh) from=$&flip_before to=$&flip
  let flip = floor((t_below_on - tfall) / tper) * tper + tfall
  let flip_before = flip - tper
  let in_window = in_window & (flip_before >= t_4 - tper) & (flip <= t_5)
  meas tran lf_mean avg v(xdut.fil_inl) from=$&flip_before to=$&flip
  let flip = floor((t_below_off - tfall) / tper) * tper + tfall
  let flip_before = flip - tper
  let in_window = in_window & (flip_before >= t_5) & (flip <= t_6)
  meas tran lr_mean avg v(xdut.fil_inl) from=$&flip_before to=$&flip

  let th_high      = hr_mean
  let th_high_fall = hf_mean
  let th_low       = lf_mean
  let th_low_rise  = lr_mean
  let hyst_high    = (th_high - th_high_fall) * 1e3
  let hyst_low     = (th_low_rise - th_low) * 1e3
  let hyst         = hyst_high
  if hyst_low < hyst_high
    let hyst       = hyst_low
  end

  * power over the whole cycles ahead of the held clock
  let t_power = floor((t_hold - tfall) / tper) * tper + tfall
  meas tran i_mon avg i(vam) from=$&tfall to=$&t_power
  let power = i_mon * vsup * 1e6

  * the next runs make a plot of their own, so the figures are kept as text
  set th_high      = "$&th_high"
  set th_high_fall = "$&th_high_fall"
  set th_low       = "$&th_low"
  set th_low_rise  = "$&th_low_rise"
  set hyst         = "$&hyst"
  set power        = "$&power"
  set in_window    = "$&in_window"

  if $in_window
    echo "th_high_v = $th_high"
    echo "th_high_fall_v = $th_high_fall"
    echo "th_low_v = $th_low"
    echo "th_low_rise_v = $th_low_rise"
    echo "hyst_mv = $hyst"
  else
    echo "Error: a threshold flip fell outside its window"
  end
  echo "power_uw = $power"
  echo "tau_high_ns = $tau_h_ns"
  echo "tau_low_ns = $tau_l_ns"
end
end
.endc

.end
