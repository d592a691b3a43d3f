* ============================================================================
* vco_core.spice      complementary LC oscillator core, MOS varactors
* ============================================================================

.subckt vco_core vdd vss en vctrl i_vco outp outn

* ----------------------------------------------------------------------------
* tail bias and enable
* ----------------------------------------------------------------------------

xdiode    i_vco    i_vco    vss      vss  sg13_lv_nmos w=4u    l=0.5u  ng=1    $ 50 uA unit, 4u fingers as the tail
xpass     i_vco    en       gate_f   vss  sg13_lv_nmos w=1u    l=0.13u ng=1    $ carries no DC
* The tail drain kicks gate_t through Cgd while the oscillation builds up,
* and the amplitude, and with it the frequency, follows gate_t back. The
* filter is kept short (its pole with the diode and the tail gate sits at a
* few MHz), so the kick has mostly gone 25 ns after the start. A capacitor
* here would lower the pole and stretch the creep further.
xfilt_r   gate_f   gate_t   vss      rppd     w=1u    l=1.8u                   $ 500 ohm, isolates gate_t from xpass
xoff      gate_t   en_b     vss      vss  sg13_lv_nmos w=1u    l=0.13u ng=1    $ holds the tail off
xinv_p    en_b     en       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1    $ static, size free
xinv_n    en_b     en       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1    $ static, size free

* The tail runs at the edge of saturation at slow and at ss, -40 C, so it
* gives 2.6 to 2.9 mA there at the balanced point against 4.0 mA nominal.
* x80 holds the start-up margin above 2 at code 31 in both.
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
