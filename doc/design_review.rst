==========================
sevtank design review
==========================

1. Plan review
==============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the limits. Each finding below was
fixed in the plan. The last column of every table in this review names the
test, row or run that covers the finding and ends with its status: exists,
met, pending (with its key in the pending list of the sign-off
configuration) or not covered. A row marked met was met in the release run
of commit 3b4acd1 (datasheet, section 12), which read the same figures as
the sign-off run of commit 659db06, and its figures are quoted from there
unless the cell names another run.

1.1 Serious findings
--------------------

The serious findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - The PFD and pump ran during preset and the band search. With the
       feedback stopped, UP stayed high and 250 uA drove vctrl off the preset
       divider toward 1 V, and during the search the mean pump current moved
       each frequency measurement by up to 0.8 band step.
     - serious
     - Preset holds the PFD in reset and steers both pump currents into the
       dummy branch while vctrl is switched to the divider.
     - preset_hold row of the ``blocks`` bench (reference running, feedback
       stopped, vctrl within 10 mV of the divider), every corner (met,
       3.35 mV at worst).
   * - R2
     - Search windows of 8 to 64 cycles left bit 4 uncertain over six band
       steps, so the search could end two bands away and never lock.
     - serious
     - Every bit is decided on a 128-cycle window after 8 settling cycles.
     - lock_time row (model, 8 start phases and 4 band positions) and the
       logic bench cases at bands 7 and 8, 15 and 16, 23 and 24 (exist).
   * - R3
     - A sign-only search could keep a band that cannot reach 4.0 GHz, and a
       0.9-step miss at either end of the bank was not flagged.
     - serious
     - The chosen band and its neighbour toward 4.0 GHz are both measured, and
       search_fail is raised above 0.6 step and at either end of the bank.
       Bands are at least 1.6 steps wide at every corner.
     - band_width row of the ``vco`` bench, lock_window row, and the logic
       bench cases 0.3 step beyond each end of the bank (exist).
   * - R4
     - The lock detector reported lock on a loop slipping one reference cycle
       every 5.8 us with vctrl at a rail.
     - serious
     - The sampled phase is stored at lock, and lock is lost when it moves two
       eighths or a window sum exceeds two.
     - Superseded by B3 and N3. Logic bench cases: a followable 0.1 %
       reference step (lock held), a band held 0.15 % beyond reach (loss
       within four windows) and a near-miss override (exist).
   * - R5
     - One cold start per corner sees one start phase and one band position,
       and a control-window assertion active from release fired on most
       normal releases.
     - serious
     - Lock time is the worst of 8 start phases and 4 band positions, and the
       window assertion applies from lock onward.
     - lock_time row and model_assertions of the ``blocks`` bench, which
       counts the window and overlap assertions over all 32 runs (exist).
   * - R6
     - An inverter pair on the reference path only delayed it by 75 ps at
       typical, against the 40 ps limit.
     - serious
     - Matched, equally loaded inverter pairs on ref and fb inside the PFD.
     - static_phase_error and static_phase_error_mismatch rows (exist).
   * - R7
     - A strong-inversion beta multiplier gives Icp R a spread of 1.6:1 with
       rsil and 1.9:1 with rppd, so the bandwidth leaves its limits.
     - serious
     - Weak-inversion multiplier with Rb in rsil, filter resistor in rppd.
     - Icp and Icp R printed by the ``blocks`` bench at every corner (exists);
       bandwidth_low and bandwidth_high rows (met, 2.12 to 2.51 MHz).
   * - R8
     - The loop bench repeated the full VCO sweep, so one corner took about
       37 minutes and CI missed its 30-minute aim.
     - serious
     - All 32 codes are stepped inside one transient per control voltage, and
       ``loop`` measures only the bands near 4.0 GHz.
     - Bench CPU table of the datasheet, section 12 (exists, ``loop`` 16.6 to
       17.8 minutes of one core a corner). The whole check is over its
       budget (pending: cpu_budget).
   * - R9
     - Trap at 50 steps a cycle runs the tank 0.13 % slow, so the 12-cycle
       transistor run does not start exactly in lock.
     - serious
     - The VCO bench and the loop decks share method and maximum step (trap,
       5 ps), and the unstepped run is printed and subtracted.
     - lock_drift row (P3) and model_agreement row, ``loop`` bench (exist).

1.2 Minor findings
------------------

The minor findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - M1
     - The pump trim reset to 0.75 times nominal.
     - minor
     - Trim code 00 is nominal.
     - Static phase error rows run at code 00, and the logic bench's register
       case checks the reset trim (exist).
   * - M2
     - The bandwidth rows did not say which bandwidth.
     - minor
     - Open-loop unity-gain frequency; the datasheet also gives the
       closed-loop -3 dB frequency.
     - ``blocks`` bench prints the closed-loop -3 dB frequency of every band
       beside bw_min_mhz and bw_max_mhz (exists).
   * - M3
     - Phase margin came to 53 degrees at the slow corner with C1/C2 of 12.
     - minor
     - C1/C2 of about 15.
     - phase_margin row, on the whole vctrl node's measured capacitance
       (exists, see N1 and P7).
   * - M4
     - The preset divider gives 0.546 V at 1.14 V, 29 mV below the window's
       centre.
     - minor
     - Counted in the 1.6-step band width.
     - Least band width in steps printed at every corner (exists).

2. Second plan review
=====================

A second reading of the plan found the cases below. Each was tried with the
shortest run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - B1
     - A band found at one temperature extreme must still hold 4.0 GHz inside
       the control window at the other, because the band is not changed after
       release. The varactor threshold drift moves the tuning curve by about
       0.4 step from -40 to 125 C.
     - serious
     - The varactor gate biases are a reference plus the Vgs of a replica
       device, so the C-V steps follow the threshold. The shift measured at
       typical is about 30 mV for 100 K, a sixth of a band step.
     - drift_window row (band chosen at the corner's temperature, both ends
       of its placement range held at the other extreme, see D2), every
       corner (met, 68.1 mV at worst).
   * - B2
     - A stopped VCO or prescaler leaves the Johnson state constant, which the
       wrapped phase difference reads as an exact lock.
     - serious
     - A flip-flop toggled by q3 and sampled by the reference shows that the
       divider runs; search_fail is raised and lock cleared when it stops.
     - Stopped VCO, stopped divider and divider stopped after lock cases of
       the logic bench (exist).
   * - B3
     - With 4.0 GHz just outside the band's reach, the phase slips half an
       eighth a window, so lock toggles on and off.
     - serious
     - Lock is asserted and held only while the sampled phase is within one
       eighth of the aligned state.
     - Override cases of the logic bench, far and 0.3 step short (exist). The
       rule was found to toggle on a near miss, see N3.
   * - B4
     - Releasing the PFD at a random divider phase slews vctrl to a rail,
       which a model extrapolated below 0.35 V does not show.
     - serious
     - tspc_div8 is held in reset and freed on a reference edge; the VCO is
       measured at both rails and the model clamps vctrl there.
     - The VCO runs measure the bands near 4.0 GHz at 0 V and vdd, the model
       clamps there and at its pump's compliance, and the divider is freed at
       1111 on a reference edge (exist, see N4).
   * - B5
     - Three control voltages hide the S-shaped tuning curve, so a band that
       reaches 4.0 GHz near a window end has a much lower local Kvco and
       bandwidth than the chords show.
     - serious
     - The bands near 4.0 GHz are measured every 50 mV, and Kvco is the local
       slope at the 4.0 GHz point.
     - ``blocks`` and ``loop`` benches, and the bandwidth rows from the local
       Kvco of every band reaching 4.0 GHz (exist).

3. Findings of the first simulations
====================================

The first block and loop runs found the cases below. None of them fails a
row that can be judged yet, and each is carried into the next part that it
touches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Case
     - Severity
     - Action
     - Covered by (status)
   * - S1
     - Kvco at the 4.0 GHz point reaches 108 to 110 MHz/V at typical and the
       slow corner, above the plan's 70 to 100 MHz/V. With Icp R1 of 6.1 V
       the crossover would be about 3.3 MHz, above the 3.0 MHz limit.
     - serious
     - Retune Icp R1 (or the varactor size) once the model gives bandwidth
       and phase margin from the local Kvco.
     - bandwidth rows (exist, see P7).
   * - S2
     - Near lock the pump delivers 0.5 to 0.9 times Icp of charge per unit
       offset (cp_gain_ua of the ``pfdcp`` bench), so a model built on the
       static Icp would overstate the bandwidth.
     - serious
     - The model takes the pump gain from the ``pfdcp`` bench, not from Icp.
     - Superseded by P1, pump_gain row (met).
   * - S3
     - Charging C1 from 0 V to the preset divider through R1 and the
       divider's 7.5 kohm takes about 390 ns a time constant, longer than
       the 0.25 us budgeted for bias, divider reset and preset.
     - minor
     - The control logic's preset wait must cover several time constants,
       or the divider must be stiffer.
     - Superseded by P5, preset_settle row (met).
   * - S4
     - The VCO bench loads the tank with estimated capacitors, and the
       whole PLL runs 5 MHz (typical) to 22 MHz (fast) away from the bench's
       frequency at the same vctrl.
     - minor
     - The transistor run corrects its start voltage by the frequency of a
       probe run of the whole PLL.
     - Superseded by P2, probe_offset row (met).

4. Review of the logic, model and corner steps
==============================================

The sign-off run and transistor waveforms of the first loop were read, and
the steps for the logic, the model and the corners were reviewed by reading,
hand calculation and a few runs of the landed pump and VCO core. The cases
below changed the work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - N1
     - A model built on the filter's own C2 leaves out what the pump's
       dummy-buffer inputs and the varactor channels add to vctrl, so C1/C2
       is about 7, not 15, and a loop sized for 58 degrees has 45 to 50.
     - serious
     - The model and the loop rows take the measured capacitance of the whole
       vctrl node at each corner and band (pump side and VCO side, with the
       decoupling resistor between them), and the filter's C2 is sized
       against that total.
     - ``vctrl_node`` runs of the ``blocks`` and ``loop`` benches; rows
       phase_margin, bandwidth_low, bandwidth_high, model_agreement (exist).
   * - N2
     - Real tank loads in a bench that a fault reruns at every corner would
       take the check to 85 to 120 minutes.
     - serious
     - Four benches of one script: ``vco`` (coverage, overlap, width, drift),
       ``blocks`` (model parameters, bandwidth, margin, lock time, spur),
       ``loop`` (settling and transistor runs) and later ``noise``. Each
       bench is budgeted before the work, in the datasheet.
     - Bench CPU table of the datasheet, section 12 (exists). The whole
       check is over its budget (pending: cpu_budget).
   * - N3
     - Lock within one eighth of the aligned phase still toggles on a near
       miss. With the band's reach 0.15 % short of 4.0 GHz every window sum
       is 0 or 1, and lock comes for about 1 us in every 5.3 us.
     - serious
     - Lock also requires that the unwrapped phase moved at most one eighth
       over the last four windows.
     - Logic bench cases override_near, drift_beyond and ref_step (exist).
   * - N4
     - The divider reset to 0000, so its first q3 rise came four divider
       clocks after release, half a reference period early, and every start
       drove vctrl to about 0.16 V.
     - serious
     - tspc_div8 resets to 1111, whose first q3 rise comes 8 divider clocks
       after release. The chain run prints the release delay and the model
       takes it.
     - release_delay_ns of the chain run; lock_time row (exist).

5. Repairs after the first loop
===============================

The review of the first loop's sign-off run found the cases below. Each is
kept as a project row of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - P1
     - Near lock the pump delivered 0.43 to 0.75 of its static current per
       unit offset, so the phase detector gain moved 2:1 with corner and
       vctrl.
     - serious
     - The reset pulse was found long enough (six stages changed nothing) and
       the static currents flat over the window. The loss follows vctrl
       stepping in each pulse while the dummy branch lags, so the switch
       nodes share charge. The bench now carries the VCO's tuning input as
       the pump's real load, and the dummy branch was made faster.
     - pump_gain row of the ``pfdcp`` bench at 0.35, 0.575 and 0.80 V, 25 and
       100 ps (met, least 0.916).
   * - P2
     - The VCO sweep loaded the tank with 30 fF estimates and held vctrl on
       C1, so the whole PLL ran 5 to 22 MHz off the band table.
     - serious
     - Every VCO run carries the prescaler (counter held in reset) and the
       output buffer into its real load, and feeds vctrl through the filter
       with a high source impedance.
     - probe_offset row of the ``loop`` bench (transistor probe against the
       sweep at the same band and vctrl), every corner (met, 0.61 MHz at
       worst). The loop deck resets the PFD through preset at the start, as
       the control logic does (at ss the operating point had left the up
       output set, which pulled vctrl to 0.835 V against the hold), and the
       close-spaced curves are read from settled starts after a priming
       run.
   * - P3
     - The unstepped 12-cycle transistor run drifted -118, -51 and -168 ps,
       more than the 50 ps step it is compared with.
     - serious
     - The run starts with vctrl held through a transmission gate for a
       40 ns lead, so amplitude, varactor bias and tail filter settle before
       the reference starts. A first probe at the sweep's voltage corrects
       the voltage, and a second probe at the corrected voltage gives the
       first q3 rise, because the free-running CML prescaler makes that rise
       depend on the whole start-up at the hold level. The runs hold vctrl at
       exactly the second probe's level, with czero at the secant through
       both probes. q3's output buffer was made twice as strong, so its edge
       matches the reference's at the PFD input and the loop locks at the
       PFD bench's static phase error.
     - lock_drift row of the ``loop`` bench: met at every corner.
   * - P4
     - Only the bank, coil and CML blocks carried wire estimates.
     - minor
     - Estimated wire capacitors in every leaf, marked as estimates.
     - Every bench simulates the leaves with their estimates (exists). The
       PFD's reset pulse moved from 306 to 327 ps at tt (``pfdcp`` run by
       hand before and after). The window monitor's leaf, added later,
       was first without them and has them now (failure note 98, exists).
   * - P5
     - Preset charged C1 through R1 and a 7.5 kohm divider, about 390 ns a
       time constant, against 0.25 us in the lock budget.
     - serious
     - A divider of about 0.9 kohm, switched on only during preset, drives
       both vctrl and czero, so R1 is bypassed. It draws no current in lock.
     - preset_settle row of the ``blocks`` bench (met, 186 ns at worst).
   * - P6
     - The tank's kickback through the varactor channels left 16 mV peak to
       peak at 8 GHz on vctrl.
     - serious
     - The varactors sit on an inner tuning node behind a decoupling
       resistor and capacitor whose pole lies over 50 times above the loop
       bandwidth. The model and the linear loop carry it.
     - kickback_ripple row of the ``loop`` bench and decoupling_pole row of
       the ``blocks`` bench, both met at every corner. The decoupling
       resistor went from 2 to 1.6 kohm, because the varactor channels add
       0.2 to 0.4 pF to the decoupling capacitor and the pole lay only 46
       times above the bandwidth at ss.
   * - P7
     - With the pump gain repaired the crossover would reach 3.1 to
       3.4 MHz, above the 3.0 MHz limit, and the extra node capacitance cut
       the margin.
     - serious
     - Filter resized with the node's measured capacitance (0.9 to 1.2 pF
       with the VCO's tuning input and the pump): R1 20.6 kohm, C1 21 pF,
       C2 0.2 pF. The pump stays at 250 uA.
     - bandwidth_low, bandwidth_high and phase_margin rows (met, 2.12 to
       2.51 MHz, at least 55.8 degrees).

6. Bank layout and noise budget
===============================

The drawing of the bank, its extraction and the first noise budget found
the cases below. Each is kept as a row of the sign-off configurations or as
a figure of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - L1
     - The kit's MOS generator straps every source and drain finger on
       Metal2. In the 4-finger switch the straps put 3.3 fF between the
       unit's two switch nodes, which bridges the two unit capacitors when
       the bit is off. The first extracted bank read 302 fF at code 0 and a
       mean step of 13.6 fF, against 158 fF and 16.4 fF on the schematic.
     - serious
     - The switch and pull-downs are drawn with their fingers on Metal1
       alone and joined on Metal3 through single via stacks. Code 0 fell to
       276 fF and the mean step rose to 14.4 fF.
     - bank_step row of the bank's configuration (met, 0.82 to 1.01 %);
       cover_low and cover_high rows on the extracted bank (met).
   * - L2
     - With the extracted bank and the 0.79 pF fixed capacitor the bands
       moved down by 45 MHz at the low end and 153 MHz at the high end at
       typical, and the chosen band kept only 32 mV of drift margin.
     - serious
     - The fixed capacitor went to 0.74 pF, which re-centres the bands on
       4.0 GHz. The bank keeps its units, because a smaller step widens the
       overlap.
     - cover_low, cover_high, band_overlap, band_width and drift_window rows
       of the ``vco`` bench on the extracted bank (met at every corner).
   * - L3
     - Magic's bank netlist holds 2399 capacitors under 0.1 fF on the
       resistor chains and switch fingers, and a VCO run on it took 40 times
       as long as on the schematic.
     - serious
     - The extracted view that the benches simulate merges resistor chains
       and fingers as LVS does and lumps couplings under 0.1 fF to ground.
       It keeps 902.6 of Magic's 936.3 fF and moves a 5 ns VCO run by
       0.1 MHz.
     - Known-answer tests of the reduction (exist); the bench CPU times of
       the datasheet, section 12 (exist).
   * - L4
     - The pump's noise sits inside the loop bandwidth and takes 23 to 84 %
       of the jitter variance. The reset pulse, which lets both currents
       flow in every cycle, sets it.
     - minor
     - None needed against the 1.5 ps limit (0.53 ps worst). A shorter reset
       pulse is the first change if the jitter must fall.
     - jitter row of the ``noise`` bench (met).
   * - L5
     - The first budget took the tail path's noise through the tank nodes'
       impulse sensitivity, whose mean over each half cycle nearly cancels,
       and read the mirrored tail noise at 4.0 GHz, where the tail gate's
       pole has removed it. That put the tail path at 3 to 35 % of the
       variance.
     - serious
     - Kicks into the tail node give the tail's own sensitivity, and the
       tail-path devices enter through it with their density at each
       offset. The tail path now holds 11 to 75 % of the variance.
     - Tail sensitivity figures and the jitter row of the ``noise`` bench
       (met).
   * - L6
     - The kicks' mean of the tail sensitivity holds only 62 to 66 % of the
       VCO's measured frequency pushing by its tail current, because part
       of the response outlasts the 8 cycles between kicks.
     - serious
     - The bench measures the pushing with a 50 uA step into the tail node
       against a run without it, and raises the mean to it where it is
       larger. The jitter rose from 0.39 to 0.48 ps (kicks alone) to 0.49
       to 0.53 ps.
     - push figures and the jitter row of the ``noise`` bench (met).

7. Check time and bench readings
================================

The review of the landed design found that the check could not finish on a
machine of the kind's nominal size, and that two bench readings were untrue.
The cases, their fixes and what covers them are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - C1
     - The whole check cost about 500 minutes of one core (``loop`` 55 to
       60 a corner, ``noise`` 22 to 26, ``blocks`` 18 to 19 and again at
       every corner for the bandwidth fault, ``vco`` 13 to 16, ``pfdcp``
       about 40 over its runs). On two cores CI would take over four hours
       against its 120 minutes, and the ``loop`` bench would pass its own
       time-out.
     - serious
     - Settled VCO starts from a priming run of the same bench in place of
       the 24 to 40 ns leads, ten transistor cycles in place of twelve, the
       fixture pumps of the pump decks moved out of their transients, and
       the further cuts listed in the datasheet's section on runs and CPU
       times. No row, corner, sample count, fault or transistor block was
       given up.
     - Bench CPU table of the datasheet, section 12. The two-core run of
       commit 5af3846 took 146.3 minutes of CPU. With the window monitor and
       the logic bench's skews the sign-off run took 187.0 minutes against
       the budget of 180 (pending: cpu_budget).
   * - D2
     - The drift row read the VCO 6.6 to 7.9 ns after a plain start, inside
       the creep (0.727 V at fast where a settled run gives 0.685 V), and
       only at this corner's own placement of 4.0 GHz in the chosen band.
     - serious
     - Drift runs start settled, and both ends of the placement range (the
       preset frequency less and plus half a band step) are held against
       the curve at the other temperature extreme.
     - drift_window row (missed at fast by 1.0 mV before the VCO change of
       section 8, and met with 68.1 mV at slow and 76.6 mV at fast after it).
   * - D4
     - At ss devices, -40 C and 1.14 V the top codes do not sustain
       oscillation, and the band table read the ringing of the stopped tank
       as their frequency.
     - serious
     - Every VCO run that reads a band's frequency reads the code's swing
       in both halves of its read window and fails a code under 0.25 V or
       falling by more than 2 % a ns, naming code, voltage and swing.
     - Known-answer tests of a ringing tank against a tone (exist);
       vco_swing row on swing_min_v of the ``vco`` bench (met);
       ``make crossings`` (see D4 of section 8).

8. Circuits at the crossings
============================

The review of the crossings found one block that stopped working there, one
that missed a row before any mismatch sample, and a loop figure that no run
had shown. The circuits were mended, and the cases, their fixes and what
covers them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - D4
     - At ss devices, -40 C and 1.14 V the top codes did not sustain
       oscillation (start-up margin 0.92 at code 31 and 0.35 V, and 0.85
       with wcs passives). The PMOS Vsg and the NMOS Vgs of the DC-coupled
       pairs left the tail 17 mV, so it sat in deep triode at 0.5 mA.
     - serious
     - NMOS gates coupled through 1.35 pF and biased from a pair replica
       that holds the tail at 0.16 to 0.25 V, a x80 tail mirror and a
       150 um PMOS pair. The least start-up margin (negative conductance
       over coil and bank loss, ``vco_startup`` testbench) is 2.17, at
       slow, code 31, 0.35 V.
     - vco_swing row (least swing over all codes at least 0.5 V), every
       corner (met, 0.733 V at worst); ``make crossings`` on commit 6e1b771
       with the ss_cold_wcs crossing added (every code oscillates, at
       least 0.74 V). The free-running phase noise at 1 MHz rose 5.9 to
       11.1 dB, because the oscillator is now limited by its tail current,
       and the jitter rows stay met (datasheet, section 5.4).
   * - D1
     - At ss with bcs passives, 1.14 V, 125 C and 0.80 V the static phase
       error was 40.9 ps. The up cells left saturation at 0.80 V while the
       PMOS reference did not (254.2 against 271.5 uA), and the reset pulse
       was 456 ps at slow where the switches reach 90 % of their current
       in 74 to 89 ps.
     - serious
     - A servo sets a fifth of the PMOS reference current so that an
       always-on replica of the cells sits at vctrl, which matches the up
       cells to the down cells within 0.7 % over the window. The reset
       delay is two inverters, at least four times the slowest switch
       turn-on at slow (367 ps).
     - static_phase_error, static_phase_error_mismatch and pump_gain rows,
       every corner (met); ``make crossings`` on commit 6e1b771 (6.6 ps at
       ss_bcs and 0.80 V, gain at least 0.901 wherever the deck runs). No
       crossing's nominal static phase error is above 20 ps, so
       ``make crossings-samples`` is not required there. At ss_cold and
       ss_cold_wcs the deck finds no operating point at 0.80 V with the
       servo (pending: crossing_ss_cold_pump).
   * - V3
     - The servo restores a halved up mirror, so a fault on the up side
       would pass unseen.
     - minor
     - The pump_mirror_half fault doubles the fingers of the down-side
       reference, the mirror that the servo takes as its reference, which
       halves the pump current near lock.
     - Fault pump_mirror_half against the bandwidth_low row (met, caught
       with bandwidth_low at 1.11 to 1.20 MHz).
   * - D3
     - Bandwidth and margin had never been run at the crossings. At ff,
       1.14 V, 125 C Icp R1 is the highest of any case.
     - minor
     - ``make crossings`` runs the ``blocks`` bench at every crossing, with
       that crossing's own VCO, pump, filter and node runs.
     - ``make crossings`` on commit 6e1b771 (2.09 to 2.69 MHz and at least
       54.6 deg at ff_hot_low, ff_wcs and ss_bcs). At ss_cold and
       ss_cold_wcs the bench stops before the loop (pending:
       crossing_ss_cold_loop).

9. Window monitor and reference watchdog
========================================

The control logic and the model were run against cases that the logic bench
had not held: band tables whose tuning curves reach unequally far either side
of the preset point, 4.0 GHz at a band's edge, stopped references, near
misses and drifting bands. Each failing class was fixed with the window
monitor ``vmon`` on vctrl and a watchdog clocked by q3, and each has its own
cases in the logic bench. The findings, their fixes and what covers them are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - W1
     - The search kept the band with the smaller error at the preset
       voltage. With one band reaching 4.0019 to 4.0414 GHz and its
       neighbour 3.9771 to 4.0159 GHz the first was kept, vctrl went to
       0 V, search_fail stayed low and lock rose at -560 ps.
     - serious
     - The band is confirmed in closed loop by the window monitor and
       stepped toward the window, with search_fail after two steps.
     - Logic bench cases unequal_tt, unequal_slow and unequal_fast, three
       seeds each at three skews (pass, one confirmation step, lock
       12.96 us after release); lock_time row (met, 9.51 us at worst).
   * - W2
     - With 4.0 GHz at a band's edge the kept band held it at the window's
       end (mean vctrl 0.797 or 0.347 V), the window assertion fired and
       settling took up to 14.4 us.
     - serious
     - As W1.
     - Logic bench cases band_edge_low, band_edge_high, overlap,
       near_search_low and near_search_high (pass); lock_time row (met).
   * - W3
     - With the reference stopped lock stayed asserted until the first
       returning edge.
     - serious
     - A watchdog clocked by q3 clears the lock pin after four q3 cycles
       without a reference toggle and sets the sticky reference-lost bit.
     - Logic bench cases ref_gap_short and ref_gap_long (pass, lock
       cleared 56 ns after the last edge, back 3.46 us after the return).
   * - W4
     - On a near miss of 100 to 250 ppm with vctrl at a rail lock toggled
       (about 16 us in every 76 us), and lock rose at a fixed 12.566 us
       where the phase settled to 10 ps only at 13.8 to 14.4 us.
     - serious
     - Lock requires vctrl inside the monitor's thresholds and a fixed wait
       after release and after each band step that covers the model's
       slowest settling.
     - Logic bench cases near_high and near_low at 100 and 250 ppm, over
       one whole slip of 80 and 32 us after the lock qualification (pass,
       no lock rise).
   * - W5
     - A slow drift of the bands in lock carried vctrl out of the window
       with lock held and nothing flagged.
     - minor
     - A threshold crossing in lock sets a sticky bit and, with CTRL[4],
       steps the band toward the middle with lock held.
     - Logic bench cases drift_hold and drift_step (pass); drift_window row
       (met). Since L4 of section 10 the crossing clears lock and the step
       is taken with lock low; the cases were rewritten to that.
   * - V1
     - A threshold crossing that cleared lock would report loss of lock on
       a loop that is still locked after a warm-up, and without hysteresis
       noise flips a comparator about every 6 us.
     - serious
     - A crossing in lock never clears lock. The comparators have
       hysteresis from two ladder taps each.
     - Logic bench drift cases and ref_step (pass); vmon_hysteresis and
       vmon_hysteresis_mismatch rows (met, at least 8.9 mV). The first half
       of the fix is withdrawn by L4 of section 10: lock now falls at a
       threshold, and the guard band this leaves is stated there.
   * - V2
     - A rule that rejected a sampled phase at the one-eighth edge would
       reject lock itself, because in lock the reference samples q[3:0] at
       q3's rise.
     - serious
     - 0111 and 1111 both count as aligned, and lock waits a fixed time
       after release and after each band step.
     - Every lock case of the logic bench at skews of +300, 0 and -300 ps
       (pass).
   * - V4
     - A lock pin synchronous to the reference cannot be cleared while the
       reference is stopped.
     - serious
     - The pin is the registered lock gated by the watchdog's flag, set
       asynchronously and released on the reference through a synchroniser.
     - Logic bench cases ref_gap_short and ref_gap_long (pass); the reset
       test (no unknown output).
   * - V5
     - A 0.625 vdd tap is 0.7875 V at 1.26 V, which leaves 12.5 mV for
       offset below the window's top, and an input pair small enough for a
       1 mV kick has about 23 mV of 3 sigma offset.
     - serious
     - Rising upper tap at 0.608 (0.615 since L1 of section 10) and falling lower tap at 0.33 of vdd,
       inputs through a series rppd of 200 kohm and a local 1 pF, and
       0.5 pF on each comparator gate, so each threshold's supply spread
       and 3 sigma offset stay inside 0.35 to 0.80 V.
     - vmon_high, vmon_low, vmon_high_mismatch, vmon_low_mismatch,
       vmon_hysteresis_mismatch and vmon_kick rows of the ``vmon`` bench
       (met: 0.358 to 0.772 V with 3 sigma, least sample hysteresis 8.9 mV,
       kick 0.31 mV).

A planted case guards the monitor's connection to the logic. The fault
vmon_swapped swaps ``above`` and ``below`` at the logic's input, and the logic
bench must fail with it.

10. Band search and lock at the window's edges
==============================================

A second set of band tables and events, run against the logic and the
model, found six classes wrong. They are numbered L1 to L6 as they were
found; they are the control logic's, not the layout findings of section 6.
Each has its own case in the logic bench, whose tables are written by the
generator of the bench's cases. The figures are from the logic bench of
the sign-off run of commit 9597ebb (every case at the skews of its class). The
findings, their fixes and what covers them are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - L1
     - With the least overlap (25 to 27 %) at slow, band 17 settled below
       the lower threshold, band 18 holds 4.0 GHz at 0.693 V, 2 mV above
       the upper threshold at 1.14 V; the logic stepped back to band 17
       and raised search_fail at 16.4 us.
     - serious
     - The thresholds are the lock window, each as far out as the supply
       spread and 3 sigma of offset allow (upper tap 0.608 to 0.615 of
       vdd). The confirmation steps toward vctrl's side until vctrl is
       inside, and fails when asked back to the band it came from, off
       the bank, or after four steps.
     - Case least_overlap at three skews (pass, band 18 at 0.693 V, lock
       12.96 us after release); vmon_high_mismatch row (0.782 V by hand
       at slow and fast). Residual: the ladder's thresholds at 1.14 V
       (0.376 to 0.701 V) are narrower than the least overlap's 0.35 V
       step, so where neither neighbour settles between them search_fail
       is raised; case least_overlap_gap, a listed miss (pending:
       logic_least_overlap_gap). The bank as drawn steps vctrl by 0.19 to
       0.25 V.
   * - L2
     - With 4.0 GHz within 0.1 % of an end band's reach, the end rule read
       at the preset voltage raised search_fail at 5.8 us, though band 0
       holds 4.0 GHz at 0.722 V and band 31 at 0.473 V.
     - serious
     - At an end of the bank the loop is released and the closed-loop
       confirmation decides; the 0.6-step rule applies inside the bank
       only.
     - Cases end_reach_high and end_reach_low (pass, 7.89 us after
       release), end_high and end_low with 4.0 GHz 1.5 steps beyond the
       bank (pass, search_fail). Residual: end_reach_low at +300 ps, where
       0.722 V lies in the upper comparator's hysteresis and the settling
       leaves it high, a listed miss (pending: logic_end_reach_low_300).
   * - L3
     - Lock stayed asserted 60 ns (7.5 periods) after the reference
       stopped, low or high.
     - serious
     - In lock the first q3 cycle without a reference toggle raises the
       watchdog's timeout; while unlocked four cycles still do.
     - Cases ref_gap_short, ref_gap_long (stopped low) and ref_gap_high
       (stopped high) at three skews (pass, lock pin low 24.1 to 28.4 ns
       after the last reference edge, against 32 ns).
   * - L4
     - A reference drift of 1 %, a supply ramp from 1.26 to 1.14 V and a
       band step asked for at band 31 left lock high with vctrl from 0.19
       to 1.15 V; a band step landed vctrl at 0.18 to 0.21 V with lock
       high.
     - serious
     - Lock falls once a comparator has held a decision beyond its
       threshold for four samples, and STATUS says why (bit 4 window, 5
       reference, 6 phase or divider). No band step is taken with lock
       held; with CTRL[4] the confirmation runs again after the fall. The
       model records the longest time with lock high outside the window.
     - Cases ref_drift_step at three skews and ref_drift, supply_ramp,
       step_at_end and step_lands_beyond at zero skew (pass, lock never
       held outside the window), drift_hold and drift_step at three skews
       (pass, lock falls 52 ns after the comparator's decision). Residual: the ladder's taps leave a
       guard band inside the window where lock falls (above 0.738 V or
       below 0.396 V at 1.2 V); after a move to the other temperature
       extreme at fast vctrl reaches 0.427 V, 7 mV above the lower
       threshold at 1.26 V and inside its 3 sigma offset.
   * - L5
     - A single 6 ns pulse on ``above`` with the band step enabled stepped
       band 16 to 15 and left vctrl at 0.27 V with lock high for 3.4 us.
     - serious
     - Comparator states count over consecutive samples: four beyond to
       clear lock, eight beyond to step, eight inside to lock.
     - Case above_pulse at three skews (pass, band 16 and lock held,
       STATUS 01).
   * - L6
     - After a 2 us loss the reference returned 1 % off; the band was
       kept, vctrl sat past a threshold or at a rail and lock never
       returned over 23 us, with no step, search or search_fail.
     - serious
     - The confirmation is armed again when the reference returns, and
       the loop locks in a band that holds the new frequency or raises
       search_fail.
     - Cases ref_return_fast and ref_return_slow at three skews (pass,
       bands 14 and 18, lock 10.15 and 10.36 us after the return).

The supply ramp case moves the model's thresholds with the supply and
pushes the oscillator by an assumed 5 % per volt, a test figure, not a
measured one. The routed logic of this section meets the flow rows: 0.66 ns
of setup slack at slow, 0.06 ns of hold slack at fast and no routing
violation (datasheet, section 6.6). The faults phase_unsigned and
vmon_swapped still make the logic bench fail.

11. Phase noise, pump dummy branch and reset pulse
==================================================

A review of the start-up and pump changes found five points, numbered T1
to T5. The figures are from the sign-off run of section 12 of the
datasheet unless a run is named. The findings, their fixes and what covers
them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by (status)
   * - T1
     - With the NMOS gates capacitor-coupled, the free-running phase noise
       at 1 MHz read -94.2, -97.2 and -93.1 dBc/Hz and the jitter 0.954,
       0.824 and 1.003 ps at tt, slow and fast. 0.71 nA/rtHz of tail
       noise current at 1 MHz reached the tank, most of it from the x80
       mirror's input (diode, bias output devices, pass switch), through
       a 500 ohm gate resistor that filtered nothing below 25 MHz.
     - serious
     - The tail gate is filtered by 2 Mohm of rhigh and 3.0 pF of MIM
       (pole near 20 kHz). A transmission gate bypasses the resistor while
       the VCO's new port fast is high, which div_rst drives through the
       preset and amplitude waits and the align step, so the tail
       current settles to 1 % in 90 ns at tt (first switch sizes) and
       138 ns at ss cold (final sizes, ``vco_fast`` deck by hand), inside
       the 256 ns amplitude wait. The pump's real output
       replaces the 0.3 pF estimate in the start-up and tank noise decks.
       The bypass's gates move over about 100 ns and its PMOS balances the
       NMOS's feedthrough, because a fast opening stepped the tail current
       by 1 % at release and the loop drifted 22 to 53 ps (failure notes
       105 to 107 and 114).
     - jitter and jitter_stretch rows, every corner (met, 0.399, 0.523 and 0.349 ps at tt, slow and fast);
       ``noise`` bench -108.6, -112.0 and -105.9 dBc/Hz free-running at 1 MHz. Start-up margin
       at ss_cold_wcs, code 31, 0.35 V: 2.615, against 2.615 before
       (``vco_startup`` deck by hand). Power in lock 10.53 mW at tt against 10.43, with the VCO core unchanged at 4.81 mW and the rise in the pump's clamps (``loop`` bench). Lock drift 9.9, 8.1 and 14.7 ps at tt, slow and fast (lock_drift row, met). The NMOS gate bias
       network and the pushing were left as they are, since the tail path
       is now 21.0, 4.5 and 33.6 % of the jitter variance.
   * - T2
     - At ss devices, 1.14 V and -40 C the ``pfdcp`` deck found no
       operating point at 0.80 V. With one side steered to the dummy the
       class-A buffers could not carry a whole side, so the dummy ran
       741 mV below vctrl (up on) or 298 mV above it (down on).
     - serious
     - Two clamp loops, each a copy of the servo's amplifier with a
       built-in dead band of about 30 mV, carry a whole side (up to
       457 uA). The decode and steering gates hold no floating stack
       node, and the trim device is off without i_cp. The decks run
       without the 10 Gohm path and the node guesses, and pfdcp without
       KLU (failure notes 108 to 110).
     - ``pump_dummy`` deck by hand: the dummy stays within 21 to 61 mV of
       vctrl with a whole side on, at every corner and crossing.
       ``make crossings`` (datasheet, section 9): the operating points converge at every crossing and vctrl, the blocks bench runs at ss_cold_wcs (2.13 to 2.14 MHz, 55.9 deg); open: the preset hold at ss_cold_wcs (12.75 mV against 10) and the VCO's settled curve at 0 V at ss_cold (pending: crossing_ss_cold_pump, crossing_ss_cold_loop). pump_gain,
       static_phase_error and static_phase_error_mismatch rows (met,
       static phase error at most 8.1 ps nominal and 26.2 ps over 20 samples, gain at least 0.920). The pump draws 96 uW more at tt.
   * - T3
     - The reset pulse is 261 ps at tt and 367 ps at slow against the
       switches' turn-on, so the pump is on 3.3 to 4.7 % of each period
       and carries much of the jitter.
     - moderate
     - Not fixed. Loops of 187 to 254 ps at slow cut the trailing
       output's rise short: the gain at a 25 ps offset read up to 1.88,
       or the gain at 100 ps and 0.35 V at ff_wcs fell to 0.892. The
       switches turn on in 38 to 78 ps, so the pulse is 4.1 to 4.9 times
       that (failure notes 111 to 113).
     - Open, pending as pfd_reset_pulse. Dead zone: gain at least
       0.910 (ff_wcs, 0.35 V) over every corner and crossing (section 9 of the
       datasheet and the pump_gain row). The pump now holds 73.1, 90.7 and 59.9 %
       of the jitter variance.
   * - T4
     - The monitor's mismatch samples ran at tt only, and the lower
       threshold's mean less 3 sigma was 0.358 V at 1.14 V on an earlier
       ladder.
     - moderate
     - ``make vmon-samples`` runs the deck with 20 samples at slow and at
       ss cold, each at 1.14 and 1.26 V. No threshold leaves the window,
       so the ladder is unchanged. The model's upper offset rose from 14
       to 19 mV to cover the slow samples.
     - ``make vmon-samples`` on commit 35eb2da: lower 3 sigma end at
       least 0.361 V (slow, 1.14 V), upper at most 0.784 V (ss cold,
       1.26 V), least hysteresis 8.7 mV (datasheet, section 5.5).
   * - T5
     - The whole check took more than 180 minutes of one core.
     - moderate
     - The benches keep a run cache: a deck whose inputs (deck, folder
       files, header, the library cells it reaches, circuits and
       simulator) were simulated before takes the earlier result, so the
       ``vco``, ``blocks``, ``noise`` and ``loop`` benches of a corner
       share their first runs. The faults' copies did not take runs from
       it (pump_mirror_half ran its preset sweeps again in the two-core
       run).
     - Open (pending: cpu_budget). The two-core run of commit 67ff12b took 206.9 minutes of CPU and 112.4 minutes of wall time. The cache took 16 minutes of one core off the ``blocks`` and ``noise`` benches, but the pump's clamps and the real pump in the tank noise deck added more, and the ``loop`` bench, which starts first and carries the shared decks, took 20.6 and 23.5 minutes at tt and fast.

12. Review repairs: run cache, control logic, VCO state and crossings
=====================================================================

A review of the check and of the landed design found the points below,
numbered as in that review (R1, F1 to F4, B1, P3) with two points of the
crossings (X1, X2). Three more were found while mending them (N1 to N3).
Figures name their runs, and the sign-off run is the one of section 12 of
the datasheet. The findings, their fixes and what covers them are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - The benches kept a run cache that handed one bench's results to
       another, keyed the kit's models by path only, outlived each
       sign-off run and booked a hit as no CPU, so a bench could pass with
       nothing simulated and the CPU figures showed run order, not cost.
     - serious
     - The cache and its tests are removed, and every run simulates
       (failure note 130).
     - Clean-clone sign-off run with each bench's CPU a corner (datasheet,
       section 12). Closed.
   * - P3
     - Without the cache the whole check was about 210 to 215 minutes of
       one core, because ``blocks``, ``noise`` and ``loop`` each measured
       the VCO curves, pump, node and chain again, and the bandwidth fault
       reruns ``blocks`` at every corner.
     - serious
     - ``loop`` and ``noise`` measure only the band that the search keeps
       (one preset sweep, one priming run, one settled run of that code a
       voltage); ``loop`` takes the divider's delays from its own
       transistor runs and settles over 80 cycles; ``blocks`` reads the
       window's ends from its curves' runs; the logic faults run a fault
       bench of seven cases; the dense gap scans moved to ``make
       logic-scans``; the PFD and pump deck is split so that the mismatch
       samples run four cycles; the band table runs the window's two ends;
       synchronisers that only load a block are their D pins.
     - Open (pending: cpu_budget). The two-core clean-clone run of
       commit fce7d82 took 204.1 minutes of CPU and 113.6 minutes of wall
       time, with no bench above 20 minutes a corner (``loop`` 18.2 at tt
       and fast); datasheet, section 12.
   * - F1
     - A reference gap whose last edge fell in a 16 ns window at the
       alignment step's entry left the logic there for ever (preset and
       div_rst high, no lock, no search_fail).
     - serious
     - The watchdog is held clear while the divider is held or stalled,
       alignment always takes 8 cycles, and a search or run step that
       does not reach release is retried, with search_fail after the
       third attempt: 6432 reference cycles at most from reset to release
       or search_fail (failure notes 115 and 119).
     - Logic bench cases gap_w7k-1, gap_w7k0, gap_w7k1, gap_w7k0_high,
       gap_w3k0 at three skews and ref_chatter; ``make logic-scans`` (151
       runs, no failure, datasheet section 6.5). Closed.
   * - F2
     - With CTRL[4], an upset of 64 ns to 5 us beyond a threshold that
       relaxed within the wait after a band step ended in search_fail,
       though the locked band still held 4.0 GHz.
     - serious
     - After lock falls at a threshold the band is checked again only
       after the 200-cycle wait, and the first step back to the band that
       held lock is no reversal (failure note 116).
     - Logic bench cases upset_low_1us, upset_low_3us, above_pulse_60,
       below_pulse_90, div_stall_2us at three skews. Closed.
   * - F3
     - At 1.14 V and 25 % overlap a band holding 4.0 GHz at 0.698 or
       0.380 V is refused, because the ladder's thresholds narrow the lock
       window and the confirmation reads a comparator latched during the
       settling.
     - serious
     - Thresholds from a supply-independent reference and a confirmation
       read after settling, which come with the reference.
     - Open. Listed misses logic_least_overlap_gap and
       logic_end_reach_low_300 stay in the pending list.
   * - F4
     - A stopped divider ended with the window bit and stepped the band,
       one extra reference edge set the reference-lost bit, and the
       override written during the search left STATUS 00.
     - moderate
     - A divider without a q3 rise for 8 cycles clears lock on the phase
       path and keeps the band, the watchdog samples a two-bit Gray count
       of reference edges, and the override enable is taken at the end of
       the amplitude wait (failure notes 117 and 118).
     - Logic bench cases div_stop_lock, q_high_lock, q_low_2us,
       extra_edge, override_search. Closed. The q-low case did not fail
       before the fix either.
   * - B1
     - The VCO decks read the tail with its gate filter bypassed, while in
       the chip the filter is in circuit from the search on: 0.7 to 2.4
       MHz over the corners, and the comments on the filter's drop and on
       the align step were wrong.
     - moderate
     - Priming and settled runs hold fast low and take the filter node
       from their own operating point; the stepped tables keep the bypass
       closed and show the offset against their margins; the model scales
       unmeasured codes by ratios within one run; comments corrected
       (failure note 120).
     - ``vco``, ``blocks`` and ``loop`` benches and the drift_window row
       (datasheet, section 4.3). Closed.
   * - X1
     - At ss devices, 1.14 V, -40 C with wcs passives the preset read a
       hold of 12.75 mV. The preset was still settling: its pass gates'
       NMOS halves sat near threshold, and the true settling was 291 ns.
     - moderate
     - The NMOS halves are sized at that crossing, and the deck's hold
       window follows the logic's preset timing (failure note 125).
     - preset_settle and preset_hold rows; ``make crossings`` (datasheet,
       section 9). Closed.
   * - X2
     - At ss devices, 1.14 V, -40 C with typical passives the blocks bench
       stopped at the VCO's settled curve at 0 V, at ngspice's first time
       step.
     - moderate
     - A settled start that stops in its first picosecond is run once
       more with a 20 fs first step; any other failure still fails
       (failure note 121).
     - ``make crossings`` (datasheet, section 9). Closed.
   * - N1
     - The PFD and pump deck did not count the charge that leaves C1
       through the pump, which the wider preset gates now leak.
     - minor
     - Both decks carry an ammeter on C1.
     - static_phase_error rows. Closed.
   * - N2
     - The bias deck read a start-up from the enable of 2.1 us at tt,
       beyond the preset wait, from trapezoidal ringing of 2 % on the
       receiver currents.
     - minor
     - The deck runs gear there: 0.30, 0.32 and 0.25 us at tt, slow and
       fast (failure note 131).
     - ``bias`` deck in the ``blocks`` bench. Closed.
   * - N3
     - Five synchroniser flip-flops that only load the Johnson bits and
       the monitor's outputs took a quarter of each whole-PLL run's CPU
       and three fifths of each monitor run's.
     - minor
     - Those loads are their D pins (1.55 fF, typical Liberty). The q3
       synchroniser, whose clock edge reaches the PFD's input, stays a kit
       cell.
     - ``signoff sim`` of ``loop`` at tt with and without the five cells
       (commit df7a86f and its parent's tree): lock drift 9.2 against 9.9
       ps, model error 2.96 against 2.97 %, power within 0.01 mW;
       ``vmon`` deck at tt: thresholds within 0.1 mV. Closed.

13. Monitor reference
=====================

The window monitor's thresholds moved from a ladder on vdd to a ladder fed
by a bandgap reference, and the band confirmation moved to a fresh read of
the comparators. The change was reviewed as the plan was, and the points
below were found in the review and while building it. The findings, their
fixes and what covers them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by (status)
   * - M1
     - The thresholds were taps of a ladder on vdd, so at 1.14 V they
       read 0.376 to 0.701 V and the lock window was 0.10 V narrower than
       the control window. With the specification's least overlap a band
       step moves vctrl by about 0.36 V, and two logic runs failed
       (least_overlap_gap, end_reach_low at +300 ps).
     - serious
     - A current-mode bandgap on pnpMPA (``bandgap``) sources 2.5 uA into
       the monitor's rppd ladder, so each tap is a ratio of rppd lengths
       times a sum of VEB and delta-VBE. The thresholds sit at about
       0.786, 0.775, 0.366 and 0.377 V at every supply.
     - ``bandgap`` and ``vmon`` benches, rows vmon_high_fall,
       vmon_low_rise and their mismatch rows; logic cases
       least_overlap_gap and end_reach_low at every skew. Closed.
   * - M2
     - The confirmation decided on the state the comparators held at the
       end of the wait, so an overshoot that latched a comparator could
       refuse a band holding 4.0 GHz inside its hysteresis.
     - serious
     - The logic holds ``mon_en`` low through every settling wait, which
       clears the hold latches, and decides on the reads that follow
       (failure note 132).
     - Logic cases least_hold_370, least_hold_380, least_hold_700,
       least_hold_780 and the scans at 1.14 and 1.26 V; ``vmon`` row
       vmon_clear. Closed.
   * - M3
     - The comparators had a sigma of 4 to 6 mV, and 9.5 mV for the upper
       one at the new common mode, against about 3 mV that the 40 mV at
       each window end allows beside the hysteresis and the reference's
       spread.
     - serious
     - A resistor-loaded preamplifier ahead of each latch (failure notes
       146 and 147).
     - Rows vmon_allowance_high and vmon_allowance_low (sigma at most
       3 mV). Closed.
   * - M4
     - With the comparators stopped while ``mon_en`` was low, the first
       decision after it rose read about 5 mV off the running comparator,
       and the clear left the set input active, so a fresh read could
       still refuse a band.
     - moderate
     - The comparators run with the bias enable, and ``mon_en`` only
       clears the hold latches and gates their set inputs (failure notes
       148 and 149).
     - Row vmon_clear at every corner and supply. Closed, with the lower
       comparator's fresh read up to 7 mV above its swept falling
       threshold, inside the model's 9 mV allowance.
   * - M5
     - The npn13G2 in the kit's mismatch library has a 10 % area sigma,
       about 2.6 mV of VBE a device, too much for the reference's budget.
     - moderate
     - The core uses pnpMPA (failure note 140). The kit has no mismatch
       model for pnpMPA, so the samples hold the MOS and resistor terms
       only.
     - ``bandgap`` row bandgap_mismatch. Open in part: the BJT term is not
       simulated.
   * - M6
     - The preset is 0.479 vdd, so the band the search picks centres on
       0.546 V at 1.14 V and 0.604 V at 1.26 V, not on the window's
       middle.
     - minor
     - Kept. A preset from the reference would need a buffer that settles
       C1 from 0 V within 0.25 us. The scans place 4.0 GHz at eight points
       of one band step at each supply end with every threshold at its
       inward row limit, and the confirmation lands every band inside.
     - Logic cases scan_114_* and scan_126_*; ``make logic-scans``.
       Closed.
   * - M7
     - The bias block's beta multiplier could take its current from the
       reference.
     - minor
     - Kept on its own multiplier. A current from the reference into
       rppd would hold Icp R to a ratio of rppd values, tighter than the
       multiplier's T Rf/Rb with its 1.09:1 spread of two sheet
       resistances, but every block's current would move and need its
       corners again, while the bandwidth rows hold with margin today.
     - Existing ``blocks`` rows bandwidth_low and bandwidth_high. Closed.

14. Datasheet conditions
========================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by (status)
   * - D1
     - Static phase error and spur were given as worst figures, read
       with fb from a source with the reference's edges and at the kept
       band's vctrl.
     - minor
     - The datasheet states both conditions.
     - Datasheet, sections 5 and 8. Closed.
