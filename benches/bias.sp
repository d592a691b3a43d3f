* bias.sp  bias start-up, output currents and weak-inversion check
* ============================================================================
* bias.sp         bias start-up, output currents, core check
* ============================================================================
.include header.spice
.include cells.spice

.param tramp  = 1u
.param ten    = 1u
.param tstop  = 6u
.param vcheck = 1.14

.csparam tstop = {tstop}
.csparam ten   = {ten}
.csparam vsup  = {vdd}

* ----------------------------------------------------------------------------
* Case 1, supply ramp from 0 with en tied high
* ----------------------------------------------------------------------------
vsup1    sup1     0        pwl(0 0 {tramp} {vdd})
rsup1    sup1     vdd1     1
ren1     vdd1     en1      1k
xramp    vdd1     0        en1      cp1      vco1     cml1     buf1     bias

* receiver diodes
vam_cp1  cp1      cpd1     0
vam_vco1 vco1     vcod1    0
vam_cml1 cml1     cmld1    0
vam_buf1 buf1     bufd1    0
xld_cp1  cpd1     cpd1     0        0        sg13_lv_nmos w=1.75u l=1u   ; 0.55 V at 25 uA
xld_vco1 vcod1    vcod1    0        0        sg13_lv_nmos w=3.5u  l=1u   ; 0.55 V at 50 uA
xld_cma1 cmld1    cmld1    0        0        sg13_lv_nmos w=1.4u  l=1u   ; 0.55 V at 20 uA, first divider
xld_cmb1 cmld1    cmld1    0        0        sg13_lv_nmos w=1.4u  l=1u   ; 0.55 V at 20 uA, second divider
xld_buf1 bufd1    bufd1    0        0        sg13_lv_nmos w=2u    l=0.5u ; copy of the outbuf diode

* ----------------------------------------------------------------------------
* Case 2, supply up, en rises at ten
* ----------------------------------------------------------------------------
vsup2    sup2     0        {vdd}
rsup2    sup2     vdd2     1
ven2     ens2     0        pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren2     ens2     en2      1k
xstep    vdd2     0        en2      cp2      vco2     cml2     buf2     bias

vam_cp2  cp2      cpd2     0
vam_vco2 vco2     vcod2    0
vam_cml2 cml2     cmld2    0
vam_buf2 buf2     bufd2    0
xld_cp2  cpd2     cpd2     0        0        sg13_lv_nmos w=1.75u l=1u   ; 0.55 V at 25 uA
xld_vco2 vcod2    vcod2    0        0        sg13_lv_nmos w=3.5u  l=1u   ; 0.55 V at 50 uA
xld_cma2 cmld2    cmld2    0        0        sg13_lv_nmos w=1.4u  l=1u   ; 0.55 V at 20 uA, first divider
xld_cmb2 cmld2    cmld2    0        0        sg13_lv_nmos w=1.4u  l=1u   ; 0.55 V at 20 uA, second divider
xld_buf2 bufd2    bufd2    0        0        sg13_lv_nmos w=2u    l=0.5u ; copy of the outbuf diode

* ----------------------------------------------------------------------------
* Case 3, output compliance at 1.14 V
* ----------------------------------------------------------------------------
vsup3    vdd3     0        {vcheck}
xcomp    vdd3     0        vdd3     cp3      vco3     cml3     buf3     bias
vpin     pin      0        0.6
vrg_cp   cp3      pin      0
vrg_vco  vco3     pin      0
vrg_cml  cml3     pin      0
vrg_buf  buf3     pin      0

* Filter resistor R1, 24 kohm typical in rppd
vr1      r1a      0        1
xr1      r1a      0        0        rppd     w=1u     l=93.2u

* Absolute temperature for Vt
btemp    tk       0        v=temper+273.15

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
dc vpin 0.4 0.8 0.01
meas dc cp_hi  max i(vrg_cp)
meas dc cp_lo  min i(vrg_cp)
meas dc vco_hi max i(vrg_vco)
meas dc vco_lo min i(vrg_vco)
meas dc cml_hi max i(vrg_cml)
meas dc cml_lo min i(vrg_cml)
meas dc buf_hi max i(vrg_buf)
meas dc buf_lo min i(vrg_buf)
let i_cp_reg_pct  = (cp_hi - cp_lo)/cp_lo*100
let i_vco_reg_pct = (vco_hi - vco_lo)/vco_lo*100
let i_cml_reg_pct = (cml_hi - cml_lo)/cml_lo*100
let i_buf_reg_pct = (buf_hi - buf_lo)/buf_lo*100
echo "i_cp_reg_pct = $&i_cp_reg_pct"
echo "i_vco_reg_pct = $&i_vco_reg_pct"
echo "i_cml_reg_pct = $&i_cml_reg_pct"
echo "i_buf_reg_pct = $&i_buf_reg_pct"

* Trapezoidal steps of 2 ns ring by 2 % on the receiver currents after
* the enable, which read as a 2.1 us start-up at tt against 0.30 us with
* gear.
option method=gear
tran 1n $&tstop 0 2n
let v90 = 0.9*vsup

* settled currents and supply
let tset0 = $&tstop - 0.5u
meas tran icp  avg i(vam_cp1)  from=$&tset0 to=$&tstop
meas tran ivco avg i(vam_vco1) from=$&tset0 to=$&tstop
meas tran icml avg i(vam_cml1) from=$&tset0 to=$&tstop
meas tran ibuf avg i(vam_buf1) from=$&tset0 to=$&tstop
meas tran itot avg i(vsup1)    from=$&tset0 to=$&tstop
meas tran vcp  find v(cp1)     at=$&tstop
meas tran vvco find v(vco1)    at=$&tstop
meas tran vcml find v(cml1)    at=$&tstop
meas tran vbuf find v(buf1)    at=$&tstop
let i_cp_ua  = icp*1e6
let i_vco_ua = ivco*1e6
let i_cml_ua = icml*1e6
let i_buf_ua = ibuf*1e6
let ibias_core_ua = (-itot - icp - ivco - icml - ibuf)*1e6
let pbias_uw = ibias_core_ua*$&vsup
echo "i_cp_ua = $&i_cp_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "ibias_core_ua = $&ibias_core_ua"
echo "pbias_uw = $&pbias_uw"
echo "v_cp = $&vcp"
echo "v_vco = $&vvco"
echo "v_cml = $&vcml"
echo "v_buf = $&vbuf"

* start-up from the ramp: last exit from the 2 % band
meas tran t90 when v(vdd1)=$&v90 rise=1
let err1 = abs(i(vam_cp1)/icp - 1)
meas tran tok1 when err1=0.02 cross=last
let startup_us = (tok1 - t90)*1e6
echo "startup_us = $&startup_us"

* start-up from en
meas tran icp2 avg i(vam_cp2) from=$&tset0 to=$&tstop
let err2 = abs(i(vam_cp2)/icp2 - 1)
meas tran tok2 when err2=0.02 cross=last
let startup_en_us = (tok2 - $&ten - 25p)*1e6
echo "startup_en_us = $&startup_en_us"

* disabled leakage
let toff = $&ten - 10n
meas tran off_cp  find i(vam_cp2)  at=$&toff
meas tran off_vco find i(vam_vco2) at=$&toff
meas tran off_cml find i(vam_cml2) at=$&toff
meas tran off_buf find i(vam_buf2) at=$&toff
let i_off_na = (off_cp + off_vco + off_cml + off_buf)*1e9
echo "i_off_na = $&i_off_na"

* multiplier pair: gm n Vt / Id with n = 1 + gmb/gm
meas tran tkelvin find v(tk) at=$&tstop
let vt   = 1.380649e-23*tkelvin/1.602177e-19
let gm1  = @n.xramp.xm1.nsg13_lv_nmos[gm]
let gmb1 = @n.xramp.xm1.nsg13_lv_nmos[gmb]
let id1  = @n.xramp.xm1.nsg13_lv_nmos[ids]
let gm2  = @n.xramp.xm2.nsg13_lv_nmos[gm]
let gmb2 = @n.xramp.xm2.nsg13_lv_nmos[gmb]
let id2  = @n.xramp.xm2.nsg13_lv_nmos[ids]
let gm_over_id_ratio    = (gm1 + gmb1)*vt/id1
let gm_over_id_ratio_m2 = (gm2 + gmb2)*vt/id2
let slope_n = 1 + gmb1/gm1
let i_kick_na = @n.xramp.xkick.nsg13_lv_nmos[ids]*1e9
meas tran vkick find v(xramp.kick) at=$&tstop
let kick_mv = vkick*1e3
echo "gm_over_id_ratio = $&gm_over_id_ratio"
echo "gm_over_id_ratio_m2 = $&gm_over_id_ratio_m2"
echo "slope_n = $&slope_n"
echo "i_kick_na = $&i_kick_na"
echo "kick_mv = $&kick_mv"

* pump current times R1, pump mirror 1 to 10
let r1_kohm   = -1/i(vr1)[0]/1e3
let icp_r1_v  = 10*icp*r1_kohm*1e3
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
.endc

.end
