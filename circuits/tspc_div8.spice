* ============================================================================
* tspc_div8.spice      self-correcting TSPC Johnson divide-by-8
* ============================================================================

* ----------------------------------------------------------------------------
* Flip-flop, rising edge, inverted output
* ----------------------------------------------------------------------------
* rst pulls the second stage low, which sets state high statically, with or
* without a clock.
.subckt tspc_div8_ff vdd vss rst clk d state

* input stage, transparent while clk is low
xp1   top    d      vdd   vdd sg13_lv_pmos w=1u   l=0.13u $ two in series, 2x the nmos
xp2   pre    clk    top   vdd sg13_lv_pmos w=1u   l=0.13u $ two in series, 2x the nmos
xn1   pre    d      vss   vss sg13_lv_nmos w=0.5u l=0.13u $ keeps d input near 2 fF

* precharged stage
xp3r  mid    rst    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, 1.5x the nmos pair
xp3   eval   clk    mid   vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, 1.5x the nmos pair
xn2   eval   pre    foot  vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x the single nmos
xn3   foot   clk    vss   vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x the single nmos
xn3r  eval   rst    vss   vss sg13_lv_nmos w=0.5u l=0.13u $ clear, xp3r is off meanwhile

* output stage
xp4   state  eval   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ single device, 1.5x for pmos
xn4   state  clk    low   vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x the single nmos
xn5   low    eval   vss   vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x the single nmos

* routing
cwpre pre    vss    0.5f                                  $ wire estimate, 5 um
cwev  eval   vss    0.5f                                  $ wire estimate, 5 um
cwst  state  vss    1.5f                                  $ wire estimate, 10 um to the next stage
.ends tspc_div8_ff

* ----------------------------------------------------------------------------
* Johnson counter
* ----------------------------------------------------------------------------
* The flip-flops hold the complement of q. Next state q0 <= ~q3, q1 <= q0,
* q2 <= q1, and q3 <= q2 | (q1 & q3). The extra term leaves the eight legal
* states alone and brings every illegal state back within five clocks.
* rst sets every state node high, so q reads 1111 and the first q3 rise
* comes eight clocks after release, one reference period at 4.0 GHz.
.subckt tspc_div8 vdd vss rst clk q0 q1 q2 q3

* flip-flops
xff0  vdd vss rst clk  state3 state0 tspc_div8_ff
xff1  vdd vss rst clk  d1     state1 tspc_div8_ff
xff2  vdd vss rst clk  d2     state2 tspc_div8_ff
xff3  vdd vss rst clk  d3     state3 tspc_div8_ff

* next-state logic
xn1   d1     state0 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ small, one d input
xp1   d1     state0 vdd   vdd sg13_lv_pmos w=0.75u l=0.13u $ trip near vdd/2
xn2   d2     state1 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ small, one d input
xp2   d2     state1 vdd   vdd sg13_lv_pmos w=0.75u l=0.13u $ trip near vdd/2

* d3 = not(state1 and state3 or state2), q3 <= q2 | (q1 & q3) in q terms
xn3a  d3     state1 and3  vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x
xn3b  and3   state3 vss   vss sg13_lv_nmos w=1u   l=0.13u $ two in series, 2x
xn3c  d3     state2 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ as the inverters
xp3c  or3    state2 vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, 2x
xp3a  d3     state1 or3   vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, 2x
xp3b  d3     state3 or3   vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, 2x

* output buffers
* Two inverters each, so q follows the state node and reads high in reset.
xna0  qb0    state0 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ small, keeps state0 load low
xpa0  qb0    state0 vdd   vdd sg13_lv_pmos w=0.75u l=0.13u $ trip near vdd/2
xnq0  q0     qb0    vss   vss sg13_lv_nmos w=1u   l=0.13u $ 10 fF load, edges near 30 ps
xpq0  q0     qb0    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ 10 fF load, edges near 30 ps
xna1  qb1    state1 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ small, keeps state1 load low
xpa1  qb1    state1 vdd   vdd sg13_lv_pmos w=0.75u l=0.13u $ trip near vdd/2
xnq1  q1     qb1    vss   vss sg13_lv_nmos w=1u   l=0.13u $ 10 fF load, edges near 30 ps
xpq1  q1     qb1    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ 10 fF load, edges near 30 ps
xna2  qb2    state2 vss   vss sg13_lv_nmos w=0.5u l=0.13u $ small, keeps state2 load low
xpa2  qb2    state2 vdd   vdd sg13_lv_pmos w=0.75u l=0.13u $ trip near vdd/2
xnq2  q2     qb2    vss   vss sg13_lv_nmos w=1u   l=0.13u $ 10 fF load, edges near 30 ps
xpq2  q2     qb2    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ 10 fF load, edges near 30 ps
* q3 also drives the PFD's feedback input, whose inverter delay follows the
* input slope. With the q0 buffer's sizes q3 rose in 137 ps (10 to 90 %) at
* ss against the reference's 65 ps, and the loop locked 20 ps off the
* PFD bench's static phase error, so q3's buffer is twice as strong.
xna3  qb3    state3 vss   vss sg13_lv_nmos w=1u   l=0.13u $ 2x, drives the larger output pair
xpa3  qb3    state3 vdd   vdd sg13_lv_pmos w=1.5u l=0.13u $ 2x, drives the larger output pair
xnq3  q3     qb3    vss   vss sg13_lv_nmos w=2u   l=0.13u $ PFD input, sync and wire, near 20 fF
xpq3  q3     qb3    vdd   vdd sg13_lv_pmos w=3u   l=0.13u $ PFD input, sync and wire, near 20 fF

* routing
cwd1  d1     vss    1f                                    $ wire estimate, 8 um
cwd2  d2     vss    1f                                    $ wire estimate, 8 um
cwd3  d3     vss    1.5f                                  $ wire estimate, 10 um
cwq0  q0     vss    3f                                    $ wire estimate, 20 um to the block edge
cwq1  q1     vss    3f                                    $ wire estimate, 20 um to the block edge
cwq2  q2     vss    3f                                    $ wire estimate, 20 um to the block edge
cwq3  q3     vss    3f                                    $ wire estimate, 20 um to the block edge
.ends tspc_div8
