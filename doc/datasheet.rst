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
AC-coupled MOS varactors and a 5-bit binary-weighted switched capacitor bank.
Two CML dividers, a CML-to-CMOS converter and a TSPC Johnson counter divide
the tank by 32, and a CML buffer with an inverter chain drives the clock
spine.

Every figure below names its run and whether it comes from the schematic,
an extracted layout or the model. All figures in this issue of the datasheet
are from the schematic, simulated with the kit's models, junction areas from
the device models and estimated wire loads. The control logic, the
real-number model, the noise budget and the bank layout are not built yet,
and the rows that need them are open.

2. Pins
=======

The analog top level ``sevtank_analog`` has the pins in the following table.
The control logic will drive every control input from the reference domain.

============ ========= =====================================================
Pin          Direction Description
============ ========= =====================================================
ref          in        125 MHz reference, 50 ohm source, 80 ps edges
en_bias      in        bias enable
en_vco       in        VCO and output buffer enable
div_rst      in        holds tspc_div8 at 0000
preset       in        PFD in reset, pump currents to the dummy branch,
                       vctrl on the preset divider (0.479 vdd)
trim0, trim1 in        pump current trim: 00, 01, 10, 11 give 1.0, 1.25,
                       0.75 and 1.5 times nominal
b0 to b4     in        band code; a higher code adds capacitance and
                       lowers the frequency
clk_out      out       4.0 GHz CMOS clock into the spine driver
vctrl        analog    control voltage, 0.35 to 0.80 V in lock
q0 to q3     out       Johnson state of tspc_div8; q3 is the feedback clock
vdd, vss     supply    1.2 V +-5 %
============ ========= =====================================================

3. Blocks
=========

The leaf blocks and their first-cut figures are listed in the following
table. Power is at typical, from the ``blocks`` bench (chain run for the VCO,
prescaler and buffer, which includes the currents that they draw through the
bias mirrors).

============ ================================================== ===========
Block        First cut                                          Power, tt
============ ================================================== ===========
bias         weak-inversion beta multiplier (W/L 640, K = 8),   0.26 mW
             rb in rsil, kick start-up, PMOS mirror outputs
pfd          matched inverter pairs on ref and fb, static       0.11 mW
             resettable flip-flops, NAND and four inverters of
             reset delay (306 ps pulse at tt, 420 ps at slow)
pump         six 62.5 uA cascoded steering cells (trim), two    0.58 mW
             cascoded OTAs holding the dummy branch at vctrl,
             preset pass gate to a 0.479 vdd rppd divider
lpf          R1 24 kohm rppd, C1 12 pF and C2 0.8 pF cap_cmim   0
vco_core     100 um NMOS and PMOS pairs, x60 tail mirror, two   3.37 mW
             AC-coupled varactor groups, 0.81 pF fixed MIM
bank         31 units of 2 x 42 fF MIM with a 12 um switch,     0
             pull-downs and 100 kohm to vss
coil         1.0 nH, 2.51 ohm (Q = 10 at 4.0 GHz), 40 fF a side 0
cml_div2     two CML latches, 1.8 kohm loads, 0.4 mA tails,     2.03 mW
             clock AC-coupled from the tank                     (prescaler)
cml2cmos     AC-coupled self-biased inverters
tspc_div8    four TSPC flip-flops, self-correcting Johnson
             counter with static clear
outbuf       AC-coupled CML stage, CML-to-CMOS with a duty      2.51 mW
             loop, four inverters into inv_16 and 20 fF
============ ================================================== ===========

4. Frequency plan
=================

The tank is a 1.0 nH coil model (Q of 10 at 4.0 GHz, 40 fF at each end), a
fixed 0.81 pF MIM capacitor, the cross-coupled pairs, two varactor groups and
the bank. The bank's unit is two 42 fF MIM capacitors with a 12 um switch,
and bit k is 2^k repeated units. The two varactor groups have gate biases
0.2 V apart, each a reference plus the Vgs of a replica device, so the C-V
steps follow the threshold over corners and spread across the control
window.

The band figures at each corner are given in the following table, from the
``blocks`` bench (all 32 codes stepped inside one transient at 0.35, 0.575
and 0.80 V; trap with a 5 ps maximum step, as the loop decks).

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Coverage, low end (GHz)          3.685     3.557     3.814
Coverage, high end (GHz)         4.337     4.237     4.432
Least overlap of adjacent bands  117.9 %   89.9 %    137.0 %
Least band width (steps)         2.19      1.90      2.39
Bands reaching 4.0 GHz           14, 15    8, 9      20, 21
Band chosen (4.0 GHz nearest     14 at     9 at      20 at
the window's centre)             0.552 V   0.576 V   0.530 V
Kvco at 4.0 GHz (MHz/V)          89 to 109 106 to 110 102 to 105
vctrl at 4.0 GHz after a move    0.546,    0.523     0.576
to the other temperature         0.603     (-40 C)   (125 C)
extreme, band kept (V)           (-40 C,
                                 125 C)
================================ ========= ========= =========

The tuning curves at typical are shown below.

.. image:: plots/tuning_curves.png

Kvco is read as the local slope at the 4.0 GHz point from a curve measured
every 50 mV, so the S-shaped tuning curve is seen as it is. The bands near
4.0 GHz are also measured at 0 V and at vdd.

5. Loop
=======

The filter is R1 = 24 kohm in rppd in series with C1 = 12 pF, with
C2 = 0.8 pF across (C1/C2 = 15), all cap_cmim. The pump delivers 250 uA at
trim code 00. The pump current comes from a weak-inversion beta multiplier
with its resistor in rsil, and the filter resistor is rppd, so Icp R1 tracks
over temperature.

The closed loop is shown by two runs at each corner, as the specification
allows where a settling run on transistors would take over 30 minutes. The
settling run has the PFD, pump, filter and bias on transistors, with a
behavioural oscillator and divide-by-32 taken from the VCO bench's f(vctrl)
of the chosen band at that corner (clamped at the values measured at 0 V and
vdd). It starts at the band and control voltage that the VCO bench gives for
4.0 GHz, with the reference 200 ps late. The transistor run has every analog
block on transistors and starts in lock for 12 reference cycles, once plain
and once with the reference stepped 50 ps early after two cycles. Both runs
use trap with a 5 ps maximum step in the transistor run.

The loop figures at each corner are given in the following table, from the
``loop`` bench of the sign-off run.

==================================== ========= ========= =========
Figure                               tt        slow      fast
==================================== ========= ========= =========
Band, start vctrl (V)                14, 0.546 9, 0.576  20, 0.530
Settling run: wander over the last   0.005     0.012     0.001
8 cycles (ps)
Settling run: time to stay within    0.40      0.34      0.49
10 ps of the final offset (us)
Settling run: final offset, fb less  -11.2     -14.5     -9.1
ref (ps)
Settling run: vctrl in lock (V)      0.546     0.576     0.530
Transistor run: PLL frequency before 3.9951    4.0015    3.9784
release at the start vctrl (GHz)
Transistor run: count error over     0         0         0
the last 10 cycles
Transistor run: correction sign      +1        +1        +1
after a 50 ps reference step
Transistor run: offset drift of the  -118      -51       -168
unstepped run (ps)
Transistor run: power of the PLL     8.72      6.74      11.17
in lock, spine driver excluded (mW)
==================================== ========= ========= =========

The start voltage of the transistor run is corrected by this probe
frequency at every corner.

The offset drift of the unstepped run comes from the tank frequency settling
after start-up and from the start-voltage error of the VCO bench's estimated
loads. It is subtracted from the stepped run before any comparison, and the
count stays exact.

The settling run at typical is shown below.

.. image:: plots/lock_transient.png

The settling run with every block on transistors (``make loop-full``) costs
about 7 s of one core for each nanosecond of the loop, so a 1 us settling run
takes about two hours, far over the 15 minutes that would let it replace the
two-run scheme. Its result is recorded in section 8.

6. Results against the specification
====================================

The rows of the specification and the project's own rows are given in the
following table, from the sign-off run named in section 8.

==================================== =============== ======================
Row                                  Limit           Status
==================================== =============== ======================
cover_low, cover_high, band_overlap  spec            met at every corner
static_phase_error (and mismatch)    40 ps           met, worst 12.6 ps
                                                     (slow), 29.1 ps (tt,
                                                     20 samples)
lock_tt, lock                        10 ps           met at every corner
lock_window                          0.35 to 0.80 V  met at every corner
lock_count, lock_sign                0, +1           met at every corner
power (tt)                           36 mW           met, 8.72 mW (stretch
                                                     24 mW met)
bandwidth_low, bandwidth_high,       spec            open: model not built
phase_margin, lock_time
jitter                               1.5 ps rms      open: noise budget not
                                                     built
reference_spur                       -42 dBc         open: model not built
model_agreement                      20 %            open: model not built
logic_bench, logic_reset, flow_*     spec            open: logic not built
band_width (project)                 1.6 steps       met, least 1.90 (slow)
drift_window (project)               0 mV margin     met, least 173 mV
preset_hold (project)                10 mV           met, 0.004 mV
divide_ratio (project)               32 +- 0.01      met, 32.0001 to 32.0006
output_duty (project)                45 to 55 %      met, 49.6 to 50.3 %
output_swing (project)               90 % of vdd     met, 100 %
==================================== =============== ======================

7. Changes from the original design
===================================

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
       bank. ``blocks`` bench, coverage rows.
   * - Selectable prescaler (divide by 4, 16 or 32) and programmable counter
     - Fixed divide-by-32: two CML dividers and a TSPC Johnson counter
     - The core clock has one frequency. ``blocks`` bench, chain run
       (divide_ratio rows).
   * - Varactors tied to the tank
     - Varactors AC-coupled through MIM capacitors, gates biased at a
       reference plus a replica Vgs
     - With the gates at the tank's common mode the C-V step falls below
       the control window. ``blocks`` bench, band_width row.
   * - Inputs on the falling edges
     - PFD on the rising edges, matched inverter pairs on both inputs
     - An unmatched input path costs 75 ps of static phase error.
       ``pfdcp`` bench.
   * - Fractional-N option
     - Not built
     - Later work on the same oscillator.

Area is not reported yet, because no block is laid out.

8. Runs
=======

The figures of this datasheet come from these runs.

* The sign-off run, ``signoff run signoff/sevtank.toml`` through ``.ci/run``
  on a clean clone, at the tt, slow and fast corners with 20 mismatch
  samples for the static phase error. Its table is
  ``build/signoff/sevtank/spec/table.md``. It took about 41 minutes (the whole .ci/run 2430 s) on 8
  cores, with these CPU times a corner: ``blocks`` about 27 minutes
  (three full sweeps 11, close-spaced curves 6, temperature drift 2 to 6,
  chain 2.5), ``loop`` about 45 minutes (sweep 3.5, curves 6, settling run
  8, transistor runs 25 to 29 for three runs, two of them side by side),
  and ``pfdcp`` about 26 minutes over its 69 runs.
* The plots, ``make plots-signoff`` on that run.
* The settling run with every block on transistors, ``make loop-full`` at
  typical (band 14, start at 0.546 V, reference 200 ps late, 70 reference
  cycles). It locked: the wander over its last 8 cycles is 0.54 ps and
  vctrl settles at 0.516 V, 30 mV below the settling run's, because the
  VCO bench's estimated tank loads and the oscillator's start-up settling
  are not in the fitted oscillator. It took 59 minutes of one core.
