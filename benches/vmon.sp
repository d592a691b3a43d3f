* vmon.sp  window monitor thresholds, hysteresis, kick and power
* ============================================================================
* vmon.sp         window monitor thresholds, hysteresis, kick and power
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper   = 8n
.param tedge  = 80p
.param tfirst = 2n

* ladder taps as shares of vdd
.param share_hh = 0.615
.param share_hl = 0.6067
.param share_lh = 0.3383
.param share_ll = 0.33

* The deck holds two circuits. With kick_run = 0 vctrl is ramped through a
* low impedance for the thresholds and the power. The control section then
* sets kick_run = 1 and resets, and vctrl sits on the loop filter behind
* 10 Mohm at a measured threshold. xdut is common to both, so it keeps its
* mismatch sample across the reset.
.param kick_run = 0
.param vkick    = 0.6

* ----------------------------------------------------------------------------
* Supplies, clock and enable
* ----------------------------------------------------------------------------
vsup     vdd      0        {vdd}
vam      vdd      vdd_mon  0

* clk starts high, so both comparators start in precharge
vclk     clk_src  0        pulse({vdd} 0 {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rclk     clk_src  clk      50

ven      en_src   0        {vdd}
ren      en_src   en       1k

* ----------------------------------------------------------------------------
* Monitor and its loads
* ----------------------------------------------------------------------------
xdut     vdd_mon  0        en       clk      vctrl    above    below    vmon

xsync_a  sync_a   sync_an  clk      above    vdd      vdd      0        sg13g2_dfrbp_1
xsync_b  sync_b   sync_bn  clk      below    vdd      vdd      0        sg13g2_dfrbp_1
cw_a     above    0        10f
cw_b     below    0        10f

* The hold latches are bistable, so the operating point is held at the
* state of a vctrl below the window. A latch left midway leaves both tap
* switches open, and a reference filter that starts at the wrong tap
* charges from the ladder for several hundred ns.
.ic v(xdut.q_h)=0 v(xdut.q_hb)={vdd} v(xdut.q_l)={vdd} v(xdut.q_lb)=0

* ----------------------------------------------------------------------------
* Steps through both thresholds
* ----------------------------------------------------------------------------
* vctrl steps to marg beyond each threshold in turn, and the filtered input
* of vmon runs into it exponentially. It crosses the threshold at about
* marg / tau, 1.6 mV a cycle, or slower where the threshold lies further
* out. Each level is held long enough for a threshold 12 mV beyond its
* tap at tau 25 % above the typical value.
.param marg   = 20m
.param lev_lo = {share_ll*vdd - marg}
.param lev_lh = {share_lh*vdd + marg}
.param lev_hh = {share_hh*vdd + marg}
.param lev_hl = {share_hl*vdd - marg}
.param t_1    = 10n
.param t_2    = {t_1 + 220n}
.param t_3    = {t_2 + 220n}
.param t_4    = {t_3 + 400n}
.param t_5    = {t_4 + 220n}
.param t_step = 1n
.csparam tper  = {tper}
.csparam tfall = {tfirst}
.csparam t_1   = {t_1}
.csparam t_2   = {t_2}
.csparam t_3   = {t_3}
.csparam t_4   = {t_4}
.csparam t_5   = {t_5}

.if (kick_run == 0)
vramp    ramp_src 0        pwl(0 {lev_lo} {t_1} {lev_lo} {t_1+t_step} {lev_lh} {t_2} {lev_lh}
+  {t_2+t_step} {lev_lo} {t_3} {lev_lo} {t_3+t_step} {lev_hh} {t_4} {lev_hh}
+  {t_4+t_step} {lev_hl} {t_5} {lev_hl})
rramp    ramp_src vctrl    50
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

.option klu

.control

* steps
tran 20p $&t_5 0 1n

let vsup = v(vdd)[0]
let half = vsup / 2
meas tran t_below_off when v(below)=$&half fall=1 td=$&t_1
meas tran t_below_on  when v(below)=$&half rise=1 td=$&t_2
meas tran t_above_on  when v(above)=$&half rise=1 td=$&t_3
meas tran t_above_off when v(above)=$&half fall=1 td=$&t_4

* Each threshold lies between the filtered vctrl at the last falling clock
* edge that left the output alone and at the edge that flipped it, so it is
* read as the mean over the cycle between the two. The mean leaves out the
* comparators' own kick, which the filtered node carries at 125 MHz.
let flip = floor((t_below_off - tfall) / tper) * tper + tfall
let flip_before = flip - tper
meas tran lr_mean avg v(xdut.vin_l) from=$&flip_before to=$&flip
let flip = floor((t_below_on - tfall) / tper) * tper + tfall
let flip_before = flip - tper
meas tran lf_mean avg v(xdut.vin_l) from=$&flip_before to=$&flip
let flip = floor((t_above_on - tfall) / tper) * tper + tfall
let flip_before = flip - tper
meas tran hr_mean avg v(xdut.vin_h) from=$&flip_before to=$&flip
let flip = floor((t_above_off - tfall) / tper) * tper + tfall
let flip_before = flip - tper
meas tran hf_mean avg v(xdut.vin_h) from=$&flip_before to=$&flip

let th_low_rise  = lr_mean
let th_low       = lf_mean
let th_high      = hr_mean
let th_high_fall = hf_mean
let hyst_high    = (th_high - th_high_fall) * 1e3
let hyst_low     = (th_low_rise - th_low) * 1e3
let hyst         = hyst_high
if hyst_low < hyst_high
  let hyst       = hyst_low
end

* power over whole cycles
let t_power = floor((t_5 - tfall) / tper) * tper + tfall
meas tran i_mon avg i(vam) from=$&tfall to=$&t_power
let power = i_mon * vsup * 1e6

* the next runs make a plot of their own, so the figures are kept as text
set th_high      = "$&th_high"
set th_high_fall = "$&th_high_fall"
set th_low       = "$&th_low"
set th_low_rise  = "$&th_low_rise"
set hyst         = "$&hyst"
set power        = "$&power"

* kick, at the upper and then the lower threshold
alterparam kick_run = 1
alterparam vkick = $th_high
reset
tran 20p 120n 0 1n
meas tran kick_high pp v(vctrl) from=80n to=120n

set kick_high = "$&kick_high"
alterparam vkick = $th_low
reset
tran 20p 120n 0 1n
meas tran kick_low pp v(vctrl) from=80n to=120n

let kick = $kick_high * 1e3
if kick_low > $kick_high
  let kick = kick_low * 1e3
end

echo "th_high_v = $th_high"
echo "th_high_fall_v = $th_high_fall"
echo "th_low_v = $th_low"
echo "th_low_rise_v = $th_low_rise"
echo "hyst_mv = $hyst"
echo "kick_mv = $&kick"
echo "power_uw = $power"
.endc

.end
