* ============================================================================
* cml_div2.spice      two-latch CML divide-by-2
* ============================================================================

* ----------------------------------------------------------------------------
* Latch, transparent while ck is high
* ----------------------------------------------------------------------------
.subckt cml_div2_latch vdd vss bias ck ckb d db q qb skew=0

* loads
xrp  vdd   qb   vss  rppd         w=1u  l=6.9u              $ 1.8 kohm: 0.7 V swing at 0.4 mA
xrn  vdd   q    vss  rppd         w=1u  l={6.9u*(1+skew)}   $ 1.8 kohm: 0.7 V swing at 0.4 mA

* sense and hold pairs
xsp  qb    d    sense vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ low Vgs keeps the tail out of triode at slow
xsn  q     db   sense vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ low Vgs keeps the tail out of triode at slow
xhp  qb    q    hold  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ as sense pair, regenerates in hold
xhn  q     qb   hold  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ as sense pair, regenerates in hold

* clock pair
xcp  sense ck   tail  vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ switch at 1.2 V peak, 5 fF a gate
xcn  hold  ckb  tail  vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ switch at 1.2 V peak, 5 fF a gate

* tail
xt   tail  bias vss   vss sg13_lv_nmos w=40u l=0.5u  ng=10  $ 20 diode units: 0.4 mA
.ends cml_div2_latch

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.subckt cml_div2 vdd vss i_cml inp inn outp outn

* bias diode
xd   i_cml i_cml vss   vss sg13_lv_nmos w=2u  l=0.5u          $ one unit, 20 uA of the shared 40 uA

* clock coupling
* The tank common mode (0.5 to 0.7 V) leaves the three-high stack no
* headroom, so the clock is AC coupled and re-biased near 0.85 V.
xcup ckp   inp  cap_cmim               w=8u   l=8u           $ 100 fF: 0.9 of the swing reaches two gates
xcun ckn   inn  cap_cmim               w=8u   l=8u           $ 100 fF: 0.9 of the swing reaches two gates
xrgp ckp   ckcm vss rhigh              w=0.5u l=7u           $ 20 kohm: 80 MHz corner, settles fast
xrgn ckn   ckcm vss rhigh              w=0.5u l=7u           $ 20 kohm: 80 MHz corner, settles fast
xrbt vdd   ckcm vss rhigh              w=0.5u l=6.5u         $ 18 kohm over 42 kohm: 0.71 vdd
xrbb ckcm  vss  vss rhigh              w=0.5u l=15.5u        $ 42 kohm, 18 uA divider current
cwp  inp   vss  3f                                           $ wire and bottom plate estimate
cwn  inn   vss  3f                                           $ wire and bottom plate estimate

* master opens on ckn, slave on ckp
* A 2 % longer load resistor in the slave breaks the symmetric balance
* point, which a noiseless simulation would otherwise keep for ever.
xmaster vdd vss i_cml ckn ckp outn outp mastp mastn cml_div2_latch
xslave  vdd vss i_cml ckp ckn mastp mastn outp outn cml_div2_latch skew=0.02
.ends cml_div2
