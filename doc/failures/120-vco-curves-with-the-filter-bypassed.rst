========================================
VCO curves read with the filter bypassed
========================================

:Block: vco_core

The VCO decks ``vco_sweep.sp``, ``chain.sp`` and ``noise_isf.sp`` held fast high from commit 67ff12b on, so the band table, the close-spaced curves of the model and the loop, the drift runs, the whole-PLL runs started from their snapshots and the pushing runs all read the tail with the gate filter bypassed. In the chip fast (div_rst) is low from the band search on. Settled runs of the chosen band at the preset voltage read 0.72 MHz higher at tt, 0.95 MHz lower at slow and 2.16 MHz higher at fast with the bypass open than with it closed (``vco`` bench, drift_f_preset_ghz, ``signoff sim`` at tt and by hand at slow and fast on commit 5c73f2f, against the same bench by hand on commit 3ae80bd). The vctrl of 4.0 GHz of the two bands that reach it moved by -6.6 and -8.4 mV at tt, +9.2 and +10.0 mV at slow and -22.9 and -27.4 mV at fast (``blocks`` bench curves, same runs), and the drift margin at slow fell from 51.1 to 37.3 mV. The core's comment gave the drop across the filter as 0.2 to 0.6 mV below 125 C.

Cause
-----

With the bypass open the filter's 2.2 Mohm carries the net leakage of gate_t. The tail's gate current is 0.08 nA at ss and -40 C, 0.29 nA at tt, 0.61 nA at fast and 1.3 nA at ff, 1.14 V and 125 C, and at 125 C the bypass PMOS's drain junction feeds 0.77 to 0.99 nA into gate_t against it. Operating points of ``vco_sweep.sp`` with fast low and high (code 15, 0.575 V) put gate_t below gate_f by 0.62 mV at tt, 1.16 mV at fast, 0.56 mV at ff_hot_low, 0.21 mV at ss_cold and 0.24 mV at ss_cold_wcs, and 1.38 mV above it at slow, which moves the tail current by -0.54, -1.14, -0.34, -0.23, -0.28 and +0.88 %. In the chip the bands move by that much over the filter's 9 to 14 us after the bypass opens. The decks held fast high so that the tank start's kick on the tail gate, through the tail's Cgd, settled through the bypass. With fast low that kick stays for the filter's time constant, 0.7 mV at tt in a plain start of code 15 at 0.575 V.

Fix
---

Every settled start and its priming run holds fast low, and the settled start leaves gate_t to the operating point, which sets it from gate_f less the filter's DC drop. The priming run's gate_t is not carried over because it holds its start's kick. A snapshot whose bypass switch gates are not on their off side of gate_f is refused, so the loop's whole-PLL runs, whose operating point has div_rst high, also start with the bypass open. Their 16 ns lead with div_rst high moves the switch gates an eighth of the way toward on (0.16 V of 1.26 V at fast), and the mean of gate_t sits 0.08 to 0.12 mV below its operating point over the lead (probe run of the ``loop`` bench at fast, copy by hand with gate_t saved). The close-spaced curves of the model and the loop, the drift runs, the loop's probes and transistor runs and the pushing runs are therefore read in the chip's state. The noise bench's kicked run starts plain with fast low and keeps its start's kick.

The runs that step all 32 codes from a plain start (the band table, the preset column of the ``blocks`` bench and the window ends) keep the bypass closed. With the filter open each code step moves the tail's drain and kicks gate_t by 0.036 of the move, which over the bank at tt put gate_t from 0.1 mV below to 1.4 mV above its DC level (copy of ``vco_sweep.sp`` by hand with gate_t saved), more than the drop itself. Those tables carry the offset of at most 2.2 MHz, against a least coverage margin of 111 MHz (low end at fast), and adjacent bands move together within 0.1 MHz at tt (codes 13 to 15, settled runs by hand with either state), so the overlap and the width move by about 1 % of a step. The model scales the bands it has no curve for by their ratio to the nearest measured band within the same table, so the offset does not enter its band table.

A settled run at another code or vctrl than its snapshot takes the kick of its own tail drain's move, from +0.10 to -0.24 mV between 0 V and vdd at tt (+0.06 to -0.16 mV inside the window), which bends Kvco by under 1 %. The 2f swing on the tail's drain (70 mV peak to peak, tt, code 14, 0.62 V) raises the tail's mean gate current from 0.2829 to 0.2834 nA, 1 uV of drop. At fast the same settled run of code 17 from a snapshot of code 18 sat 0.17 mV below its operating point. The ``loop`` bench by hand at fast read a probe offset against the curves of -0.48 MHz (-0.60 MHz on commit 3ae80bd), a drift of the unstepped run of 12.5 ps (14.7), a model error of 7.5 % (6.0), a count error of 0 and a correction of the right sign, and the ``noise`` bench by hand at tt read 0.401 ps of random jitter (0.399 ps in the sign-off run of commit 7b505e2). Every run simulated the same time at the same step as before, and the unstepped transistor run at fast took 20933 time points against 20939.

The comment in ``sevtank_analog.spice`` that div_rst closes the bypass in the 8-cycle align step was wrong. With the tank held and fast pulsed for 64 ns (copy of ``vco_sweep.sp`` by hand at tt, slow and fast), the switch gates reached 35, 33 and 42 % of vdd, the bypass stayed open, and gate_t moved by at most 0.05, 0.05 and 0.06 mV and returned within 600 ns. The comment now says so. xdiode's 0.25 % trim makes up the drop only at ss and -40 C, where the start-up margin is least, and the core's comment now says that too.
