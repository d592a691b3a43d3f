* ============================================================================
* bandgap.spice   current-mode bandgap, PMOS current output
* ============================================================================

.subckt bandgap vdd vss en iref

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xen_n    enb      en       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; minimum inverter, static load only
xen_p    enb      en       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u  ; minimum inverter, static load only

* en low parks pg at vdd and nb at vss, so no branch carries current
xoff_p   pg       en       vdd      vdd  sg13_lv_pmos w=1u    l=1u     ; long, for pA of leakage at 125 C
xoff_n   nb       enb      vss      vss  sg13_lv_nmos w=1u    l=0.13u  ; holds the tail gate at vss

* ----------------------------------------------------------------------------
* Mirror, 2.5 uA units
* ----------------------------------------------------------------------------
* Every device is the same unit, so the output is exactly one core unit.
* The unit fits 0.27 V across it at 1.14 V and -40 C with a Vdsat of
* 0.19 V. Its 0.13 mV of Vth sigma gives 0.9 mV of sigma at iref in the
* output unit and 0.6 mV in the eight core units together.
xm_a1    na       pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_a2    na       pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_a3    na       pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_a4    na       pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_b1    nb_core  pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_b2    nb_core  pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_b3    nb_core  pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_b4    nb_core  pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit
xm_out   iref     pg       vdd      vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit, 2.5 uA into the ladder

* The amplifier's bias unit has 39 kohm in its source. Without it the
* tail, a copy of the core current, grew without limit with pg low, and a
* second operating state held every branch far over its current.
xm_tail  nb       pg       tdeg     vdd  sg13_lv_pmos w=24u   l=12.5u  ; unit, about 1.3 uA
xr_tdeg  vdd      tdeg     vss      rppd     w=1u     l=150u       ; 39 kohm

* ----------------------------------------------------------------------------
* Core, 10 uA a branch
* ----------------------------------------------------------------------------
* The pnpMPA is used, not the npn13G2. The kit gives every npn13G2 instance
* a 10 % sigma on its area whatever its Nx, 2.6 mV of VBE at 27 C, which
* through the delta-VBE gain puts over 5 mV of sigma on iref even with 64
* devices. 1 to 80 is a 9 by 9 array with qa in the middle, the ratio
* lowering the amplifier's offset gain to 2.7.
xqa      vss      vss      na       pnpMPA                              ; about 4 uA
xqb01    vss      vss      eb       pnpMPA                              ; 80 units: Vt ln 80, 113 mV at 27 C
xqb02    vss      vss      eb       pnpMPA
xqb03    vss      vss      eb       pnpMPA
xqb04    vss      vss      eb       pnpMPA
xqb05    vss      vss      eb       pnpMPA
xqb06    vss      vss      eb       pnpMPA
xqb07    vss      vss      eb       pnpMPA
xqb08    vss      vss      eb       pnpMPA
xqb09    vss      vss      eb       pnpMPA
xqb10    vss      vss      eb       pnpMPA
xqb11    vss      vss      eb       pnpMPA
xqb12    vss      vss      eb       pnpMPA
xqb13    vss      vss      eb       pnpMPA
xqb14    vss      vss      eb       pnpMPA
xqb15    vss      vss      eb       pnpMPA
xqb16    vss      vss      eb       pnpMPA
xqb17    vss      vss      eb       pnpMPA
xqb18    vss      vss      eb       pnpMPA
xqb19    vss      vss      eb       pnpMPA
xqb20    vss      vss      eb       pnpMPA
xqb21    vss      vss      eb       pnpMPA
xqb22    vss      vss      eb       pnpMPA
xqb23    vss      vss      eb       pnpMPA
xqb24    vss      vss      eb       pnpMPA
xqb25    vss      vss      eb       pnpMPA
xqb26    vss      vss      eb       pnpMPA
xqb27    vss      vss      eb       pnpMPA
xqb28    vss      vss      eb       pnpMPA
xqb29    vss      vss      eb       pnpMPA
xqb30    vss      vss      eb       pnpMPA
xqb31    vss      vss      eb       pnpMPA
xqb32    vss      vss      eb       pnpMPA
xqb33    vss      vss      eb       pnpMPA
xqb34    vss      vss      eb       pnpMPA
xqb35    vss      vss      eb       pnpMPA
xqb36    vss      vss      eb       pnpMPA
xqb37    vss      vss      eb       pnpMPA
xqb38    vss      vss      eb       pnpMPA
xqb39    vss      vss      eb       pnpMPA
xqb40    vss      vss      eb       pnpMPA
xqb41    vss      vss      eb       pnpMPA
xqb42    vss      vss      eb       pnpMPA
xqb43    vss      vss      eb       pnpMPA
xqb44    vss      vss      eb       pnpMPA
xqb45    vss      vss      eb       pnpMPA
xqb46    vss      vss      eb       pnpMPA
xqb47    vss      vss      eb       pnpMPA
xqb48    vss      vss      eb       pnpMPA
xqb49    vss      vss      eb       pnpMPA
xqb50    vss      vss      eb       pnpMPA
xqb51    vss      vss      eb       pnpMPA
xqb52    vss      vss      eb       pnpMPA
xqb53    vss      vss      eb       pnpMPA
xqb54    vss      vss      eb       pnpMPA
xqb55    vss      vss      eb       pnpMPA
xqb56    vss      vss      eb       pnpMPA
xqb57    vss      vss      eb       pnpMPA
xqb58    vss      vss      eb       pnpMPA
xqb59    vss      vss      eb       pnpMPA
xqb60    vss      vss      eb       pnpMPA
xqb61    vss      vss      eb       pnpMPA
xqb62    vss      vss      eb       pnpMPA
xqb63    vss      vss      eb       pnpMPA
xqb64    vss      vss      eb       pnpMPA
xqb65    vss      vss      eb       pnpMPA
xqb66    vss      vss      eb       pnpMPA
xqb67    vss      vss      eb       pnpMPA
xqb68    vss      vss      eb       pnpMPA
xqb69    vss      vss      eb       pnpMPA
xqb70    vss      vss      eb       pnpMPA
xqb71    vss      vss      eb       pnpMPA
xqb72    vss      vss      eb       pnpMPA
xqb73    vss      vss      eb       pnpMPA
xqb74    vss      vss      eb       pnpMPA
xqb75    vss      vss      eb       pnpMPA
xqb76    vss      vss      eb       pnpMPA
xqb77    vss      vss      eb       pnpMPA
xqb78    vss      vss      eb       pnpMPA
xqb79    vss      vss      eb       pnpMPA
xqb80    vss      vss      eb       pnpMPA

* rppd of the ladder's width, so iref times the ladder is a resistor ratio.
* R1 and R2 set 0.785 V at 27 C and equal ends at -40 and 125 C at tt.
* Each is four strings of twice the length in parallel, which holds the R2
* taps' share of the sigma at iref to 0.4 mV, against 0.9 mV with two
* strings of half the length.
* The nb_core side of R2 is 3 % short. With both BJTs off the amplifier
* then still sees nb_core under na and raises the current: with equal R2
* a slow supply ramp left the core at na = 0.28 V, BJTs off, at tt, and
* with 1.5 % the core crept to its point over 12 us at slow.
xr1_1    nb_core  eb       vss      rppd     w=1u     l=491.0u     ; 128 kohm a string, 32 kohm in all, delta-VBE over R1
xr2a_1   na       ta       vss      rppd     w=1u     l=390.3u     ; 507 kohm a string, 127 kohm in all, top fifth
xr2ab_1  ta       vss      vss      rppd     w=1u     l=1561.4u    ; lower four fifths
xr2b_1   nb_core  tb       vss      rppd     w=1u     l=378.7u     ; xr2a less 3 %
xr2bb_1  tb       vss      vss      rppd     w=1u     l=1514.6u    ; xr2a_bot less 3 %, same tap
xr1_2    nb_core  eb       vss      rppd     w=1u     l=491.0u
xr2a_2   na       ta       vss      rppd     w=1u     l=390.3u
xr2ab_2  ta       vss      vss      rppd     w=1u     l=1561.4u
xr2b_2   nb_core  tb       vss      rppd     w=1u     l=378.7u
xr2bb_2  tb       vss      vss      rppd     w=1u     l=1514.6u
xr1_3    nb_core  eb       vss      rppd     w=1u     l=491.0u
xr2a_3   na       ta       vss      rppd     w=1u     l=390.3u
xr2ab_3  ta       vss      vss      rppd     w=1u     l=1561.4u
xr2b_3   nb_core  tb       vss      rppd     w=1u     l=378.7u
xr2bb_3  tb       vss      vss      rppd     w=1u     l=1514.6u
xr1_4    nb_core  eb       vss      rppd     w=1u     l=491.0u
xr2a_4   na       ta       vss      rppd     w=1u     l=390.3u
xr2ab_4  ta       vss      vss      rppd     w=1u     l=1561.4u
xr2b_4   nb_core  tb       vss      rppd     w=1u     l=378.7u
xr2bb_4  tb       vss      vss      rppd     w=1u     l=1514.6u

* ----------------------------------------------------------------------------
* Amplifier, NMOS input
* ----------------------------------------------------------------------------
* pg rises with nb_core over na. The inputs take the R2 taps at 0.8 of
* na and nb_core: at 1.14 V and -40 C the 0.85 V of the nodes themselves
* left the input pair 0.14 V from source to drain, its gain fell to 4 at
* ss and iref fell by 12 mV. The taps raise the pair's offset at iref by
* 1.25, to 3.4 times.
xin_b    amp_d    tb       tail     vss  sg13_lv_nmos w=48u   l=10u    ; weak inversion, 1.0 mV sigma at iref
xin_a    pg       ta       tail     vss  sg13_lv_nmos w=48u   l=10u    ; twin of xin_b
xld_d    amp_d    amp_d    vdd      vdd  sg13_lv_pmos w=9.7u  l=6u     ; short, mirror pole clear of the crossover
xld_o    pg       amp_d    vdd      vdd  sg13_lv_pmos w=9.7u  l=6u     ; twin of xld_d, 0.8 mV sigma at iref
xtail    tail     nb       vss      vss  sg13_lv_nmos w=32u   l=2u     ; 3.5 uA, wide for the 0.5 V inputs at 125 C
xbias    nb       nb       vss      vss  sg13_lv_nmos w=20u   l=2u     ; 1.3 uA from xm_tail

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* det is high only while na sits near vss. Below the BJTs' turn-on both
* branches are alike and the amplifier has no input, so xkick pulls pg
* down until na passes the sense device's threshold, which lies under the
* settled na (0.63 V at slow) at every corner. The kick is a PMOS whose
* gate is then at vdd, 0.5 V above pg: an NMOS kick with its gate at vss
* leaked 13 nA off pg at ff and 125 C, which the amplifier read as 1 mV.
xpull    det      enb      vdd      vdd  sg13_lv_pmos w=0.5u  l=10u    ; about 1 uA pull-up
xsense   det      na       vss      vss  sg13_lv_nmos w=2u    l=1u     ; outsinks xpull once na passes about 0.4 V
xhold    det      enb      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; det low while disabled
xki_p    kickb    det      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; minimum inverter
xki_n    kickb    det      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; minimum inverter
xkick    vss      kickb    pg       vdd  sg13_lv_pmos w=2u    l=0.5u   ; pulls pg to about 0.5 V, mirrors well on

* The PMOS kick fades as pg nears its threshold, about 0.6 V at ss and
* -40 C, where the mirror needs 0.56 V, and the start-up there took 2.3 us.
* A small stacked NMOS takes pg the rest of the way. Its gate is a full
* logic level, and at ff and 125 C its leakage moves iref by 0.8 mV.
xkn_p    kick     kickb    vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; minimum inverter
xkn_n    kick     kickb    vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; minimum inverter
xkick_n  pg       kick     kick_mid vss  sg13_lv_nmos w=0.5u  l=1u     ; weak, so pg overshoots little at fast
xkick_m  kick_mid kick     vss      vss  sg13_lv_nmos w=0.5u  l=1u     ; stacked twin, for leakage

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_pg    pg       vss      10f                                         ; wire estimate, 60 um over the mirror
cw_iref  iref     vss      15f                                         ; wire estimate, 100 um to the monitor

.ends bandgap
