* ============================================================================
* vmon.spice      vctrl window monitor, two clocked comparators
* ============================================================================

* ----------------------------------------------------------------------------
* Upper comparator, NMOS input
* ----------------------------------------------------------------------------
* StrongARM latch that evaluates while ck is high, then a NOR latch that
* holds its decision while it precharges. q is high while inp is above inn.
* en low (enb high) clears it and keeps set from it.
.subckt vmon_cmp_n vdd vss ck inp inn q qb enb en
xtail    tail     ck       vss      vss  sg13_lv_nmos w=1u    l=0.13u  ; a few uA a decision, 4 ns to settle
xin_p    dp       inp      tail     vss  sg13_lv_nmos w=2u    l=0.5u   ; 4 mV sigma a device, small so that its kick leaves the preamplifier within a cycle
xin_n    dn       inn      tail     vss  sg13_lv_nmos w=2u    l=0.5u   ; twin of xin_p
xln_p    outn     outp     dp       vss  sg13_lv_nmos w=1u    l=0.5u   ; latch, 5.5 mV sigma before the pair's gain
xln_n    outp     outn     dn       vss  sg13_lv_nmos w=1u    l=0.5u   ; twin of xln_p
xlp_p    outn     outp     vdd      vdd  sg13_lv_pmos w=1u    l=0.5u   ; latch, 3.1 mV sigma
xlp_n    outp     outn     vdd      vdd  sg13_lv_pmos w=1u    l=0.5u   ; twin of xlp_p
xpo_p    outn     ck       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; precharge, 4 ns available
xpo_n    outp     ck       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; precharge, 4 ns available
xpd_p    dp       ck       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; precharge, 4 ns available
xpd_n    dn       ck       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; precharge, 4 ns available

* Inverters between the latch and the hold latch. The hold latch loads its
* inputs differently in its two states, and driven straight from the latch
* that gave an offset of a few mV that changed sign with each decision.
xbn_p    set      outn     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xbn_n    set      outn     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xbp_p    rst      outp     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xbn_p
xbp_n    rst      outp     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; twin of xbn_n

* Once decided, dp and dn are tied, so both input devices end the cycle in
* the same state. Otherwise the winner draws more gate charge than the
* loser, and the difference, left on the filters, favoured the other
* decision at the next edge.
xeq_s    dp       set      dn       vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xeq_r    dp       rst      dn       vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum

* hold latch, NOR
xsa_n    qb       set      sa_low   vss  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xsc_n    sa_low   en       vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xsb_n    qb       q        vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xsa_p    sa_mid   set      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xsc_p    sa_mid   en       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; clear
xsb_p    qb       q        sa_mid   vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xra_n    q        rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; twin of xsa_n
xrb_n    q        qb       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; twin of xsb_n
xrc_n    q        enb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; clear
xra_p    ra_mid   rst      vdd      vdd  sg13_lv_pmos w=0.9u  l=0.13u  ; stacked three high
xrc_p    rc_mid   enb      ra_mid   vdd  sg13_lv_pmos w=0.9u  l=0.13u  ; stacked three high
xrb_p    q        qb       rc_mid   vdd  sg13_lv_pmos w=0.9u  l=0.13u  ; stacked three high

* wire loads
cw_outp  outp     vss      1f                                          ; wire estimate, 6 um
cw_outn  outn     vss      1f                                          ; wire estimate, 6 um
cw_set   set    vss      1f                                          ; wire estimate, 6 um
cw_rst   rst    vss      1f                                          ; wire estimate, 6 um
cw_q     q        vss      2f                                          ; wire estimate, 12 um to two switches and the output
cw_qb    qb       vss      2f                                          ; wire estimate, 12 um to two switches
.ends vmon_cmp_n

* ----------------------------------------------------------------------------
* Lower comparator, PMOS input
* ----------------------------------------------------------------------------
* Mirror of vmon_cmp_n. It evaluates while ckb is low, is reset low while
* ckb is high and holds in a NAND latch. q is high while inp is below inn.
* en low (enb high) clears it and keeps setb from it.
.subckt vmon_cmp_p vdd vss ckb inp inn q qb en enb
xtail    tail     ckb      vdd      vdd  sg13_lv_pmos w=2u    l=0.13u  ; as xtail of vmon_cmp_n, hole mobility
xin_p    dp       inp      tail     vdd  sg13_lv_pmos w=2u    l=0.5u   ; 2.2 mV sigma a device, small as in vmon_cmp_n
xin_n    dn       inn      tail     vdd  sg13_lv_pmos w=2u    l=0.5u   ; twin of xin_p
xlp_p    outn     outp     dp       vdd  sg13_lv_pmos w=1u    l=0.5u   ; latch, 3.1 mV sigma
xlp_n    outp     outn     dn       vdd  sg13_lv_pmos w=1u    l=0.5u   ; twin of xlp_p
xln_p    outn     outp     vss      vss  sg13_lv_nmos w=1u    l=0.5u   ; latch, 5.5 mV sigma
xln_n    outp     outn     vss      vss  sg13_lv_nmos w=1u    l=0.5u   ; twin of xln_p
xro_p    outn     ckb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; reset, 4 ns available
xro_n    outp     ckb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; reset, 4 ns available
xrd_p    dp       ckb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; reset, 4 ns available
xrd_n    dn       ckb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; reset, 4 ns available

* inverters ahead of the hold latch, as in vmon_cmp_n
xbn_p    setb     outn     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xbn_n    setb     outn     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xbp_p    rstb     outp     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xbn_p
xbp_n    rstb     outp     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; twin of xbn_n

* dp and dn tied once decided, as in vmon_cmp_n
xeq_s    dp       setb     dn       vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xeq_r    dp       rstb     dn       vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum

* hold latch, NAND
xsa_p    sa_high  setb     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xsc_p    q        enb      sa_high  vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xsb_p    q        qb       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xsa_n    sa_mid   setb     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xsc_n    sa_mid   enb      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; clear
xsb_n    q        qb       sa_mid   vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xra_p    qb       rstb     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xsa_p
xrb_p    qb       q        vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xsb_p
xrc_p    qb       en       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; clear
xra_n    ra_mid   rstb     vss      vss  sg13_lv_nmos w=0.45u l=0.13u  ; stacked three high
xrc_n    rc_mid   en       ra_mid   vss  sg13_lv_nmos w=0.45u l=0.13u  ; stacked three high
xrb_n    qb       q        rc_mid   vss  sg13_lv_nmos w=0.45u l=0.13u  ; stacked three high

* wire loads
cw_outp  outp     vss      1f                                          ; wire estimate, 6 um
cw_outn  outn     vss      1f                                          ; wire estimate, 6 um
cw_set   setb    vss      1f                                          ; wire estimate, 6 um
cw_rst   rstb    vss      1f                                          ; wire estimate, 6 um
cw_q     q        vss      2f                                          ; wire estimate, 12 um to two switches and the output
cw_qb    qb       vss      2f                                          ; wire estimate, 12 um to two switches
.ends vmon_cmp_p

* ----------------------------------------------------------------------------
* Preamplifiers
* ----------------------------------------------------------------------------
* A resistor-loaded pair ahead of each latch. With the upper comparator's
* inputs near 0.78 V at 1.14 V the latch alone had 9.5 mV of sigma, since its
* input pair integrated for too short a time before the latch took over.
* outp is the drain on the inn side, so it rises with inp.
.subckt vmon_pre_n vdd vss on inp inn outp outn
xin_p    outn     inp      tail     vss  sg13_lv_nmos w=16u   l=2u     ; 0.5 mV sigma a device, weak inversion
xin_n    outp     inn      tail     vss  sg13_lv_nmos w=16u   l=2u     ; twin of xin_p
xld_p    vdd      outn     vss      rppd     w=0.5u   l=388.6u   ; 200 kohm, gain of about 6 into the latch
xld_n    vdd      outp     vss      rppd     w=0.5u   l=388.6u   ; twin of xld_p
xtail    tail     foot     vss      rppd     w=0.5u   l=258.4u   ; 133 kohm, 3 uA from a 0.4 V source
xfoot    foot     on       vss      vss  sg13_lv_nmos w=2u    l=0.13u  ; off with the monitor
.ends vmon_pre_n

.subckt vmon_pre_p vdd vss on inp inn outp outn
xin_p    outn     inp      tail     vdd  sg13_lv_pmos w=16u   l=2u     ; 0.45 mV sigma a device, weak inversion
xin_n    outp     inn      tail     vdd  sg13_lv_pmos w=16u   l=2u     ; twin of xin_p
xld_p    outn     foot     vss      rppd     w=0.5u   l=388.6u   ; 200 kohm, gain of about 6 into the latch
xld_n    outp     foot     vss      rppd     w=0.5u   l=388.6u   ; twin of xld_p
xtail    vdd      tail     vss      rppd     w=0.5u   l=194.3u   ; 100 kohm, 3 uA across 0.3 V at 1.14 V
xfoot    foot     on       vss      vss  sg13_lv_nmos w=2u    l=0.13u  ; off with the monitor, shared so its drop is common mode
.ends vmon_pre_p

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
.subckt vmon_tg vdd vss a b on onb
xsw_n    a        on       b        vss  sg13_lv_nmos w=1u    l=0.13u  ; ties the gate to its 1 pF within the kick
xsw_p    a        onb      b        vdd  sg13_lv_pmos w=1u    l=0.13u  ; passes the upper taps near 0.75 V
.ends vmon_tg

.subckt vmon vdd vss en mon_en clk vctrl iref above below

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
* ck_n is high and ck_p low while clk is low and en is high, so both
* comparators decide at the falling edge of clk, half a cycle away from the
* pump pulses. With en low both stay in precharge and draw no current.
* mon_en low clears the hold latches and holds the outputs low while the
* comparators go on deciding. Stopped with the clock, the first decision
* after a restart lacked the previous decisions' kick on the preamplifier
* outputs and read 5 mV off the running comparator, which the hysteresis
* then held.
xenb_p   enb      en       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xenb_n   enb      en       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xmonb_p  monb     mon_en   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xmonb_n  monb     mon_en   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; minimum
xckn_pa  ckn_mid  clk      vdd      vdd  sg13_lv_pmos w=1u    l=0.13u  ; stacked, drives four precharge gates and a tail
xckn_pb  ck_n     enb      ckn_mid  vdd  sg13_lv_pmos w=1u    l=0.13u  ; stacked, drives four precharge gates and a tail
xckn_na  ck_n     clk      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; nor pull-down
xckn_nb  ck_n     enb      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; nor pull-down
xckp_p   ck_p     ck_n     vdd      vdd  sg13_lv_pmos w=1u    l=0.13u  ; drives four reset gates and a tail
xckp_n   ck_p     ck_n     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; drives four reset gates and a tail

* ----------------------------------------------------------------------------
* Threshold ladder, 313 kohm from the reference
* ----------------------------------------------------------------------------
* The reference sources 2.5 uA into iref, so each tap is a bandgap voltage
* times a ratio of rppd pieces of the reference's own width, independent of
* the supply and the sheet spread. Taps from the top: 0.7825, 0.7725, 0.380
* and 0.370 V. The upper comparator decides about 2.5 mV above its taps and
* the lower one about 5 mV below, so the thresholds sit at 0.785, 0.775,
* 0.375 and 0.365 V, centred in the 40 mV at each end of the window.
xr_hys_h iref     tap_hl   vss      rppd     w=1u     l=15.55u   ; 4 kohm, upper hysteresis step
xr_mid   tap_hl   mid      vss      rppd     w=1u     l=305.2u   ; 78.5 kohm, half of the middle piece
xr_mid2  mid      tap_lh   vss      rppd     w=1u     l=305.2u   ; 78.5 kohm
xr_hys_l tap_lh   tap_ll   vss      rppd     w=1u     l=15.55u   ; 4 kohm, lower hysteresis step
xr_bot   tap_ll   bot      vss      rppd     w=1u     l=287.7u   ; 74 kohm, half of the bottom piece
xr_bot2  bot      vss      vss      rppd     w=1u     l=287.7u   ; 74 kohm

* ----------------------------------------------------------------------------
* Tap filters
* ----------------------------------------------------------------------------
* Every tap has its own filter, always connected, so a tap is settled when
* the hysteresis selects it and a kick on one tap stays off the others.
xf_hh    iref     fil_hh   vss      rppd     w=0.5u   l=194.3u   ; 100 kohm, with the ladder near the input's 200 kohm
xc_hh    fil_hh   vss      cap_cmim          w=25.8u  l=25.8u    ; 1 pF
xf_hl    tap_hl   fil_hl   vss      rppd     w=0.5u   l=194.3u   ; as xf_hh
xc_hl    fil_hl   vss      cap_cmim          w=25.8u  l=25.8u    ; as xc_hh
xf_lh    tap_lh   fil_lh   vss      rppd     w=0.5u   l=194.3u   ; as xf_hh
xc_lh    fil_lh   vss      cap_cmim          w=25.8u  l=25.8u    ; as xc_hh
xf_ll    tap_ll   fil_ll   vss      rppd     w=0.5u   l=194.3u   ; as xf_hh
xc_ll    fil_ll   vss      cap_cmim          w=25.8u  l=25.8u    ; as xc_hh

* ----------------------------------------------------------------------------
* Input filters, 200 kohm and 1 pF
* ----------------------------------------------------------------------------
xf_inh   vctrl    fil_inh  vss      rppd     w=0.5u   l=388.6u   ; 200 kohm, keeps the kick off vctrl
xc_inh   fil_inh  vss      cap_cmim          w=25.8u  l=25.8u    ; 1 pF
xf_inl   vctrl    fil_inl  vss      rppd     w=0.5u   l=388.6u   ; as xf_inh
xc_inl   fil_inl  vss      cap_cmim          w=25.8u  l=25.8u    ; as xc_inh

* ----------------------------------------------------------------------------
* Hysteresis, tap chosen by the held decision
* ----------------------------------------------------------------------------
* A comparator that reads above takes the lower tap of its pair, and one
* that reads below the upper tap. The input side has the same two gates, one
* always on and one always off, so both gates of a pair sit behind the same
* switch and filter and take the same kick.
xsel_hh  vdd vss  fil_hh   ref_h    q_hb     q_h      vmon_tg
xsel_hl  vdd vss  fil_hl   ref_h    q_h      q_hb     vmon_tg
xsel_lh  vdd vss  fil_lh   ref_l    q_l      q_lb     vmon_tg
xsel_ll  vdd vss  fil_ll   ref_l    q_lb     q_l      vmon_tg
xon_h    vdd vss  fil_inh  vin_h    vdd      vss      vmon_tg
xoff_h   vdd vss  fil_inh  vin_h    vss      vdd      vmon_tg
xon_l    vdd vss  fil_inl  vin_l    vdd      vss      vmon_tg
xoff_l   vdd vss  fil_inl  vin_l    vss      vdd      vmon_tg

* ----------------------------------------------------------------------------
* Gate capacitors
* ----------------------------------------------------------------------------
* Each preamplifier input gets 0.5 pF after its switches. They were placed
* when the latch's inputs sat here, whose tail pulled both gates down at
* each decision and, through the mismatch of the selecting switches, gave
* hysteresis from -11 to +19 mV. Behind the preamplifiers that dip is gone;
* the capacitors stay because every threshold figure was read with them.
xc_vinh  vin_h    vss      cap_cmim          w=18.2u  l=18.2u    ; 0.5 pF
xc_refh  ref_h    vss      cap_cmim          w=18.2u  l=18.2u    ; as xc_vinh
xc_vinl  vin_l    vss      cap_cmim          w=18.2u  l=18.2u    ; as xc_vinh
xc_refl  ref_l    vss      cap_cmim          w=18.2u  l=18.2u    ; as xc_vinh

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
xpre_h   vdd vss  en       vin_h    ref_h    pre_hp   pre_hn   vmon_pre_n
xpre_l   vdd vss  en       vin_l    ref_l    pre_lp   pre_ln   vmon_pre_p
xcmp_h   vdd vss  ck_n     pre_hp   pre_hn   q_h      q_hb     monb     mon_en   vmon_cmp_n
xcmp_l   vdd vss  ck_p     pre_lp   pre_ln   q_l      q_lb     mon_en   monb     vmon_cmp_p

* ----------------------------------------------------------------------------
* Outputs, low while mon_en is low
* ----------------------------------------------------------------------------
xah_pa   above_b  q_h      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xah_pb   above_b  mon_en   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; minimum
xah_na   above_b  q_h      ah_mid   vss  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xah_nb   ah_mid   mon_en   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked, twice the minimum
xao_p    above    above_b  vdd      vdd  sg13_lv_pmos w=1u    l=0.13u  ; flip-flop input and 10 fF of wire
xao_n    above    above_b  vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; flip-flop input and 10 fF of wire
xbl_pa   below_b  q_l      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xah_pa
xbl_pb   below_b  mon_en   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; twin of xah_pb
xbl_na   below_b  q_l      bl_mid   vss  sg13_lv_nmos w=0.6u  l=0.13u  ; twin of xah_na
xbl_nb   bl_mid   mon_en   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; twin of xah_nb
xbo_p    below    below_b  vdd      vdd  sg13_lv_pmos w=1u    l=0.13u  ; twin of xao_p
xbo_n    below    below_b  vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; twin of xao_n

* wire loads
cw_ckn   ck_n     vss      3f                                          ; wire estimate, 20 um to the upper comparator
cw_ckp   ck_p     vss      3f                                          ; wire estimate, 20 um to the lower comparator
cw_enb   enb      vss      1f                                          ; wire estimate, 6 um
cw_monb  monb     vss      1f                                          ; wire estimate, 6 um
cw_ahb   above_b  vss      1f                                          ; wire estimate, 6 um
cw_blb   below_b  vss      1f                                          ; wire estimate, 6 um
.ends vmon
