* pump_preset.sp  filter preset hold and pump currents
* ============================================================================
* pump_preset.sp  filter preset hold and pump currents
* ============================================================================
.include header.spice
.include cells.spice
.include circuits/vco.spice

.param tper   = 8n
.param tedge  = 80p

vsup     vdd      0        {vdd}

* ============================================================================
* Case 1, preset from 0 V with the reference running and fb stopped
* ============================================================================
* The filter starts at 0 V on both ends with preset asserted. The run gives
* the settling time and then what the PFD and pump do to vctrl while preset
* is held. The VCO tuning input loads vctrl, with the VCO held off and its
* band bits low.
vref     ref_src  0        pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
rref     ref_src  ref      50
vfb      fb_src   0        0
rfb      fb_src   fb       50
vpre     pre_src  0        {vdd}
rpre     pre_src  preset   50

xbias1   vdd      0        vdd      i_cp1    i_vco1   i_cml1   i_buf1   bias
xld_cml1 i_cml1   i_cml1   0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
xld_buf1 i_buf1   i_buf1   0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA

* rst is preset, as the control logic drives it
xpfd     vdd      0        preset   ref      fb       up       upb      dn       dnb      pfd
xpump    vdd      0        up       upb      dn       dnb      0        0        preset   i_cp1    vctrl    czero    pump
xlpf     vctrl    czero    0        lpf

ven      en_src   0        0
ren      en_src   en_vco   1k
vfast    fasts    0        0
rfast    fasts    fast     1k
vband    band_src 0        0
rb0      band_src b0       1k
rb1      band_src b1       1k
rb2      band_src b2       1k
rb3      band_src b3       1k
rb4      band_src b4       1k
xvco     vdd      0        en_vco   fast     vctrl    i_vco1   b0 b1 b2 b3 b4   outp outn  vco

.ic v(vctrl)=0 v(czero)=0 v(xvco.xcore.tune)=0

* Plain Newton from the initial state is skipped, as in the pfdcp deck. With
* it the operating point at ss_cold_wcs failed (timestep too small at preset).
.option noopiter

* ============================================================================
* Runs and measurements
* ============================================================================
.control

* ----------------------------------------------------------------------------
* Case 1, transient
* ----------------------------------------------------------------------------
* A 50 ps print step stopped at the first step with timestep too small at
* the VCO tuning node, so the first step is kept small. At tt, slow and
* fast the 500 ps maximum step reads the settling time within 0.01 % and
* the hold within 1 % of a run at 50 ps.
*
* The logic holds preset for 64 reference cycles (512 ns) before it starts
* the VCO, and gives half of that to the bias start-up. Here the bias runs
* from its operating point, so the hold window opens at 256 ns, after the
* 250 ns of the preset_settle row, and spans eight reference cycles. In the
* chip the divider starts with preset, before the bias is up, so vctrl has
* had at least as long when the search begins.
tran 5p 320n 0 500p

meas tran v_final  find v(vctrl) at=319n
meas tran v_open   find v(vctrl) at=256n
meas tran v_div    avg  v(xpump.preset_mid) from=256n to=320n
meas tran dev_max  max  v(vctrl) from=256n to=320n
meas tran dev_min  min  v(vctrl) from=256n to=320n

* settling: last exit from the 5 mV band about the final value
let settle_err = abs(v(vctrl) - v_final)
meas tran t_settle when settle_err=5m cross=last
let settle_ns = t_settle * 1e9

* A minimum reads timepoints alone, and vctrl may still rise where the
* window opens, so the value at 256 ns is taken as well.
let low = dev_min
if v_open < low
  let low = v_open
end

let expected = 0.479 * v(vdd)[0]
let dev_hi   = abs(dev_max - v_div)
let dev_lo   = abs(low - v_div)
let hold_mv  = 500 * (dev_hi + dev_lo + abs(dev_hi - dev_lo))
echo "preset_vctrl_v = $&v_final"
echo "preset_expected_v = $&expected"
echo "preset_divider_v = $&v_div"
echo "preset_hold_mv = $&hold_mv"
echo "preset_settle_ns = $&settle_ns"

* ----------------------------------------------------------------------------
* Cases 2 and 3, static and idle pumps
* ----------------------------------------------------------------------------
* These pumps draw constant currents, so they are built as a second circuit
* and solved in one operating point. In the transient's circuit they cost
* more CPU time than the preset path itself. The operating point gives the
* currents of a transient average over 200 to 260 ns within 5e-5 of each.
circbyline * pump_preset.sp  static and idle pumps
circbyline .include header.spice
circbyline .include cells.spice
circbyline .param vhold = 0.575
circbyline vsup     vdd      0        {vdd}

* Case 2, static steering into a held vctrl. Each pump gets its own bias
* block, with its unused outputs on diodes. The held source is the ammeter.
circbyline vhi      hi_src   0        {vdd}
circbyline vlo      lo_src   0        0
circbyline rup_hi   hi_src   up_on    50
circbyline rup_lo   lo_src   up_off   50

circbyline xbias2   vdd      0        vdd      i_cp2    i_vco2   i_cml2   i_buf2   bias
circbyline xld_vco2 i_vco2   i_vco2   0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
circbyline xld_cml2 i_cml2   i_cml2   0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
circbyline xld_buf2 i_buf2   i_buf2   0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
circbyline xpump_up vdd      0        up_on    up_off   up_off   up_on    0        0        0        i_cp2    held_up  held_up  pump
circbyline vheld_up held_up  0        {vhold}

circbyline xbias3   vdd      0        vdd      i_cp3    i_vco3   i_cml3   i_buf3   bias
circbyline xld_vco3 i_vco3   i_vco3   0        0        sg13_lv_nmos w=5u  l=0.5u  ; 50 uA
circbyline xld_cml3 i_cml3   i_cml3   0        0        sg13_lv_nmos w=4u  l=0.5u  ; 40 uA, both dividers
circbyline xld_buf3 i_buf3   i_buf3   0        0        sg13_lv_nmos w=2u  l=0.5u  ; 20 uA
circbyline xpump_dn vdd      0        up_off   up_on    up_on    up_off   0        0        0        i_cp3    held_dn  held_dn  pump
circbyline vheld_dn held_dn  0        {vhold}

* Case 3, preset network current. Unbiased pumps, so that their supply
* current is the preset network's alone, once with preset low and once
* with it high.
circbyline vsup_lo  vdd_lo   0        {vdd}
circbyline vsup_hi  vdd_hi   0        {vdd}
circbyline xpump_lo vdd_lo   0        0        vdd      0        vdd      0        0        0        0        idle_lo  czero_lo pump
circbyline xpump_hi vdd_hi   0        0        vdd      0        vdd      0        0        vdd      0        idle_hi  czero_hi pump
circbyline cidle_lo idle_lo  0        1p
circbyline cidle_hi idle_hi  0        1p
circbyline czlo     czero_lo 0        12p
circbyline czhi     czero_hi 0        12p

circbyline .end
op

let idle_ua   = -i(vsup_lo) * 1e6
let active_ua = -i(vsup_hi) * 1e6
let up_ua     = 1e6 * i(vheld_up)
let dn_ua     = -1e6 * i(vheld_dn)
let mean_ua   = (up_ua + dn_ua) / 2
echo "preset_idle_ua = $&idle_ua"
echo "preset_active_ua = $&active_ua"
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "icp_ua = $&mean_ua"
.endc

.end
