* ============================================================================
* pump.spice      cascoded current-steering charge pump
* ============================================================================

* ----------------------------------------------------------------------------
* Unit cell, 62.5 uA up and down
* ----------------------------------------------------------------------------
* Keep the cascode drains small. Where its switch is in triode, the output
* node follows vctrl, and the charge it holds from the dummy branch goes to
* vctrl at each turn-on after the other side has moved vctrl, which costs
* pump gain.
.subckt pump_cell vdd vss gate_p casc_p gate_n casc_n up_node dn_node
xsrc_p   drain_p  gate_p   vdd      vdd      sg13_lv_pmos w=60u   l=0.5u  ng=10  ; weak inversion: saturated at 0.2 V, slow corner
xcas_p   up_node  casc_p   drain_p  vdd      sg13_lv_pmos w=15u   l=0.25u ng=5   ; small drain on up_node, 0.80 V at 1.14 V
xsrc_n   drain_n  gate_n   vss      vss      sg13_lv_nmos w=20u   l=0.5u  ng=10  ; weak inversion: saturated at 0.2 V, slow corner
xcas_n   dn_node  casc_n   drain_n  vss      sg13_lv_nmos w=7.5u  l=0.25u ng=5   ; small drain on dn_node, 0.35 V at 1.14 V
.ends pump_cell

.subckt pump vdd vss up upb dn dnb trim0 trim1 preset i_cp vctrl czero

* ----------------------------------------------------------------------------
* NMOS reference, cascode gate at i_cp
* ----------------------------------------------------------------------------
* The resistor sets the source drain voltage of every current source, and the
* reference stack copies the output stack, so reference and outputs match.
xr_n     i_cp     gate_n   vss      rppd         w=1u    l=30.7u                 ; 8 kohm: 0.2 V at 25 uA
xrc_n    gate_n   i_cp     ref_n    vss      sg13_lv_nmos w=3u    l=0.25u ng=2   ; 2 of 5 unit cascode fingers: 25 uA
xrs_n    ref_n    gate_n   vss      vss      sg13_lv_nmos w=8u    l=0.5u  ng=4   ; 4 of 10 unit fingers: 25 uA

* ----------------------------------------------------------------------------
* PMOS reference, fed by an NMOS copy and the servo
* ----------------------------------------------------------------------------
* The copy gives 0.8 of a unit and the servo's trim device the rest, 12.5 uA
* nominal, so the up cells can follow the down cells over -20 to +40 %.
* The trim device's source goes to vss through a reference copy. Without
* i_cp the servo could otherwise bias the PMOS reference through it and
* hold the pump on, 125 to 900 uA with the bias block off.
xps_n    sink_n   gate_n   vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8   ; 8 of 10 unit fingers: 50 uA
xpc_n    casc_p   i_cp     sink_n   vss      sg13_lv_nmos w=7.5u  l=0.25u ng=5   ; a whole unit
xtrim    casc_p   servo    trim_s   vss      sg13_lv_nmos w=3u    l=2u           ; 12.5 uA at 0.35 to 0.55 V, inside the amplifier's swing
xtrim_g  trim_s   gate_n   vss      vss      sg13_lv_nmos w=24u   l=0.5u  ng=12  ; 12 reference fingers, 75 uA: twice the largest trim current
xr_p     gate_p   casc_p   vss      rppd         w=1u    l=12.1u                 ; 3.2 kohm: 0.2 V at 62.5 uA
xrc_p    gate_p   casc_p   ref_p    vdd      sg13_lv_pmos w=15u   l=0.25u ng=5   ; a whole unit
xrs_p    ref_p    gate_p   vdd      vdd      sg13_lv_pmos w=60u   l=0.5u  ng=10  ; a whole unit, less mismatch

* ----------------------------------------------------------------------------
* Trim decode
* ----------------------------------------------------------------------------
* Cell 4 is on except at code 10, cell 5 at codes 01 and 11, cell 6 at 11.
* Cells 4 and 6 take trim0 through a pass gate that trim1 opens, so the
* decode holds no series stack. The middle node of a stack floats when
* both of its devices are off, and at -40 C that left the operating point
* without a solution.
xt1i_p   trim1b   trim1    vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xt1i_n   trim1b   trim1    vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; static trim logic, small

xe4t_n   en4      trim1    trim0    vss      sg13_lv_nmos w=1u    l=0.13u        ; static trim logic, small
xe4t_p   en4      trim1b   trim0    vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe4h_p   en4      trim1    vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; en4 high while trim1 is low
xe4i_p   en4b     en4      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe4i_n   en4b     en4      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; static trim logic, small

xe5i_p   en5b     trim0    vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe5i_n   en5b     trim0    vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; static trim logic, small
xe5o_p   en5      en5b     vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe5o_n   en5      en5b     vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; static trim logic, small

xe6t_n   en6      trim1    trim0    vss      sg13_lv_nmos w=1u    l=0.13u        ; static trim logic, small
xe6t_p   en6      trim1b   trim0    vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe6l_n   en6      trim1b   vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; en6 low while trim1 is low
xe6i_p   en6b     en6      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; static trim logic, small
xe6i_n   en6b     en6      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; static trim logic, small

* ----------------------------------------------------------------------------
* Cascode gate gating, cells 4 to 6
* ----------------------------------------------------------------------------
* A cell is turned off at its cascode gates, so no switch sits in the
* output stack and the headroom is untouched.
xg4p_n   casc_p   en4      cp4      vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg4p_p   casc_p   en4b     cp4      vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg4p_o   cp4      en4      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; parks the cascode gate, static
xg4n_n   casc_n4  en4      i_cp     vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg4n_p   casc_n4  en4b     i_cp     vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg4n_o   casc_n4  en4b     vss      vss      sg13_lv_nmos w=1u    l=0.13u        ; parks the cascode gate, static

xg5p_n   casc_p   en5      cp5      vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg5p_p   casc_p   en5b     cp5      vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg5p_o   cp5      en5      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; parks the cascode gate, static
xg5n_n   casc_n5  en5      i_cp     vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg5n_p   casc_n5  en5b     i_cp     vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg5n_o   casc_n5  en5b     vss      vss      sg13_lv_nmos w=1u    l=0.13u        ; parks the cascode gate, static

xg6p_n   casc_p   en6      cp6      vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg6p_p   casc_p   en6b     cp6      vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg6p_o   cp6      en6      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u        ; parks the cascode gate, static
xg6n_n   casc_n6  en6      i_cp     vss      sg13_lv_nmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg6n_p   casc_n6  en6b     i_cp     vdd      sg13_lv_pmos w=1u    l=0.13u        ; pass gate on a gate line, static
xg6n_o   casc_n6  en6b     vss      vss      sg13_lv_nmos w=1u    l=0.13u        ; parks the cascode gate, static

* ----------------------------------------------------------------------------
* Current cells
* ----------------------------------------------------------------------------
xcell1   vdd vss  gate_p   casc_p   gate_n   i_cp     up_node  dn_node  pump_cell
xcell2   vdd vss  gate_p   casc_p   gate_n   i_cp     up_node  dn_node  pump_cell
xcell3   vdd vss  gate_p   casc_p   gate_n   i_cp     up_node  dn_node  pump_cell
xcell4   vdd vss  gate_p   cp4      gate_n   casc_n4  up_node  dn_node  pump_cell
xcell5   vdd vss  gate_p   cp5      gate_n   casc_n5  up_node  dn_node  pump_cell
xcell6   vdd vss  gate_p   cp6      gate_n   casc_n6  up_node  dn_node  pump_cell

xdc_gp   vdd      gate_p   cap_cmim     w=10u   l=10u                            ; 150 fF against kickback
xdc_cp   vdd      casc_p   cap_cmim     w=10u   l=10u                            ; 150 fF against kickback
xdc_gn   gate_n   vss      cap_cmim     w=10u   l=10u                            ; 150 fF against kickback
xdc_cn   i_cp     vss      cap_cmim     w=10u   l=10u                            ; 150 fF against kickback

* ----------------------------------------------------------------------------
* Steering drive
* ----------------------------------------------------------------------------
xpri_p   presetb  preset   vdd      vdd      sg13_lv_pmos w=2u    l=0.13u        ; static preset inverter, small
xpri_n   presetb  preset   vss      vss      sg13_lv_nmos w=1u    l=0.13u        ; static preset inverter, small

* PMOS switch gates fall fast and rise slowly, NMOS switch gates the reverse,
* so each pair crosses with both switches partly on and the cell never starves.
* In preset each gate's stack has both devices off, so a minimum keeper
* holds its middle node, which would otherwise float.
* up to vctrl: nand(up, presetb)
xsuo_pa  up_out   up       vdd      vdd      sg13_lv_pmos w=1.5u  l=0.13u        ; weak pull-up, about 3x slower rise
xsuo_pb  up_out   presetb  vdd      vdd      sg13_lv_pmos w=1.5u  l=0.13u        ; twin of xsuo_pa
xsuo_na  up_out   up       suo_mid  vss      sg13_lv_nmos w=4u    l=0.13u ng=2   ; strong stacked pull-down
xsuo_nb  suo_mid  presetb  vss      vss      sg13_lv_nmos w=4u    l=0.13u ng=2   ; twin of xsuo_na
xsuo_k   suo_mid  presetb  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u        ; holds suo_mid in preset

* up to dummy: nor(upb, preset)
xsud_pa  sud_mid  upb      vdd      vdd      sg13_lv_pmos w=3u    l=0.13u        ; weak stacked pull-up
xsud_pb  up_dum   preset   sud_mid  vdd      sg13_lv_pmos w=3u    l=0.13u        ; twin of xsud_pa
xsud_na  up_dum   upb      vss      vss      sg13_lv_nmos w=2u    l=0.13u        ; strong pull-down
xsud_nb  up_dum   preset   vss      vss      sg13_lv_nmos w=2u    l=0.13u        ; twin of xsud_na
xsud_k   sud_mid  preset   vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; holds sud_mid in preset

* down to vctrl: nor(dnb, preset)
xsdo_pa  sdo_mid  dnb      vdd      vdd      sg13_lv_pmos w=8u    l=0.13u ng=4   ; strong stacked pull-up
xsdo_pb  dn_out   preset   sdo_mid  vdd      sg13_lv_pmos w=8u    l=0.13u ng=4   ; twin of xsdo_pa
xsdo_na  dn_out   dnb      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; weak pull-down, about 3x slower fall
xsdo_nb  dn_out   preset   vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; twin of xsdo_na
xsdo_k   sdo_mid  preset   vss      vss      sg13_lv_nmos w=0.5u  l=0.13u        ; holds sdo_mid in preset

* down to dummy: nand(dn, presetb)
xsdd_pa  dn_dum   dn       vdd      vdd      sg13_lv_pmos w=4u    l=0.13u ng=2   ; strong pull-up
xsdd_pb  dn_dum   presetb  vdd      vdd      sg13_lv_pmos w=4u    l=0.13u ng=2   ; twin of xsdd_pa
xsdd_na  dn_dum   dn       sdd_mid  vss      sg13_lv_nmos w=1u    l=0.13u        ; weak stacked pull-down
xsdd_nb  sdd_mid  presetb  vss      vss      sg13_lv_nmos w=1u    l=0.13u        ; twin of xsdd_na
xsdd_k   sdd_mid  presetb  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u        ; holds sdd_mid in preset

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
xsw_uo   vctrl    up_out   up_node  vdd      sg13_lv_pmos w=10u   l=0.13u ng=2   ; small drain on up_node, drop against headroom
xsw_ud   dummy    up_dum   up_node  vdd      sg13_lv_pmos w=10u   l=0.13u ng=2   ; twin of xsw_uo
xsw_do   vctrl    dn_out   dn_node  vss      sg13_lv_nmos w=4u    l=0.13u        ; small drain on dn_node, drop against headroom
xsw_dd   dummy    dn_dum   dn_node  vss      sg13_lv_nmos w=4u    l=0.13u        ; twin of xsw_do

* ----------------------------------------------------------------------------
* Dummy branch buffer
* ----------------------------------------------------------------------------
* Two unity-gain OTAs share the output, NMOS pair for the top of the window
* and PMOS pair for the bottom, so the dummy follows vctrl over 0.35 to 0.80 V.
* Each OTA's load is a cascoded copy of the pump reference on the other
* side, and each input pair is cascoded from its own tail through a lift
* diode, so the pair drains and the mirror halves stay matched while the
* output swings over the window. Without both, drain-induced barrier
* lowering leaves 10 to 20 mV of offset at the window ends. The input pairs
* are sized between offset and the gate charge they hold on vctrl, which
* reaches the filter only through R1.
xbt_n    tail_n   gate_n   vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8   ; 50 uA tail, 8 reference fingers
xbi_n1   pair_n1  vctrl    tail_n   vss      sg13_lv_nmos w=24u   l=1u    ng=6   ; 24 um2: gate charge against offset
xbi_n2   pair_n2  dummy    tail_n   vss      sg13_lv_nmos w=24u   l=1u    ng=6   ; twin of xbi_n1
xbc_n1   mir_p    lift_n   pair_n1  vss      sg13_lv_nmos w=64u   l=0.5u  ng=16  ; wide, below the lift diode
xbc_n2   dummy    lift_n   pair_n2  vss      sg13_lv_nmos w=64u   l=0.5u  ng=16  ; twin of xbc_n1
xbd_n    lift_n   lift_n   tail_n   vss      sg13_lv_nmos w=2u    l=1u           ; about 0.15 V over the cascode vgs
xbs_n    lift_n   gate_p   vdd      vdd      sg13_lv_pmos w=6u    l=0.5u         ; 6 uA, one reference finger
xbl_p1   load_p1  mir_p    vdd      vdd      sg13_lv_pmos w=24u   l=0.5u  ng=4   ; PMOS reference copy, 25 uA
xbk_p1   mir_p    casc_p   load_p1  vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; PMOS reference copy
xbl_p2   load_p2  mir_p    vdd      vdd      sg13_lv_pmos w=24u   l=0.5u  ng=4   ; twin of xbl_p1
xbk_p2   dummy    casc_p   load_p2  vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; twin of xbk_p1

xbt_p    tail_p   gate_p   vdd      vdd      sg13_lv_pmos w=48u   l=0.5u  ng=8   ; 50 uA tail, 8 reference fingers
xbi_p1   pair_p1  vctrl    tail_p   vdd      sg13_lv_pmos w=72u   l=1u    ng=12  ; 72 um2: gate charge against offset
xbi_p2   pair_p2  dummy    tail_p   vdd      sg13_lv_pmos w=72u   l=1u    ng=12  ; twin of xbi_p1
xbc_p1   mir_n    lift_p   pair_p1  vdd      sg13_lv_pmos w=192u  l=0.5u  ng=32  ; wide, above the lift diode
xbc_p2   dummy    lift_p   pair_p2  vdd      sg13_lv_pmos w=192u  l=0.5u  ng=32  ; twin of xbc_p1
xbd_p    lift_p   lift_p   tail_p   vdd      sg13_lv_pmos w=4u    l=1u           ; about 0.15 V over the cascode vsg
xbs_p    lift_p   gate_n   vss      vss      sg13_lv_nmos w=2u    l=0.5u         ; 6 uA, one reference finger
xbl_n1   load_n1  mir_n    vss      vss      sg13_lv_nmos w=8u    l=0.5u  ng=4   ; NMOS reference copy, 25 uA
xbk_n1   mir_n    i_cp     load_n1  vss      sg13_lv_nmos w=8u    l=0.25u ng=4   ; NMOS reference copy
xbl_n2   load_n2  mir_n    vss      vss      sg13_lv_nmos w=8u    l=0.5u  ng=4   ; twin of xbl_n1
xbk_n2   dummy    i_cp     load_n2  vss      sg13_lv_nmos w=8u    l=0.25u ng=4   ; twin of xbk_n1

xdc_dum  dummy    vss      cap_cmim     w=25.8u l=25.8u                          ; 1 pF, 2 pF with the clamps' Miller capacitors: dummy holds within 3 mV over a 25 ps skew

* ----------------------------------------------------------------------------
* Dummy branch clamps
* ----------------------------------------------------------------------------
* With one side steered to vctrl, the other side's whole current lands on
* the dummy (up to 460 uA, six cells at fast), far beyond the OTAs above.
* Two clamp loops carry it. The PMOS output holds the dummy no lower than
* about 30 mV below vctrl and the NMOS output no higher than about 30 mV
* above it (21 to 61 mV over every corner and crossing). Inside that band
* both outputs are off, so in lock the OTAs alone set the dummy. The band
* is built into each amplifier as a 1.5 to 1 pair width, which keeps it
* clear of the pairs' mismatch and inside 0.1 V at 125 C. Each amplifier
* is the servo's folded cascode with NMOS and PMOS pairs, so the clamps
* hold over 0.35 to 0.80 V. The pairs hold 3.75 um2 of gate on vctrl.

* source clamp
xsa_tn   sa_tn    gate_n   vss      vss      sg13_lv_nmos w=2u    l=0.5u         ; 6.25 uA, one reference finger: small idle current
xsa_n1   sa_fa    dummy    sa_tn    vss      sg13_lv_nmos w=1.5u  l=0.5u         ; 1.5 times xsa_n2: balance below vctrl
xsa_n2   sa_fb    vctrl    sa_tn    vss      sg13_lv_nmos w=1u    l=0.5u         ; 0.5 um2 on vctrl
xsa_tp   sa_tp    gate_p   vdd      vdd      sg13_lv_pmos w=6u    l=0.5u         ; 6.25 uA, one reference finger
xsa_p1   sa_fc    dummy    sa_tp    vdd      sg13_lv_pmos w=2u    l=0.5u         ; 1/1.5 of xsa_p2: balance below vctrl
xsa_p2   sa_fd    vctrl    sa_tp    vdd      sg13_lv_pmos w=3u    l=0.5u         ; 1.5 um2 on vctrl
xsa_sa   sa_fa    gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; 12.5 uA, twice the NMOS tail
xsa_sb   sa_fb    gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; twin of xsa_sa
xsa_ka   sa_m     casc_p   sa_fa    vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; as the servo's xvk_a
xsa_kb   gate_up  casc_p   sa_fb    vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; twin of xsa_ka
xsa_mc   sa_fc    sa_m     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; 12.5 uA mirror
xsa_md   sa_fd    sa_m     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; twin of xsa_mc
xsa_cc   sa_m     i_cp     sa_fc    vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; as the servo's xvc_c
xsa_cd   gate_up  i_cp     sa_fd    vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; twin of xsa_cc
xso      dummy    gate_up  vdd      vdd      sg13_lv_pmos w=24u   l=0.13u ng=4   ; 460 uA with 0.36 V across at 1.14 V
xsa_cm   gate_up  dummy    cap_cmim     w=18u   l=18u                            ; 0.5 pF Miller: loop well below the output pole at 2 pF
xsa_rl   gate_up  vdd      vss      rhigh        w=0.5u  l=368u                  ; 1 Mohm: finite DC gain, a well-posed operating point

* sink clamp
xsb_tn   sb_tn    gate_n   vss      vss      sg13_lv_nmos w=2u    l=0.5u         ; 6.25 uA, one reference finger
xsb_n1   sb_fa    dummy    sb_tn    vss      sg13_lv_nmos w=1u    l=0.5u         ; 1/1.5 of xsb_n2: balance above vctrl
xsb_n2   sb_fb    vctrl    sb_tn    vss      sg13_lv_nmos w=1.5u  l=0.5u         ; 0.75 um2 on vctrl
xsb_tp   sb_tp    gate_p   vdd      vdd      sg13_lv_pmos w=6u    l=0.5u         ; 6.25 uA, one reference finger
xsb_p1   sb_fc    dummy    sb_tp    vdd      sg13_lv_pmos w=3u    l=0.5u         ; 1.5 times xsb_p2: balance above vctrl
xsb_p2   sb_fd    vctrl    sb_tp    vdd      sg13_lv_pmos w=2u    l=0.5u         ; 1 um2 on vctrl
xsb_sa   sb_fa    gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; 12.5 uA, twice the NMOS tail
xsb_sb   sb_fb    gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; twin of xsb_sa
xsb_ka   sb_m     casc_p   sb_fa    vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; as the servo's xvk_a
xsb_kb   gate_dn  casc_p   sb_fb    vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; twin of xsb_ka
xsb_mc   sb_fc    sb_m     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; 12.5 uA mirror
xsb_md   sb_fd    sb_m     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; twin of xsb_mc
xsb_cc   sb_m     i_cp     sb_fc    vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; as the servo's xvc_c
xsb_cd   gate_dn  i_cp     sb_fd    vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; twin of xsb_cc
xsk      dummy    gate_dn  vss      vss      sg13_lv_nmos w=12u   l=0.13u ng=2   ; 460 uA with 0.37 V across
xsb_cm   gate_dn  dummy    cap_cmim     w=18u   l=18u                            ; 0.5 pF Miller, as xsa_cm
xsb_rl   gate_dn  vss      vss      rhigh        w=0.5u  l=368u                  ; 1 Mohm, as xsa_rl

* ----------------------------------------------------------------------------
* Up current servo
* ----------------------------------------------------------------------------
* A replica of 0.6 of a cell, its switches held on, drives rep alone, so rep
* sits where its up and down currents are equal. A folded cascode amplifier
* with NMOS and PMOS pairs compares rep with vctrl over the whole window and
* sets the trim device of the PMOS reference, so the up cells match the down
* cells at the operating vctrl. The replica is off the steered nodes, so the
* servo keeps its state whichever way the cells are steered, in lock and in
* every static run. Its switches carry the current density of four cells
* (trim code 00), so at the other codes the match at the window ends is
* slightly worse.
xrp_s    rep_sp   gate_p   vdd      vdd      sg13_lv_pmos w=36u   l=0.5u  ng=6   ; 6 unit fingers, 37.5 uA
xrp_c    rep_up   casc_p   rep_sp   vdd      sg13_lv_pmos w=9u    l=0.25u ng=3   ; unit cascode density
xrp_w    rep      vss      rep_up   vdd      sg13_lv_pmos w=1.4u  l=0.13u        ; 0.15 of xsw_uo less the narrow-width gain: drop of four cells
xrn_s    rep_sn   gate_n   vss      vss      sg13_lv_nmos w=12u   l=0.5u  ng=6   ; 6 unit fingers, 37.5 uA
xrn_c    rep_dn   i_cp     rep_sn   vss      sg13_lv_nmos w=4.5u  l=0.25u ng=3   ; unit cascode density
xrn_w    rep      vdd      rep_dn   vss      sg13_lv_nmos w=0.8u  l=0.13u        ; 0.15 of xsw_do and the narrow-width loss: drop of four cells
xdc_rep  rep      vss      cap_cmim     w=38u   l=38u                            ; 2.2 pF: rep integrates the replica's difference

* The amplifier reads vctrl through a 4 us low-pass, so the servo holds
* still over the pulses and the loop's own steps. A 1 % move of the up
* current shifts the static phase error by 3 to 4 ps, and with a 1 us
* low-pass the servo's drift over the PFD and pump bench cost 1 to 3 % of
* pump gain. The pass gates short the resistor during preset, so the servo
* follows the preset ramp. The resistor also keeps the pairs' gate charge
* off vctrl.
xrf      vctrl    vflt     vss      rhigh        w=0.5u  l=368u                  ; 1 Mohm, 50 times R1: no load on the filter
xdc_flt  vflt     vss      cap_cmim     w=52u   l=52u                            ; 4 pF: 4 us with xrf
xrfb_n   vctrl    preset   vflt     vss      sg13_lv_nmos w=8u    l=0.13u        ; preset bypass, 0.5 kohm, 2 kohm at ss cold
xrfb_p   vctrl    presetb  vflt     vdd      sg13_lv_pmos w=8u    l=0.13u        ; twin of xrfb_n

* amplifier pairs
xva_tn   vtail_n  gate_n   vss      vss      sg13_lv_nmos w=2u    l=0.5u         ; 6.25 uA, one reference finger
xva_n1   vfold_a  vflt     vtail_n  vss      sg13_lv_nmos w=6u    l=1u    ng=2   ; quarter of xbi_n1: gate charge on vctrl
xva_n2   vfold_b  rep      vtail_n  vss      sg13_lv_nmos w=6u    l=1u    ng=2   ; twin of xva_n1
xva_tp   vtail_p  gate_p   vdd      vdd      sg13_lv_pmos w=6u    l=0.5u         ; 6.25 uA, one unit finger
xva_p1   vfold_c  vflt     vtail_p  vdd      sg13_lv_pmos w=18u   l=1u    ng=3   ; quarter of xbi_p1: gate charge on vctrl
xva_p2   vfold_d  rep      vtail_p  vdd      sg13_lv_pmos w=18u   l=1u    ng=3   ; twin of xva_p1

* folded cascode
xvs_a    vfold_a  gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; 12.5 uA, twice the NMOS tail; long against offset
xvs_b    vfold_b  gate_p   vdd      vdd      sg13_lv_pmos w=24u   l=1u    ng=4   ; twin of xvs_a
xvk_a    vmir     casc_p   vfold_a  vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; 2.5 times the unit width a uA: 0.2 V on xvs_a
xvk_b    servo    casc_p   vfold_b  vdd      sg13_lv_pmos w=24u   l=0.25u ng=4   ; twin of xvk_a
xvm_c    vfold_c  vmir     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; 12.5 uA mirror, long against offset
xvm_d    vfold_d  vmir     vss      vss      sg13_lv_nmos w=8u    l=1u    ng=2   ; twin of xvm_c
xvc_c    vmir     i_cp     vfold_c  vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; 8 times the unit width a uA: 0.2 V on xvm_c
xvc_d    servo    i_cp     vfold_d  vss      sg13_lv_nmos w=12u   l=0.25u ng=2   ; twin of xvc_c

* The amplifier integrates on servo, so rep meets vflt whatever the
* replica's output resistance, which falls to a few kohm at the window
* ends. rep and servo both integrate, and the resistor in series with the
* integrating capacitor gives the zero below the loop's crossing. A zero at
* 8 MHz rang at 7 MHz through the preset ramp. At 2 MHz the servo settles
* within 2 mV some 250 ns into preset at the slow corner. The leak to vmir
* limits the DC gain to about 100, which leaves under 0.1 % of the
* mismatch and gives the operating point a well-posed solution: without it
* the servo's DC value moved by millivolts between solver settings.
xrz      servo    servo_z  vss      rhigh        w=0.5u  l=7.4u                  ; 20 kohm: the zero; its pole with the trim gate near 100 MHz
xrl      servo_z  vmir     vss      rhigh        w=0.5u  l=368u                  ; 1 Mohm: DC gain near 100, a well-posed operating point
xdc_sv   servo_z  vss      cap_cmim     w=52u   l=52u                            ; 4 pF: zero at 2 MHz

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_upn   up_node  vss      9f                                                    ; wire estimate, 60 um bus over six cells
cw_dnn   dn_node  vss      9f                                                    ; wire estimate, 60 um bus over six cells
cw_uo    up_out   vss      3f                                                    ; wire estimate, 20 um switch gate line
cw_ud    up_dum   vss      3f                                                    ; wire estimate, 20 um switch gate line
cw_do    dn_out   vss      3f                                                    ; wire estimate, 20 um switch gate line
cw_dd    dn_dum   vss      3f                                                    ; wire estimate, 20 um switch gate line
cw_vc    vctrl    vss      5f                                                    ; wire estimate, 30 um across the switches and OTAs
cw_dum   dummy    vss      5f                                                    ; wire estimate, 30 um across the switches and OTAs
cw_tn    tail_n   vss      1.5f                                                  ; wire estimate, 10 um
cw_tp    tail_p   vss      1.5f                                                  ; wire estimate, 10 um
cw_mp    mir_p    vss      1.5f                                                  ; wire estimate, 10 um
cw_mn    mir_n    vss      1.5f                                                  ; wire estimate, 10 um
cw_sv    servo    vss      1.5f                                                  ; wire estimate, 10 um
cw_rep   rep      vss      1.5f                                                  ; wire estimate, 10 um

* ----------------------------------------------------------------------------
* Preset divider
* ----------------------------------------------------------------------------
* The divider is switched at its top, so it draws no current in lock and
* preset_mid rests at vss. Its pass gates reach both ends of R1, so C1
* charges through the divider alone.
* At ss devices, 1.14 V and -40 C a pass gate at mid-supply has its PMOS
* off and its NMOS near threshold, 7 times the resistance at tt. Sized for
* tt, C1 and vctrl were still 8 mV short of the divider at 260 ns, so the
* NMOS halves are sized for that crossing. In lock they leak vctrl and
* czero to vss, about 5 nA a um at ff and 125 C.
xdiv_sw  div_top  presetb  vdd      vdd   sg13_lv_pmos w=100u  l=0.13u ng=20     ; about 70 ohm, part of the top leg
xdiv_p   div_top  preset_mid  vss   rppd         w=4u    l=27.7u                 ; 1.81 kohm: 0.479 vdd, 0.9 kohm Thevenin
xdiv_n   preset_mid  vss   vss      rppd         w=4u    l=25.7u                 ; 1.68 kohm
xpg_n    vctrl    preset   preset_mid  vss   sg13_lv_nmos w=8u    l=0.13u ng=2   ; 0.65 kohm with xpg_p, 3 kohm at ss cold: vctrl and vflt
xpg_p    vctrl    presetb  preset_mid  vdd   sg13_lv_pmos w=4u    l=0.13u        ; helps at tt and fast, off at ss cold
xpz_n    czero    preset   preset_mid  vss   sg13_lv_nmos w=40u   l=0.13u ng=8   ; 125 ohm with xpz_p, 0.54 kohm at ss cold: C1
xpz_p    czero    presetb  preset_mid  vdd   sg13_lv_pmos w=20u   l=0.13u ng=4   ; helps at tt and fast, off at ss cold

.ends pump
