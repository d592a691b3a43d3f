===================================
sevtank datasheet, random jitter
===================================

5.4 Random jitter
-----------------

Random jitter is an estimate from simulated sensitivities and device noise
densities. ngspice has no periodic noise analysis and its devices are silent
in transient, so no run of this section holds noise, and the jitter of a
noiseless run is never read as random jitter. The figure is the rms phase
noise at the output from 10 kHz to 62.5 MHz, summed over every source after
the linear loop of section 5.2 has shaped it, and converted to time at the
oscillation frequency. All inputs are schematic runs of one corner, and the
combination is the model.

The ``noise`` bench measures what it needs at its own corner, as the
``blocks`` bench does: the close-spaced tuning curves of the bands near
4.0 GHz, the chosen band's Kvco and vctrl at 4.0 GHz, the pump gain and the
reset pulse (``pfdcp`` deck), the vctrl node (``vctrl_node`` deck), the
filter (``lpf_ac`` deck) and the divider delay (chain run). It then runs the
three noise decks below.

5.4.1 VCO phase noise
~~~~~~~~~~~~~~~~~~~~~

The VCO's impulse sensitivity function (ISF) comes from one transient of the
VCO on its real loads (``noise_isf`` deck): the prescaler with its counter
held in reset, the output buffer into inv_16 and 20 fF, and vctrl fed
through the loop filter from 100 kohm at the chosen band's 4.0 GHz value.
The run uses trap with a maximum step of T/200 (1.25 ps). From 5 ns on, a
bench current source drives 24 trapezoid pulses into outp, 8 cycles apart.
The first 20 carry 15 fC each (about 1 % of q_max) and step through the
cycle by 1/20 of a period. The last 4 carry 30 fC at the phases of kicks 0,
5, 10 and 15 and check that the response is linear.

The rising zero crossings of v(outp) - v(outn) are fitted as one drift (a
Legendre series of degree 8 in the cycle count, which takes up the creep
after the start) plus one step after each kick. The 6 crossings after each
kick are left out of the fit while the amplitude recovers. A later crossing
is a phase delay, and the phase step per unit charge is the ISF over q_max.
q_max is only a scale here (twice the coil's resonant capacitance times the
single-ended amplitude), because it cancels in the phase noise.

The device noise comes from ``.noise`` at 10 points of one unkicked cycle of
the same run (``noise_tank`` deck). The core, the bank, the prescaler and
buffer inputs and the bias block are biased with both tank nodes held
through 1 ohm at the voltages of that phase. The coil is left out of this
deck, because its 2.51 ohm would short the two held voltages, and its loss
is added as the parallel resistor R_s (1 + Q^2) across the tank. Two noise
analyses give each device's contribution to v(outp) and to v(outn), which
are 1 ohm times its noise current into each node. Each device's white
density is read at 4.0 GHz, and its flicker coefficient (density times
frequency) from its flicker parts at 1 kHz.

The free-running phase noise follows Hajimiri and Lee, with each device's
density over the cycle as its noise modulation. For a device whose current
reaches one node,

    L(df) = [ mean(G^2 S_w) + mean(G sqrt(K))^2 / df ] / (2 q_max^2 (2 pi df)^2)

where G is the ISF of that node at the phase, S_w the white density and K
the flicker coefficient at that phase, and the means run over one cycle.
The white term is the rms of the effective ISF and the flicker term its
mean (dc value). outn takes the ISF of outp half a cycle later. A device
that reaches both nodes adds its two node terms, and because ``.noise``
gives no sign, the two are taken with the relative sign that gives the
larger result. The device terms add as powers.

5.4.2 Pump and filter
~~~~~~~~~~~~~~~~~~~~~

The pump's output noise current comes from ``.noise`` with up and dn held
high and upb and dnb low through 50 ohm, vctrl held through 1 ohm at the
chosen band's 4.0 GHz value and czero held at the same voltage
(``noise_pump`` deck, bias block included). In lock both currents flow only
for the PFD's reset pulse, and one flows for the static phase error. The
white density is weighted by the fraction of the 8 ns cycle taken by the
reset pulse and the magnitude of the static phase error, and the flicker
part by the square of that fraction. Counting the static phase error at the
density of both sides is an upper bound. R1's thermal noise,
4kT R1 at the corner's temperature, drives vctrl through C1 as a current
source.

5.4.3 Loop shaping
~~~~~~~~~~~~~~~~~~

The sources are shaped by the open-loop gain L of section 5.2 (pump gain
near lock, R1, C1, the pump side of the vctrl node with C2, the VCO's
decoupling resistor and capacitance, Kvco of the chosen band, N = 32 and the
divider delay), as given in the following table.

=========================== ==========================================
Source                      Transfer to the output phase
=========================== ==========================================
VCO devices and coil loss   1 / (1 + L)
Pump current noise          N L / (1 + L) x 2 pi / Icp
R1                          the same, for 4kT R1 / abs(R1 + 1/(s C1))^2
=========================== ==========================================

5.4.4 Results
~~~~~~~~~~~~~

The figures of the ``noise`` bench at each corner are given in the
following table (model from schematic runs). A share is that source's part
of the jitter variance.

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Band, vctrl (V)                  15, 0.600 10, 0.626 20, 0.529
Kvco (MHz/V)                     108.9     96.1      98.1
Bandwidth (MHz)                  2.60      2.11      2.60
ISF rms                          0.369     0.352     0.394
ISF mean                         0.034     -0.006    0.054
Linearity, 30 fC over 15 fC      1.035     1.089     1.005
Pump on time per cycle (%)       4.09      5.73      3.00
VCO free-running at 1 MHz        -108.1    -113.6    -105.5
(dBc/Hz)
VCO 1/f^3 corner (MHz)           11.0      1.48      25.2
Closed loop at 1 MHz (dBc/Hz)    -109.6    -107.9    -110.3
Share: pump (%)                  80.5      89.6      60.3
Share: pump bias (%)             0.47      1.14      0.17
Share: R1 (%)                    2.78      3.04      2.13
Share: VCO tail and bias (%)     14.0      3.16      35.0
Share: VCO pairs (%)             1.61      1.94      1.89
Share: coil loss (%)             0.45      0.75      0.40
Share: bank, varactor network,   0.22      0.39      0.19
prescaler and buffer inputs (%)
Random jitter, 10 kHz to         0.376     0.428     0.323
62.5 MHz (ps rms)
================================ ========= ========= =========

The pump dominates at every corner. Its noise sits inside the loop
bandwidth, where the loop passes it N times over, and the VCO's sources
only matter near and above the bandwidth. The phase noise by source at
typical is shown below.

.. image:: plots/phase_noise.png

The VCO's flicker part comes almost wholly from the tail path (the tail,
its diode and the bias block), whose current the pair steers between the
two tank nodes, and it rests on the ISF's mean over each half cycle, where
positive and negative parts of the ISF largely cancel. The 1/f^3 corners of
11 MHz at typical and 25 MHz at fast are therefore uncertain, and no run
checked them against the VCO's frequency pushing by its tail current. The
loop suppresses the VCO below its bandwidth, and the tail path holds 3 to
35 % of the variance. Without it the jitter would be 0.35 ps at typical and
0.26 ps at fast. The worst corner is slow, at 0.428 ps against the limit of
1.5 ps.

5.4.5 Not in the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~

The following are left out of the figure or only bounded.

- The divider's and the PFD's edge noise. Both are switching circuits, and
  ``.noise`` at a static operating point shows nothing of their edge
  jitter. The reference's own noise and supply noise are outside the IP's
  devices.
- The noise that the output buffer and the spine driver add to the clk_out
  edges after the tank. Their inputs load the tank and are counted there.
- The sign between a device's two node currents, which ``.noise`` does not
  give. The larger of the two choices is taken, which is an upper bound for
  each device.
- Kicks at the tail's source node, which were not run.
- The frequency noise of the varactor bias network at low offsets (the four
  10 kohm gate resistors and the decoupling resistor). A hand estimate from
  4kT of the gate resistors and Kvco gives about 0.03 ps outside the loop
  bandwidth.
- Response tails longer than the 8 cycles between kicks. Part of a slow
  recovery is taken up by the drift fit rather than by the step.

5.4.6 Bench cost
~~~~~~~~~~~~~~~~

The CPU time of the ``noise`` bench at each corner, from the resource use
of each ngspice run, is given in the following table. Only the kicked
transient runs at 1.25 ps, and every other transient runs at 5 ps or
coarser.

============================ ======== ======== ========
Run                          tt       slow     fast
============================ ======== ======== ========
Tuning curves (s)            491      486      618
Pump, vctrl node, filter (s) 97       84       85
Chain run (s)                117      125      79
Kicked transient (s)         384      398      406
Device noise, 11 runs (s)    154      145      95
Whole bench (s)              1243     1238     1283
Simulated transient (ns)     511      511      529
============================ ======== ======== ========

Of the simulated transient, 55.7 ns is the kicked run. At fast four bands
lie near 4.0 GHz, so the tuning curves take longer. The bench takes 21 to
22 minutes of one core a corner, above the aim of 15. Most of it is the
close-spaced tuning curves and the kicked run, and the bench measures the
curves itself because benches share no results.
