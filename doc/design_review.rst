==========================
sevtank design review
==========================

1. Plan review
==============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the limits. Each finding below was
fixed in the plan. The last column says which test or run covers it and whether
that test exists in the project yet.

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
     - Preset case of the ``blocks`` bench (reference running, feedback
       stopped, vctrl within 10 mV of the divider), every corner (exists).
   * - R2
     - Search windows of 8 to 64 cycles left bit 4 uncertain over six band
       steps, so the search could end two bands away and never lock.
     - serious
     - Every bit is decided on a 128-cycle window after 8 settling cycles.
     - Model lock time over 8 start phases and 4 band positions, and logic
       bench cases at the decision boundaries (not built yet, pending).
   * - R3
     - A sign-only search could keep a band that cannot reach 4.0 GHz, and a
       0.9-step miss at either end of the bank was not flagged.
     - serious
     - The chosen band and its neighbour toward 4.0 GHz are both measured, and
       search_fail is raised above 0.6 step and at either end of the bank.
       Bands are at least 1.6 steps wide at every corner.
     - Least band width printed by the ``blocks`` bench (exists); lock_window
       row (exists); logic bench cases beyond each end of the bank (not built
       yet, pending).
   * - R4
     - The lock detector reported lock on a loop slipping one reference cycle
       every 5.8 us with vctrl at a rail.
     - serious
     - The sampled phase is stored at lock, and lock is lost when it moves two
       eighths or a window sum exceeds two.
     - Logic bench case with the model VCO offset by 0.1 % after lock (not
       built yet, pending). See also case B3 below.
   * - R5
     - One cold start per corner sees one start phase and one band position,
       and a control-window assertion active from release fired on most
       normal releases.
     - serious
     - Lock time is the worst of 8 start phases and 4 band positions, and the
       window assertion applies from lock onward.
     - lock_time row and the model's assertion log (not built yet, pending).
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
       bandwidth rows (model not built yet, pending).
   * - R8
     - The loop bench repeated the full VCO sweep, so one corner took about
       37 minutes and CI missed its 30-minute aim.
     - serious
     - All 32 codes are stepped inside one transient per control voltage, and
       ``loop`` measures only the bands near 4.0 GHz.
     - Bench and CI times recorded with each landing (exists).
   * - R9
     - Trap at 50 steps a cycle runs the tank 0.13 % slow, so the 12-cycle
       transistor run does not start exactly in lock.
     - serious
     - The VCO bench and the loop decks share method and maximum step (trap,
       5 ps), and the unstepped run is printed and subtracted.
     - drift_ps of the unstepped run (exists); model_agreement row (model not
       built yet, pending).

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
     - Static phase error rows run at code 00 (exists); logic bench reset
       check (not built yet, pending).
   * - M2
     - The bandwidth rows did not say which bandwidth.
     - minor
     - Open-loop unity-gain frequency; the datasheet also gives the
       closed-loop -3 dB frequency.
     - Model (not built yet, pending).
   * - M3
     - Phase margin came to 53 degrees at the slow corner with C1/C2 of 12.
     - minor
     - C1/C2 of about 15.
     - phase_margin row (model not built yet, pending).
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
     - drift_window row (band chosen at the corner's temperature, vctrl at
       4.0 GHz at the other extreme, exists). It checks the chosen band,
       not the worst placement of 4.0 GHz within the band.
   * - B2
     - A stopped VCO or prescaler leaves the Johnson state constant, which the
       wrapped phase difference reads as an exact lock.
     - serious
     - A flip-flop toggled by q3 and sampled by the reference shows that the
       divider runs; search_fail is raised and lock cleared when it stops.
     - Stopped-clock cases of the logic bench (not built yet, pending).
   * - B3
     - With 4.0 GHz just outside the band's reach, the phase slips half an
       eighth a window, so lock toggles on and off.
     - serious
     - Lock is asserted and held only while the sampled phase is within one
       eighth of the aligned state.
     - Out-of-reach override case of the logic bench (not built yet, pending).
   * - B4
     - Releasing the PFD at a random divider phase slews vctrl to a rail,
       which a model extrapolated below 0.35 V does not show.
     - serious
     - tspc_div8 is held in reset and freed on a reference edge; the VCO is
       measured at both rails and the model clamps vctrl there.
     - The VCO bench measures the bands near 4.0 GHz at 0 V and vdd (exists);
       the release sequence and model clamp (not built yet, pending).
   * - B5
     - Three control voltages hide the S-shaped tuning curve, so a band that
       reaches 4.0 GHz near a window end has a much lower local Kvco and
       bandwidth than the chords show.
     - serious
     - The bands near 4.0 GHz are measured every 50 mV, and Kvco is the local
       slope at the 4.0 GHz point.
     - ``blocks`` and ``loop`` benches (exist); bandwidth rows use it once the
       model is built (pending).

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
     - bandwidth_high row (model not built yet, pending).
   * - S2
     - Near lock the pump delivers 0.5 to 0.9 times Icp of charge per unit
       offset (cp_gain_ua of the ``pfdcp`` bench), so a model built on the
       static Icp would overstate the bandwidth.
     - serious
     - The model takes the pump gain from the ``pfdcp`` bench, not from Icp.
     - bandwidth rows and model_agreement (model not built yet, pending).
   * - S3
     - Charging C1 from 0 V to the preset divider through R1 and the
       divider's 7.5 kohm takes about 390 ns a time constant, longer than
       the 0.25 us budgeted for bias, divider reset and preset.
     - minor
     - The control logic's preset wait must cover several time constants,
       or the divider must be stiffer.
     - Lock time budget in the model (not built yet, pending).
   * - S4
     - The VCO bench loads the tank with estimated capacitors, and the
       whole PLL runs 5 MHz (typical) to 22 MHz (fast) away from the bench's
       frequency at the same vctrl.
     - minor
     - The transistor run corrects its start voltage by the frequency of a
       probe run of the whole PLL.
     - probe_fvco_ghz of the ``loop`` bench (exists).
