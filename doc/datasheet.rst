=================
sevtank datasheet
=================

1. Description
==============

sevtank is a 4.0 GHz integer-N charge-pump PLL on IHP SG13G2 with sg13_lv
devices and one 1.2 V supply. It multiplies a 125 MHz reference by 32 for the
core clock of a many-core processor. A three-state PFD with delayed reset
drives a cascoded current-steering charge pump into a second-order passive
filter. The VCO is a complementary cross-coupled LC oscillator with
AC-coupled MOS varactors behind a local decoupling and a 5-bit
binary-weighted switched capacitor bank. Two CML dividers, a CML-to-CMOS
converter and a TSPC Johnson counter divide the tank by 32, and a CML buffer
with an inverter chain drives the clock spine. A control block clocked by the
reference presets the filter, finds the band by counting the divider's phase
against the reference, releases the loop and reports lock.

Every figure below names its run and whether it comes from the schematic, the
model or an extracted layout. No figure comes from an extracted layout yet,
because no block is drawn. Schematic figures are simulated with the kit's
models, junction areas from the device models and estimated wire loads in
every leaf. Model figures come from the real-number model and the linear loop,
with parameters from block runs of the same corner.

2. Pins
=======

The pins of the IP are listed in the following table. The register port and
every control output are synchronous to the reference.

========================= ========= ==========================================
Pin                       Direction Description
========================= ========= ==========================================
ref                       in        125 MHz reference, 50 ohm source, 80 ps
                                    edges
rst_n                     in        reset, active low, asynchronous assert,
                                    synchronous release
clk_out                   out       4.0 GHz CMOS clock into the spine driver
lock                      out       lock flag
reg_addr[2:0]             in        register address
reg_wdata[7:0], reg_we    in        register write data and strobe
reg_rdata[7:0]            out       register read data, one cycle after the
                                    address
vdd, vss                  supply    1.2 V +-5 %
========================= ========= ==========================================

The control logic drives the analog top level ``sevtank_analog`` through the
pins in the next table.

============ ========= =====================================================
Pin          Direction Description
============ ========= =====================================================
en_bias      in        bias enable
en_vco       in        VCO and output buffer enable
div_rst      in        holds tspc_div8 at 1111
preset       in        PFD in reset, pump currents to the dummy branch,
                       vctrl and czero on the switched preset divider
                       (0.479 vdd)
trim0, trim1 in        pump current trim: 00, 01, 10, 11 give 1.0, 1.25,
                       0.75 and 1.5 times nominal
b0 to b4     in        band code; a higher code adds capacitance and
                       lowers the frequency
vctrl        analog    control voltage, 0.35 to 0.80 V in lock
q0 to q3     out       Johnson state of tspc_div8; q3 is the feedback clock
============ ========= =====================================================

3. Blocks
=========

The leaf blocks and their figures are listed in the following table. Power
is at typical, from the ``blocks`` bench of the sign-off run (chain run for the
VCO, prescaler, buffer and bias, ``pfdcp`` run at 0.575 V for the PFD and
pump).

============ ================================================== ===========
Block        Design                                             Power, tt
============ ================================================== ===========
bias         weak-inversion beta multiplier, rb in rsil,        0.26 mW
             start-up kick, PMOS mirror outputs
pfd          matched inverter pairs on ref and fb, static       0.12 mW
             resettable flip-flops, NAND and four inverters of
             reset delay (324 ps at tt, 456 ps at slow)
pump         six 62.5 uA cascoded steering cells (trim), two    0.53 mW
             cascoded OTAs holding the dummy branch at vctrl,
             preset divider of about 0.9 kohm switched onto
             vctrl and czero only during preset
lpf          R1 20.6 kohm rppd to czero, C1 21 pF and C2        0
             0.2 pF cap_cmim
vco_core     100 um NMOS and PMOS pairs, x60 tail mirror, two   3.45 mW
             AC-coupled varactor groups on a tuning node behind
             1.6 kohm and 0.29 pF, 0.79 pF fixed MIM
bank         31 units of 2 x 42 fF MIM with a 12 um switch,     0
             pull-downs and 100 kohm to vss
coil         1.0 nH, 2.51 ohm (Q = 10 at 4.0 GHz), 40 fF a side 0
cml_div2     two CML latches, clock AC-coupled from the tank    2.04 mW
cml2cmos     AC-coupled self-biased inverters                   (prescaler)
tspc_div8    four TSPC flip-flops, self-correcting Johnson
             counter, held at 1111 by div_rst, q3 buffered for
             the PFD input
outbuf       AC-coupled CML stage, CML-to-CMOS with a duty      2.56 mW
             loop, four inverters into inv_16 and 20 fF
============ ================================================== ===========

The whole PLL draws 8.92 mW in lock at typical (``loop`` bench, transistor
run, spine driver excluded), 6.89 mW at slow and 11.42 mW at fast. The
control logic synthesises to 1190 sg13g2_stdcell cells and 17,873 um2 at the
typical corner (``make synth-logic``), before placement.

4. Frequency plan
=================

The tank is a 1.0 nH coil model (Q of 10 at 4.0 GHz, 40 fF at each end), a
fixed 0.79 pF MIM capacitor, the cross-coupled pairs, two varactor groups and
the bank. The bank's unit is two 42 fF MIM capacitors with a 12 um switch,
and bit k is 2^k repeated units. The two varactor groups have gate biases
0.2 V apart, each a reference plus the Vgs of a replica device, so the C-V
steps follow the threshold over corners and spread across the control
window. Every VCO run loads the tank with the prescaler (counter held in
reset) and the output buffer into its real load, and feeds vctrl through the
filter from a 100 kohm source.

The band figures at each corner are given in the following table, from the
``vco`` bench of the sign-off run (all 32 codes stepped inside one transient
at 0.35, 0.575 and 0.80 V; trap with a 5 ps maximum step) and, for Kvco, the
``blocks`` bench (close-spaced curves of the bands near 4.0 GHz, Kvco as the
local slope at the 4.0 GHz point). All are schematic figures.

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Coverage, low end (GHz)          3.694     3.565     3.808
Coverage, high end (GHz)         4.352     4.259     4.423
Least overlap of adjacent bands  112.3 %   91.0 %    116.0 %
Least band width (steps)         2.13      1.91      2.23
Bands reaching 4.0 GHz           14, 15    9, 10     20, 21
Kvco at 4.0 GHz (MHz/V)          92.3,     106.4,    98.1,
                                 108.9     96.1      95.6
vctrl at 4.0 GHz (V)             0.414,    0.436,    0.529,
                                 0.600     0.626     0.711
Drift margin, band kept at the   89        205       121
other temperature extreme (mV)
================================ ========= ========= =========

The tuning curves at typical are shown below.

.. image:: plots/tuning_curves.png

5. Loop
=======

5.1 Pump, filter and vctrl node
-------------------------------

The pump delivers 250 uA at trim code 00 from a weak-inversion beta
multiplier with its resistor in rsil, and the filter resistor is rppd, so
Icp R1 stays between 4.96 V (slow) and 5.64 V (fast). The loop takes the
pump's gain near lock, the charge per cycle per unit offset, from the
``pfdcp`` deck, which carries the filter and the VCO's tuning input as the
pump's load. The bench adds the charge held on the pump's own pin
capacitance to the charge that reaches the filter, because the pin holds part
of each pulse's charge at the end of a cycle while vctrl relaxes through R1.
Without that correction, and without the VCO's tuning input on vctrl, the
gain read 0.60 to 0.88 of the static current. The figures of the sign-off
run are given in the following table (schematic).

============ ========= ========== ========== ========== ==========
Corner       vctrl (V) Phase      Gain/Icp,  Gain/Icp,  Static Icp
                       error (ps) 25 ps      100 ps     (uA)
============ ========= ========== ========== ========== ==========
tt           0.35      -11.6      0.952      0.929      250.1
tt           0.575     -3.7       1.005      0.986      252.6
tt           0.80      +5.2       0.946      0.941      251.4
slow         0.35      -26.9      0.921      0.928      211.1
slow         0.575     -5.2       0.967      0.968      214.3
slow         0.80      +23.3      0.922      0.932      210.7
fast         0.35      -6.2       0.959      0.913      304.6
fast         0.575     -3.7       1.033      0.987      306.5
fast         0.80      -0.0       0.989      0.963      306.0
============ ========= ========== ========== ========== ==========

Over 20 mismatch samples at tt the worst static phase error is 19.7 ps at
0.35 V (sample 16). The pin correction may read up to 5 % high: with series
ammeters in the output switches a scratch run read 4 to 5 % less than the
corrected bench on an earlier pump.

The vctrl node is measured in each ``blocks`` run by an AC run at 3 MHz
(``vctrl_node`` deck): the pump side holds C2 and 0.21 to 0.28 pF of the
pump, and the VCO side 0.48 to 0.72 pF behind the 1.42 to 1.77 kohm
decoupling resistor. The model and the linear loop take these values at the
vctrl of each band.

5.2 Bandwidth, margin, lock time and spur
-----------------------------------------

The model figures at each corner are given in the following table, from the
``blocks`` bench of the sign-off run. Bandwidth is the open-loop unity-gain
frequency of each band reaching 4.0 GHz, and the closed-loop -3 dB frequency
is given beside it.

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Bandwidth (MHz), by band          2.14 (14),    2.24 (9),     2.60 (20),
                                  2.60 (15)     2.11 (10)     2.55 (21)
Phase margin (deg), least         59.0          57.9          58.5
Closed-loop -3 dB (MHz), range    3.60 to 4.42  3.51 to 3.84  4.24 to 4.42
Decoupling pole over bandwidth,   65.3          58.3          67.5
least
Lock time, worst of 32 (us)       11.70         12.00         11.49
Reference spur (dBc)              -83.9         -89.0         -85.1
Model assertions fired            0             0             0
================================= ============= ============= =============

Lock time is the worst of 8 start phases (spread over one divider clock,
since the divider is reset at release and the CML prescaler is not) and 4
positions of 4.0 GHz within a band step (the band table shifted by quarter
steps), from reset release to the offset settled within 10 ps of its final
value. The spur comes from the vctrl ripple of the PFD, pump and filter at
zero net charge (``spur`` deck at the static phase error of that vctrl), read
at 125 MHz with the largest Kvco of the corner. The decoupling pole is at
least 50 times the bandwidth at every corner with the 1.6 kohm resistor.
With 2 kohm it was 46 times at the slow corner, because the varactor
channels add 0.2 to 0.4 pF to the decoupling capacitor.

The model's lock transient from reset release in the worst case at typical
is shown below, beside the settling run.

.. image:: plots/lock_transient.png

5.3 Closed loop on transistors
------------------------------

The closed loop is shown by two runs at each corner, as the specification
allows where a settling run on transistors would take over 30 minutes. The
settling run has the PFD, pump, filter, bias and the VCO's tuning input on
transistors, with a behavioural oscillator and divide-by-32 fitted to the
close-spaced curve of the chosen band, and starts with the reference 200 ps
late. The transistor run has every analog block on transistors. Its vctrl is
held through a transmission gate for a 40 ns lead, and preset is high for
the first 0.2 ns, which resets the PFD as the control logic's preset does.
A probe run with the reference held low gives the PLL's own frequency over
the last 8 ns of the lead at the sweep's 4.0 GHz voltage, and a second probe
at the voltage corrected by Kvco gives the first q3 rise after release. The
run holds vctrl at the second probe's voltage, so its start-up and first q3
rise are those of the probe, and starts czero at the secant through both
probes. It then goes 12 reference cycles from lock, once plain and once
with the reference stepped 50 ps early after two cycles.

The loop figures at each corner are given in the following table, from the
``loop`` bench of the sign-off run (schematic, model where marked).

==================================== ========= ========= =========
Figure                               tt        slow      fast
==================================== ========= ========= =========
Band, start vctrl (V)                15, 0.600 10, 0.626 20, 0.529
Settling run: wander over the last   0.030     0.046     0.018
8 cycles (ps)
Settling run: time to stay within    0.56      0.43      0.46
10 ps of the final offset (us)
Settling run: vctrl in lock (V)      0.600     0.626     0.529
Probe against the VCO sweep (MHz)    +0.38     +0.07     -0.62
Transistor run: count error          0         0         0
Transistor run: correction sign      +1        +1        +1
Transistor run: first offset (ps)    -1.06     -0.99     -1.22
Transistor run: drift of the         5.6       9.7       1.2
unstepped run, last 10 cycles (ps)
Transistor run: kickback ripple at   1.14      0.67      1.39
the pump's output (mV)
Transistor run: power (mW)           8.92      6.89      11.42
Step response peak, mid-cycle (mV)   25.2      22.2      27.7
Model against transistors (%)        9.0       7.5       9.0
==================================== ========= ========= =========

The model is compared with the transistors on the stepped run less the
plain run, read at the middle of each of the 8 reference cycles after the
step, between pump pulses. Every edge of the stepped run comes 50 ps early,
so the difference of the two waveforms also holds each cycle's switching
spike shifted by 50 ps, which the model's matched pump does not have. Read
point by point the difference is 59 to 86 %, all of it in those spikes.

The first offset of the unstepped run is within about 1 ps of the aligned
state at every corner. A loop run started aligned still drifts toward the
loop's own static phase error, which is set by the pump's mismatch and by
the edges at the PFD's inputs, so q3's buffer is sized to give an edge like
the reference's.

6. Control logic
================

The control logic ``sevtank_ctrl`` is synthesisable SystemVerilog clocked by
the reference. Reset asserts asynchronously and is released through a
two-flop synchroniser. Each bit of the Johnson state q[3:0] is sampled through
its own two-stage synchroniser, which is safe because one bit changes at a
time. The sampled state gives the feedback phase in eighths of a reference
cycle, and the wrapped difference of consecutive samples (-4 to +3) summed
over M cycles is 8 M times the relative frequency error.

6.1 Start-up sequence
---------------------

The steps after reset release are given in the following table.

============================ ========= =======================================
Step                         Cycles    Outputs and action
============================ ========= =======================================
Bias and preset              64        bias_en, preset, div_rst, band 16
VCO amplitude                32        vco_en added
Band search, 5 bits          5 x 136   divider freed; 8 cycles of settling,
                                       then a 128-cycle sum for each bit,
                                       most significant first
Band and neighbour check     2 x 264   the chosen band and its neighbour
                                       toward 4.0 GHz, 256-cycle sums; the
                                       smaller error is kept
Alignment                    8         divider held at 1111, then preset and
                                       div_rst released on one reference edge
Run                          -         loop closed, lock detector active
============================ ========= =======================================

The preset wait is 64 cycles (0.51 us) because the bias must start before the
preset network can settle C1, and the settling itself takes up to 0.25 us at
the slow corner. The loop is released 1312 cycles (10.5 us) after reset
release. search_fail is raised when the kept band's error exceeds 0.6 of the
step measured between the two checked bands, when the search ends at code 31
still fast or at code 0 still slow, and when the divider stops. With
search_fail the loop is not released.

A flip-flop toggled by q3 and sampled by the reference shows that the divider
runs. No toggle within a window raises search_fail during the search and
clears lock after release.

6.2 Lock detector
-----------------

Lock is asserted and held only while the sampled phase is within one eighth
of the aligned state (sampled phase 3 or 4, q = 1110 or 1111) and the
unwrapped phase has moved at most one eighth over the last four 64-cycle
windows. Loss of lock clears lock and sets the sticky lock-lost bit. The
slowest slip that is still reported as lock is 977 ppm (2 eighths in 256
cycles) on and off, and every slip under 488 ppm is reported as lock while the
phase stays inside the window. A loop that tracks a 0.1 % reference step holds
lock, and a band held 0.15 % beyond its reach loses lock within four windows.

6.3 Register map
----------------

The register map is given in the following table. Read data is registered one
cycle after the address. Writes are taken from the third reference edge after
rst_n rises. A band override is read at the start of the search, so a change
takes effect at the next restart.

======= ========== ================================================ ======== =====
Address Name       Bits                                             Access   Reset
======= ========== ================================================ ======== =====
0       CTRL       0 restart (self-clearing), 1 band override       RW       0
                   enable, 3:2 pump trim (00 nominal)
1       BAND_OVR   4:0 band used when override is enabled           RW       16
2       STATUS     0 lock, 1 lock lost (sticky, write 1 to clear),  R, W1C   0
                   2 search_fail, 3 searching
3       BAND       4:0 band in use                                  R        16
4       FREQ_ERR   last measured sum, signed eighths, saturated     R        0
======= ========== ================================================ ======== =====

7. Real-number model
====================

The model is a set of real-number SystemVerilog blocks in ``model/`` around
the unchanged control logic, simulated in Icarus. It takes every parameter
from block runs of the same corner, written to a parameter file by the
``blocks`` and ``loop`` benches.

The oscillator and the divide-by-32 are one phase accumulator. The
frequency of code k is linear in the tuning-node voltage between the points
of a grid (0 V, 0.35 to 0.80 V every 50 mV, vdd) and clamped at the values
measured at 0 V and vdd. The bands near 4.0 GHz take their close-spaced
curves, and every other band takes the nearest measured curve scaled to its
own frequency at the preset voltage. The Johnson state q[3:0] follows the
phase, with the divider delay t_div after each divider clock, and div_rst
holds it at 1111, so the first q3 rise comes t_release after release.

The PFD is three-state with a reset pulse of width t_reset, held in reset by
preset. The pump sources i_up and sinks i_dn, the currents measured near
lock (charge per cycle per unit offset of the ``pfdcp`` deck), scaled by the
trim code, and stops at 0 V and vdd where it loses its compliance. The
filter and the vctrl node are three nodes, vctrl (c_node, the pump side),
czero (C1, through R1) and the VCO's tuning node (c_dec, through r_dec), so

    C dx/dt = -G x + s,

with s the pump current into vctrl. Between events s is constant, and the
state moves exactly by the network's modes (C^-1/2 G C^-1/2 diagonalised
once for each preset state). During preset vctrl and czero are pulled to
v_preset through r_preset, the preset network's resistance that gives the
measured settling time.

Assertions count an adjacent band pair overlapping by less than 25 % of its
step, and vctrl leaving 0.35 to 0.80 V while lock is asserted. The ``blocks``
bench prints their sum over its 32 lock runs as model_assertions.

The linear loop for the bandwidth and phase-margin rows uses the same
parameters:

    L(s) = (i_cp / 2 pi) Z(s) H(s) (2 pi Kvco / s) / N exp(-s tau),

where Z is the impedance of the vctrl node, H(s) = 1 / (1 + s r_dec c_dec),
tau = t_div + T_ref / 2, and Kvco is the local slope at the 4.0 GHz point of
each band that reaches it. The bandwidth is the open-loop unity-gain
frequency.

The model's parameters for the chosen band at each corner are given in the
following table, from the ``blocks`` bench of the sign-off run (schematic
block runs).

======================================= ========= ========= =========
Parameter                               tt        slow      fast
======================================= ========= ========= =========
Band                                    15        10        20
i_up, i_dn: pump gain near lock (uA)    253.7     206.4     315.0
t_reset: PFD reset pulse (ps)           324       456       236
r1 (kohm), c1 (pF)                      20.62,    23.13,    18.39,
                                        21.02     23.12     18.92
c_node: C2 and pump at 3 MHz (pF)       0.449     0.525     0.412
r_dec (kohm), c_dec (pF)                1.58,     1.76,     1.43,
                                        0.543     0.519     0.635
t_div: divider delay (ps)               508       674       391
t_release: release to first q3 (ns)     7.61      8.26      7.50
v_preset (V)                            0.574     0.545     0.604
======================================= ========= ========= =========

8. Results against the specification
====================================

The rows of the specification and the project's own rows are given in the
following table, with the worst figure over the corners of the sign-off run
named in section 11. Every figure is from the schematic unless the row says
model.

================================== ================= ============ =========================
Row                                Limit             Worst        Status
================================== ================= ============ =========================
lock_tt, lock (settling run)       10 ps             0.046 ps     met
lock_window (settling run)         0.35 to 0.80 V    0.529 to     met
                                                     0.626 V
lock_count, lock_sign              0, +1             0, +1        met
model_agreement                    20 %              9.0 % (fast) met
power (tt)                         36 mW             8.92 mW      met (stretch 24 mW met)
cover_low, cover_high              3.90, 4.10 GHz    3.808,       met
                                                     4.259 GHz
band_overlap                       25 %              91.0 %       met
bandwidth_low, bandwidth_high      1.5 to 3.0 MHz    2.11 to      met (model)
                                                     2.60 MHz
phase_margin                       50 deg            57.9 deg     met (model)
lock_time                          15 us             12.00 us     met (model)
jitter                             1.5 ps rms        none         open: noise budget not
                                                                  built
reference_spur                     -42 dBc           -83.9 dBc    met
static_phase_error                 40 ps             26.9 ps      met
static_phase_error_mismatch        40 ps             19.7 ps      met
logic_bench, logic_reset           0, 0              0, 0         met
flow_setup, flow_hold, flow_route  spec              none         open: flow not run
pump_gain (P1)                     0.9               0.913        met
probe_offset (P2)                  2 MHz             0.62 MHz     met
lock_drift (P3)                    20 ps             9.7 ps       met
preset_settle (P5)                 250 ns            144 ns       met
decoupling_pole (P6)               50                58.3         met
kickback_ripple (P6)               2 mV              1.39 mV      met
band_width                         1.6 steps         1.91         met
drift_window                       0 mV              89 mV        met
preset_hold                        10 mV             0.65 mV      met
divide_ratio                       32 +- 0.01        31.999 to    met
                                                     32.000
output_duty                        45 to 55 %        49.5 to      met
                                                     50.3 %
output_swing                       90 %              100 %        met
================================== ================= ============ =========================

The three faults of the sign-off configuration were run by the same sign-off
run, each on a patched copy: a pump output mirror with half its nominal
units, which must fail bandwidth_low; the dummy-branch buffer fed from the
preset divider, which must fail static_phase_error; and the wrapped phase
difference taken as unsigned, which must fail the logic bench.
Each was caught: with the pump mirror at half its units bandwidth_low read
1.14 to 1.38 MHz at the three corners; with the dummy buffer fed from the
preset divider static_phase_error read 63.7 to 160.9 ps at all nine corner
and vctrl points; with the unsigned phase difference the logic bench
reported 6 failures. The faults took 1630 s of the run.

9. Corner crossings
===================

Each block's shortest bench is run once outside the sign-off, at the
crossings that the specification's ranges allow, by ``make crossings``. The
crossings are listed in the following table.

============ ======== ======== ======= ==================
Name         Devices  Supply   Temp    Passives
============ ======== ======== ======= ==================
ss_cold      ss       1.14 V   -40 C   typical
ff_hot_low   ff       1.14 V   125 C   typical
ff_wcs       ff       1.26 V   -40 C   wcs (against fast)
ss_bcs       ss       1.14 V   125 C   bcs (against slow)
============ ======== ======== ======= ==================

The results are given in the following table, from ``make crossings`` run
once on this design (schematic). The figures are read as the sign-off
corners' rows read them.

================================ ========= ========== ========= =========
Figure                           ss_cold   ff_hot_low ff_wcs    ss_bcs
================================ ========= ========== ========= =========
Coverage, low end (GHz)          3.700     3.669      3.542     3.863
Coverage, high end (GHz)         4.392     4.322      4.196     4.526
Least overlap (%)                102.4     109.8      107.8     117.2
Least band width (steps)         2.01      2.10       2.10      2.17
Bias i_cp (uA), start-up (us)    22.5,     27.5,      23.4,     27.7,
                                 0.156     0.142      0.166     0.135
Static phase error at 0.35 V,    3.5,      25.8,      7.7,      24.9,
gain over Icp (ps, ratio)        0.937     0.899      0.902     0.918
Static phase error at 0.80 V,    17.0,     12.6,      0.5,      40.8,
gain over Icp (ps, ratio)        0.925     0.907      0.939     0.935
Preset settling (ns), hold (mV)  157, 2.03 108, 0.07  126, 0.22 104, 0.09
R1 (kohm), C1 (pF)               20.4, 21  21.0, 21   22.5, 23  18.9, 19
Prescaler q3 frequency (MHz),    125, 49.2 125, 49.6  125, 49.6 125, 49.2
duty (%)
Output buffer duty (%)           49.7      50.1       50.2      49.4
================================ ========= ========== ========= =========

Two cases miss and are listed in the pending list. At ss_bcs the static
phase error at 0.80 V is 40.8 ps, over the 40 ps limit. At ff_hot_low the
pump gain at 0.35 V is 0.899 of the static current, under the 0.9 of the
pump_gain row. At ss_cold the ``pfdcp`` and pump preset decks first found
no operating point. Both now give every node 1 Tohm to ground, and both
benches run there within their rows.

10. Changes from the original design
====================================

The design carries a published wide-range synthesizer to SG13G2. The changes
are listed in the following table, each with the run that backs it.

.. list-table::
   :header-rows: 1

   * - Original
     - sevtank
     - Reason and run
   * - VCO range 1 to 4 GHz
     - Bands cover 3.90 to 4.10 GHz at every corner with a 5-bit bank
     - The corners move the tank by about +-4 %, which uses most of the
       bank. ``vco`` bench, coverage rows.
   * - Selectable prescaler (divide by 4, 16 or 32) and programmable counter
     - Fixed divide-by-32: two CML dividers and a TSPC Johnson counter
     - The core clock has one frequency. ``blocks`` bench, chain run
       (divide_ratio rows).
   * - Varactors tied to the tank
     - Varactors AC-coupled through MIM capacitors, gates biased at a
       reference plus a replica Vgs, on a decoupled tuning node
     - With the gates at the tank's common mode the C-V step falls below
       the control window, and the channels' kickback reached the pump.
       ``vco`` bench, band_width row; ``loop`` bench, kickback_ripple row.
   * - Inputs on the falling edges
     - PFD on the rising edges, matched inverter pairs on both inputs
     - An unmatched input path costs 75 ps of static phase error.
       ``pfdcp`` bench.
   * - Band selection by an external counter
     - Binary band search on the sampled Johnson phase, with a check of the
       chosen band and its neighbour
     - No fast counter is needed in the reference domain. Logic bench and
       lock_time row (model).
   * - Fractional-N option
     - Not built
     - Later work on the same oscillator.

Area is not reported yet, because no analog block is laid out. The control
logic takes 17,873 um2 of standard cells before placement.

11. Runs and CPU times
======================

The figures of this datasheet come from the sign-off run, ``signoff run
signoff/sevtank.toml`` through ``.ci/run`` on a clean clone with an empty
HOME, at the tt, slow and fast corners with 20 mismatch samples for the
static phase error, and its three faults. Its table is
``build/signoff/sevtank/spec/table.md``, and the plots come from its run
folders (``make plots-signoff``). The crossings of section 9 come from
``make crossings`` on the same design. The clean-clone run ended SIGNOFF OPEN
and took 87.9 minutes on 8 cores (spec check 3631 s, faults 1630 s), within
the 120-minute limit and far over the 30-minute aim. Two other jobs of up to
two ngspice processes each shared the machine for most of that run, so its
wall and CPU times are high. The CPU times of each bench in that run are
given below, beside those of the same benches run by hand on a less loaded
machine.

Before the work on the real loads, the model and the faults, each bench was
budgeted in simulated nanoseconds times measured rates (about 1.1 s of one
core per simulated ns for the VCO alone, 2.5 s with the prescaler and
output buffer, 7 s for the whole PLL). The budget and the measured CPU times
a corner are given in the following table. The measured rate with the real
loads and the counter held in reset came to 1.5 to 1.7 s per ns, and the
whole PLL with its reference held low to about 4.5 s per ns.

======================= ====================== ========== =========== =============
Bench                   Simulated, budgeted    Aim (min)  Budget      Measured in the
                                                          (min)       sign-off run
                                                                      (min, tt /
                                                                      slow / fast)
======================= ====================== ========== =========== =============
``vco``                 3 x 32-code runs and   20         38          15.9 / 12.8
                        drift, 900 ns                                 / 14.0
``blocks``              preset sweep and       15         55          19.3 / 18.5
                        close curves 1260 ns,                         / 19.6
                        chain 60 ns, pump and
                        model runs
``loop``                close curves 564 ns,   30         71          59.8 / 57.9
                        settling 1.76 us                              / 63.8
                        fitted, probe 50 ns
                        and 2 x 144 ns whole
                        PLL
``pfdcp``               69 runs of 70 ns       15 (all)   26          138 of wall
                                                                      time (all)
``logic``               RTL only               none       none        about 0.4
                                                                      (by hand)
======================= ====================== ========== =========== =============

The ``blocks`` figures leave out the Icarus runs of the model, about one
minute a corner, and the ``pfdcp`` deck prints no CPU time, so its 69 runs
are given as the sum of their wall times on the loaded machine. Run by hand
beside three other benches, ``loop`` took 45 minutes of CPU and 27.8
minutes of wall time at slow, and ``blocks`` 15.5 minutes of CPU at slow.
``blocks``, ``loop`` and ``pfdcp`` are over their aims, and are recorded
here as misses of the aim. The close-spaced curves of ``blocks`` and
``loop`` are now 8 runs of about 30 ns each, read from 24 ns after the start.
``loop`` has two whole-PLL probes (40 and 49.5 ns) and the two 12-cycle runs
(about 144 ns each), each after a 40 ns lead that lets the oscillator settle.
``pfdcp`` carries a second pump and the VCO's tuning input in each run. The
close-spaced curves and the transistor runs run two at a time, and the
settling run runs beside the probes.

Outside the sign-off, the crossings of section 9 were run by ``make
crossings``.
