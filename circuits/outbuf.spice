* ============================================================================
* outbuf.spice    tank buffer, CML to CMOS, spine driver chain
* ============================================================================

.subckt outbuf vdd vss en i_buf inp inn out

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xen_n    enb        en         vss      vss   sg13_lv_nmos w=0.5u  l=0.13u        ; static load only
xen_p    enb        en         vdd      vdd   sg13_lv_pmos w=1u    l=0.13u        ; static load only

* ----------------------------------------------------------------------------
* Bias mirror, 1 to 50
* ----------------------------------------------------------------------------
xdiode   i_buf      i_buf      vss      vss   sg13_lv_nmos w=2u    l=0.5u  ng=1   ; 20 uA unit, long l for match
xpark    i_buf      enb        vss      vss   sg13_lv_nmos w=1u    l=0.13u        ; sinks the 20 uA with 10x margin
xtail    tail       i_buf      vss      vss   sg13_lv_nmos w=100u  l=0.5u  ng=50  ; 50 units: 1.0 mA tail

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The tank rests at 0.5 to 0.7 V, below what an NMOS pair and its tail need,
* so the pair is AC coupled and its gates are biased from the load midpoints.
xcin_p   inp        gate_p     cap_cmim       w=8u    l=8u                        ; 96 fF: 15 fF large-signal load
xcin_n   inn        gate_n     cap_cmim       w=8u    l=8u                        ; 96 fF: 15 fF large-signal load
xrg_p    gate_p     vcm        vss      rhigh w=0.5u  l=20u                       ; 65 kohm: 6 ns bias corner
xrg_n    gate_n     vcm        vss      rhigh w=0.5u  l=20u                       ; 65 kohm: 6 ns bias corner
xrcm_p   mid_p      vcm        vss      rhigh w=0.5u  l=20u                       ; 65 kohm: 160x the load half
xrcm_n   mid_n      vcm        vss      rhigh w=0.5u  l=20u                       ; 65 kohm: 160x the load half

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
xpair_p  cml_n      gate_p     tail     vss   sg13_lv_nmos w=8u    l=0.13u ng=4   ; 0.6 V swing from 0.25 V drive
xpair_n  cml_p      gate_n     tail     vss   sg13_lv_nmos w=8u    l=0.13u ng=4   ; 0.6 V swing from 0.25 V drive
xtop_p   vdd        mid_p      vss      rppd  w=2u    l=2.8u                      ; 400 ohm: gate bias vdd-0.2 V
xbot_p   mid_p      cml_p      vss      rppd  w=2u    l=2.8u                      ; 400 ohm: 0.8 V full swing
xtop_n   vdd        mid_n      vss      rppd  w=2u    l=2.8u                      ; 400 ohm: gate bias vdd-0.2 V
xbot_n   mid_n      cml_n      vss      rppd  w=2u    l=2.8u                      ; 400 ohm: 0.8 V full swing

* ----------------------------------------------------------------------------
* Converters
* ----------------------------------------------------------------------------
* Each converter is a NAND with en, biased through its feedback resistor at
* its own trip point. The p side takes that resistor from out, five
* inversions on, so the mean of out settles at the trip point (mid-supply)
* and the duty error of the whole chain is corrected. The n side only loads
* the CML stage alike.
xcc_p    cml_n      conv_in_p  cap_cmim       w=7u    l=7u                        ; 74 fF: 8x converter gate
xcc_n    cml_p      conv_in_n  cap_cmim       w=7u    l=7u                        ; 74 fF: 8x converter gate
xrf_p    out        conv_in_p  vss      rhigh w=0.5u  l=40u                       ; 130 kohm: 11 ns duty loop
xrf_n    conv_n     conv_in_n  vss      rhigh w=0.5u  l=40u                       ; 130 kohm: matches p side

xcvn_p   conv_p     conv_in_p  foot_p   vss   sg13_lv_nmos w=3u    l=0.13u ng=2   ; fanout 1.7 into inv1
xcvf_p   foot_p     en         vss      vss   sg13_lv_nmos w=6u    l=0.13u ng=2   ; 2x, little loss in the stack
xcvp_p   conv_p     conv_in_p  vdd      vdd   sg13_lv_pmos w=3.6u  l=0.13u ng=2   ; sets trip at mid-supply
xcve_p   conv_p     en         vdd      vdd   sg13_lv_pmos w=0.5u  l=0.13u        ; park pull-up only
xcvn_n   conv_n     conv_in_n  foot_n   vss   sg13_lv_nmos w=3u    l=0.13u ng=2   ; copy of p side
xcvf_n   foot_n     en         vss      vss   sg13_lv_nmos w=6u    l=0.13u ng=2   ; copy of p side
xcvp_n   conv_n     conv_in_n  vdd      vdd   sg13_lv_pmos w=3.6u  l=0.13u ng=2   ; copy of p side
xcve_n   conv_n     en         vdd      vdd   sg13_lv_pmos w=0.5u  l=0.13u        ; copy of p side

* ----------------------------------------------------------------------------
* Driver chain
* ----------------------------------------------------------------------------
* Fanout 1.7 a stage. Fanout 2 swallowed pulses at 4.4 GHz at the slow
* corner with a 0.25 V tank swing.
xi1n_p   drv1_p     conv_p     vss      vss   sg13_lv_nmos w=2.2u  l=0.13u ng=2   ; fanout 1.7
xi1p_p   drv1_p     conv_p     vdd      vdd   sg13_lv_pmos w=3.3u  l=0.13u ng=2   ; fanout 1.7
xi2n_p   drv2_p     drv1_p     vss      vss   sg13_lv_nmos w=3.6u  l=0.13u ng=2   ; fanout 1.7
xi2p_p   drv2_p     drv1_p     vdd      vdd   sg13_lv_pmos w=5.4u  l=0.13u ng=2   ; fanout 1.7
xi3n_p   drv3_p     drv2_p     vss      vss   sg13_lv_nmos w=6u    l=0.13u ng=4   ; fanout 1.7
xi3p_p   drv3_p     drv2_p     vdd      vdd   sg13_lv_pmos w=9u    l=0.13u ng=4   ; fanout 1.7
xi4n_p   out        drv3_p     vss      vss   sg13_lv_nmos w=10u   l=0.13u ng=8   ; fanout 1.7 into 63.5 fF
xi4p_p   out        drv3_p     vdd      vdd   sg13_lv_pmos w=15u   l=0.13u ng=8   ; fanout 1.7 into 63.5 fF

* Dummy inv1 on the n side
xi1n_n   drv1_n     conv_n     vss      vss   sg13_lv_nmos w=2.2u  l=0.13u ng=2   ; copy of p side
xi1p_n   drv1_n     conv_n     vdd      vdd   sg13_lv_pmos w=3.3u  l=0.13u ng=2   ; copy of p side

* ----------------------------------------------------------------------------
* Routing
* ----------------------------------------------------------------------------
cw_cml_p cml_p      vss      4f                                                   ; wire estimate, 25 um to the coupling cap
cw_cml_n cml_n      vss      4f                                                   ; wire estimate, 25 um to the coupling cap
cw_conv  conv_p     vss      1.5f                                                 ; wire estimate, 10 um
cw_drv1  drv1_p     vss      1.5f                                                 ; wire estimate, 10 um
cw_drv2  drv2_p     vss      2f                                                   ; wire estimate, 15 um
cw_drv3  drv3_p     vss      3f                                                   ; wire estimate, 20 um
cw_fb    out        vss      3f                                                   ; wire estimate, 20 um of feedback route

.ends outbuf
