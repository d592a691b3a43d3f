* ============================================================================
* vco_core.spice      complementary LC oscillator core, MOS varactors
* ============================================================================

.subckt vco_core vdd vss en fast vctrl i_vco outp outn

* ----------------------------------------------------------------------------
* tail bias and enable
* ----------------------------------------------------------------------------

xdiode    i_vco    i_vco    vss      vss  sg13_lv_nmos w=3.99u l=0.5u  ng=1    $ 50 uA unit, 0.25 % under a tail finger
xpass     i_vco    en       gate_f   vss  sg13_lv_nmos w=8u    l=0.13u ng=2    $ wide for the filter charge, noise filtered
xinv_p    en_b     en       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1    $ static, size free
xinv_n    en_b     en       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1    $ static, size free

* xoff pulls gate_f, and the bypass is closed whenever en is low, so its
* leakage at 125 C (3.4 nA) lands on the diode's node and not across the
* filter resistor.
xoff      gate_f   en_b     vss      vss  sg13_lv_nmos w=1u    l=0.13u ng=1    $ holds the tail off through the bypass

* tail gate filter
* The x80 mirror copies the noise of the bias output, the diode and xpass to
* the tank, where it set the phase noise through the pushing. The pole at
* about 20 kHz removes it, and the resistor's own noise left over falls as
* C sqrt(R). The capacitor is MIM because a MOS capacitor's gate leakage
* put 2.9 mV across the resistor at tt, which fast would then step.
xfilt_r   gate_f   gate_t   vss      rhigh    w=0.5u  l=67u   b=9              $ 2.2 Mohm, pole near 18 kHz
xfilt_c   gate_t   vss      cap_cmim w=45u    l=45u                            $ 3.0 pF, 4 pF with the tail gate

* filter bypass
* Closed while fast is high or en is low. fast is high through reset and
* the amplitude wait, so the filter charges at the diode's speed and the
* tail drain's kick through Cgd at the start is gone before the search. A
* deck that starts the oscillation with fast low keeps that kick for the
* filter's 9 to 14 us. The transmission gate conducts at the 0.5 to 0.7 V
* gate level at every corner, where one NMOS alone would not.
xbyp_pa   byp_m    fast     vdd      vdd  sg13_lv_pmos w=2u    l=0.13u ng=1    $ static nor, size free
xbyp_pb   byp_bd   en_b     byp_m    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1    $ static nor, size free
xbyp_na   byp_bd   fast     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1    $ static nor, size free
xbyp_nb   byp_bd   en_b     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1    $ static nor, size free
xbyp_p    byp_d    byp_bd   vdd      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1    $ static, size free
xbyp_n    byp_d    byp_bd   vss      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1    $ static, size free

* The switch gates move over about 100 ns, so the channel charge drains to
* the diode's side while the switches turn off, and the PMOS is sized so
* that the two gates' feedthrough cancels after both are off. With fast
* edges and a 16 um PMOS the opening stepped gate_t by 1.2 to 1.5 mV, 1 %
* of the tail current, and the loop drifted 22 to 53 ps over ten cycles.
xslow_rp  byp_bd   byp_b    vss      rhigh    w=0.5u  l=56u   b=2              $ 550 k
xslow_cp  byp_b    vss      cap_cmim w=13u    l=13u                            $ 0.25 pF
xslow_rn  byp_d    byp      vss      rhigh    w=0.5u  l=56u   b=2              $ 550 k
xslow_cn  byp      vss      cap_cmim w=13u    l=13u                            $ 0.25 pF
xfast_n   gate_f   byp      gate_t   vss  sg13_lv_nmos w=8u    l=0.13u ng=2    $ wide, the filter charges in the amplitude wait
xfast_p   gate_f   byp_b    gate_t   vdd  sg13_lv_pmos w=12u   l=0.13u ng=3    $ 1.5 times the NMOS, so their gate feedthrough cancels

* At the balanced point the tail carries 3.52 mA at tt, 18 mV above
* saturation, and 2.58 mA at ss, -40 C with wcs passives, 7 mV above it.
* x80 holds the start-up margin at code 31 and 0.35 V at 2.61 there.
* With the bypass open the filter resistor carries the tail's gate current
* (0.08 nA at ss and -40 C to 1.3 nA at ff, 1.14 V, 125 C) less the bypass
* PMOS's junction leakage at 125 C (0.8 to 1.0 nA). gate_t then sits below
* gate_f by 1.16 mV at fast, 0.62 mV at tt and 0.21 mV at ss and -40 C, and
* 1.38 mV above it at slow, which moves the tail by -1.1 to +0.9 %.
* xdiode is 0.25 % narrower than a tail finger, which makes up the drop
* only at ss and -40 C, where the start-up margin is least.
xtail     source   gate_t   vss      vss  sg13_lv_nmos w=320u  l=0.5u  ng=80   $ x80 mirror
xtail_c   source   vss      cap_cmim w=25u    l=25u                            $ 0.94 pF, shorts the tail at 2f

* ----------------------------------------------------------------------------
* cross-coupled pairs
* ----------------------------------------------------------------------------

* The NMOS gates are coupled through capacitors and biased from vb_n, so
* their Vgs no longer stacks on the PMOS Vsg. With DC-coupled gates the two
* took all but 17 mV of 1.14 V at ss and -40 C, the tail fell into deep
* triode at 0.5 mA and the top codes could not start.

xn_p      outp     gn_p     source   vss  sg13_lv_nmos w=100u  l=0.13u ng=40   $ wide, gm at low overdrive
xn_n      outn     gn_n     source   vss  sg13_lv_nmos w=100u  l=0.13u ng=40   $ wide, gm at low overdrive
xp_p      outp     outn     vdd      vdd  sg13_lv_pmos w=150u  l=0.13u ng=60   $ low Vsg, keeps the tank CM up for the NMOS drains
xp_n      outn     outp     vdd      vdd  sg13_lv_pmos w=150u  l=0.13u ng=60   $ low Vsg, keeps the tank CM up for the NMOS drains

xn_cc_p   outn     gn_p     cap_cmim w=30u    l=30u                            $ 1.35 pF, passes 89 % of the swing to the gate
xn_cc_n   outp     gn_n     cap_cmim w=30u    l=30u                            $ 1.35 pF, as xn_cc_p
xn_rg_p   gn_p     vb_n     vss      rppd     w=0.5u  l=9.5u                   $ 5 k, 0.1 mS on the tank, gates settle in 8 ns
xn_rg_n   gn_n     vb_n     vss      rppd     w=0.5u  l=9.5u                   $ 5 k, as xn_rg_p

* vb_n is a pair replica's Vgs over a resistor share of vdd, so the tail
* keeps 0.16 to 0.25 V over corners and supply and stays near saturation.
* The gates' charge settles through vb_n after every change of swing, and
* the swing and the frequency follow it, so vb_n is fed hard to keep its
* impedance low. With a one-finger replica the loop's offset drifted 22 ps
* over ten cycles.
xn_feed   vdd      vb_n     vss      rhigh    w=8u    l=8.7u                   $ 130 to 280 uA over corners, low vb_n impedance
xn_rep    vb_n     vb_n     rep_s    vss  sg13_lv_nmos w=20u   l=0.13u ng=8    $ 8 pair fingers, near the pair's current density
xn_rs     rep_s    vss      vss      rhigh    w=8u    l=6.1u                   $ 0.7 of xn_feed, sets the tail's drain voltage
xn_bias_c vb_n     vss      cap_cmim w=10u    l=10u                            $ 150 fF, holds vb_n against the gates' 2f

* ----------------------------------------------------------------------------
* varactor gate bias
* ----------------------------------------------------------------------------
* Each gate bias is a reference plus the Vgs of a replica at 10 to 20 uA,
* so the C-V steps follow the varactor threshold over corners and
* temperature. The two groups sit about 0.2 V apart to stretch the C-V over
* the window.
* The feed current is kept high because the tank common mode can fall by
* 50 mV at the start, pulling the gates and both bias nodes down, and only
* the feed pulls them back up. At 1 uA the slow corner was still moving
* after 60 ns.

xref_t    vdd      ref_hi   vss      rhigh    w=5u    l=13.6u                  $ ref_hi 0.70 V at 1.20 V
xref_m    ref_hi   ref_lo   vss      rhigh    w=5u    l=5.6u                   $ ref_lo 0.48 V at 1.20 V
xref_b    ref_lo   vss      vss      rhigh    w=5u    l=10.4u                  $ 150 uA, swamps the replica current
xref_hc   ref_hi   vss      cap_cmim w=10u    l=10u                            $ 150 fF, holds ref_hi against the tank kickback
xref_lc   ref_lo   vss      cap_cmim w=10u    l=10u                            $ 150 fF, holds ref_lo against the tank kickback

xfeed_hi  vdd      bias_hi  vss      rhigh    w=5u    l=60u                    $ about 10 uA, keeps 0.1 V at the slow corner
xvth_hi   bias_hi  bias_hi  ref_hi   vss  sg13_lv_nmos w=20u   l=0.5u  ng=10   $ Vgs 0.34 V, puts bias_hi at 1.04 V
xbias_hc  bias_hi  vss      cap_cmim w=10u    l=10u                            $ 150 fF, decouples the replica gate bias
xfeed_lo  vdd      bias_lo  vss      rhigh    w=5u    l=60u                    $ about 20 uA
xvth_lo   bias_lo  bias_lo  ref_lo   vss  sg13_lv_nmos w=20u   l=0.5u  ng=10   $ Vgs 0.35 V, puts bias_lo at 0.83 V
xbias_lc  bias_lo  vss      cap_cmim w=10u    l=10u                            $ 150 fF, decouples the replica gate bias

* ----------------------------------------------------------------------------
* varactors
* ----------------------------------------------------------------------------

xcc_ph    outp     gate_ph  cap_cmim w=14u    l=14u                            $ 0.29 pF, 2.5x the varactor maximum
xcc_nh    outn     gate_nh  cap_cmim w=14u    l=14u                            $ 0.29 pF, as xcc_ph
xcc_pl    outp     gate_pl  cap_cmim w=14u    l=14u                            $ 0.29 pF, as xcc_ph
xcc_nl    outn     gate_nl  cap_cmim w=14u    l=14u                            $ 0.29 pF, as xcc_ph
xrg_ph    gate_ph  bias_hi  vss      rppd     w=0.5u  l=19u                    $ 10 k, 4 ns to follow tank CM steps
xrg_nh    gate_nh  bias_hi  vss      rppd     w=0.5u  l=19u                    $ 10 k, as xrg_ph
xrg_pl    gate_pl  bias_lo  vss      rppd     w=0.5u  l=19u                    $ 10 k, as xrg_ph
xrg_nl    gate_nl  bias_lo  vss      rppd     w=0.5u  l=19u                    $ 10 k, as xrg_ph
xvar_ph   tune     gate_ph  tune     vss  sg13_lv_nmos w=16u   l=0.5u  ng=4 rfmode=1   $ band width about 2 steps
xvar_nh   tune     gate_nh  tune     vss  sg13_lv_nmos w=16u   l=0.5u  ng=4 rfmode=1   $ band width about 2 steps
xvar_pl   tune     gate_pl  tune     vss  sg13_lv_nmos w=16u   l=0.5u  ng=4 rfmode=1   $ band width about 2 steps
xvar_nl   tune     gate_nl  tune     vss  sg13_lv_nmos w=16u   l=0.5u  ng=4 rfmode=1   $ band width about 2 steps

* ----------------------------------------------------------------------------
* tuning node decoupling
* ----------------------------------------------------------------------------
* The varactor channels inject the tank's 2f common mode into their
* source-drain node. A local RC keeps it off the vctrl port, where only C2
* would hold it. The pole sits far above the loop bandwidth, so the filter
* stays second order. The channels add 0.2 to 0.4 pF to xdec_c, so 2 k put
* the pole only 46 times above the bandwidth at ss; 1.6 k gives 58 times,
* and the ripple at the port, which rises with the pole, stays under 1.4 mV.

xdec_r    vctrl    tune     vss      rppd     w=1u    l=6u                     $ 1.6 k, pole 50x the loop bandwidth at ss
xdec_c    tune     vss      cap_cmim w=14u    l=14u                            $ 0.29 pF, small for the loop's node budget

* ----------------------------------------------------------------------------
* fixed tank capacitance
* ----------------------------------------------------------------------------

xfix      outp     outn     cap_cmim w=20.6u  l=20.6u                          $ 0.64 pF, re-centred for the new pairs and swing

* ----------------------------------------------------------------------------
* routing
* ----------------------------------------------------------------------------

cw_outp   outp     vss      15f                                                $ wire estimate, 100 um of tank route
cw_outn   outn     vss      15f                                                $ wire estimate, 100 um of tank route
cw_xgp    outp     vss      6f                                                 $ wire estimate, 40 um to the cross-coupled gates
cw_xgn    outn     vss      6f                                                 $ wire estimate, 40 um to the cross-coupled gates
cw_ph     gate_ph  vss      3f                                                 $ wire estimate, 20 um varactor gate
cw_nh     gate_nh  vss      3f                                                 $ wire estimate, 20 um varactor gate
cw_pl     gate_pl  vss      3f                                                 $ wire estimate, 20 um varactor gate
cw_nl     gate_nl  vss      3f                                                 $ wire estimate, 20 um varactor gate
cw_tune   tune     vss      8f                                                 $ wire estimate, 50 um tuning node
cw_vctrl  vctrl    vss      5f                                                 $ wire estimate, 30 um to the port

.ends vco_core
