* ============================================================================
* cml2cmos.spice      self-biased CML to CMOS converter
* ============================================================================
.subckt cml2cmos vdd vss inp inn out

* input coupling
xcp   gatep  inp    cap_cmim            w=8u   l=8u      $ 100 fF, 0.9 of the swing reaches the gate
xcn   gaten  inn    cap_cmim            w=8u   l=8u      $ 100 fF, matches the inp side load
cwp   inp    vss    2f                                   $ wire and bottom plate estimate
cwn   inn    vss    2f                                   $ wire and bottom plate estimate

* self-biased first stage
* Both sides are built alike so the divider sees equal loads. Only the
* inp side drives the output chain.
xfbp  gatep  firstp vss rhigh           w=0.5u l=18u     $ 53 kohm: settles in 20 ns, passes 1 GHz
xfbn  gaten  firstn vss rhigh           w=0.5u l=18u     $ 53 kohm: settles in 20 ns, passes 1 GHz
xn1p  firstp gatep  vss   vss sg13_lv_nmos w=2u l=0.13u  $ 40 uA at the trip point
xp1p  firstp gatep  vdd   vdd sg13_lv_pmos w=3u l=0.13u  $ 1.5 n width puts the trip near vdd/2
xn1n  firstn gaten  vss   vss sg13_lv_nmos w=2u l=0.13u  $ 40 uA at the trip point
xp1n  firstn gaten  vdd   vdd sg13_lv_pmos w=3u l=0.13u  $ 1.5 n width puts the trip near vdd/2

* second stage, same ratio
xn2p  secp   firstp vss   vss sg13_lv_nmos w=1u l=0.13u  $ same trip as the first stage
xp2p  secp   firstp vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ same trip as the first stage
xn2n  secn   firstn vss   vss sg13_lv_nmos w=1u l=0.13u  $ dummy, balances firstn
xp2n  secn   firstn vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ dummy, balances firstn

* output drivers
xn3   third  secp   vss   vss sg13_lv_nmos w=1u l=0.13u  $ fan-out 2
xp3   third  secp   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ fan-out 2
xn4   out    third  vss   vss sg13_lv_nmos w=2u l=0.13u  $ 16 clock gates, about 15 fF
xp4   out    third  vdd   vdd sg13_lv_pmos w=3u l=0.13u  $ 16 clock gates, about 15 fF
.ends cml2cmos
