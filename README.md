# sevtank

sevtank is a 4.0 GHz integer-N charge-pump PLL for the core clock of a many-core processor, built as hard IP on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. It multiplies a 125 MHz reference by 32. An LC VCO with MOS varactors is tuned coarsely by a 5-bit switched capacitor bank and finely by the control voltage, which stays between 0.35 and 0.80 V. Adjacent bands overlap, so no frequency between 3.90 and 4.10 GHz is left out at any corner. A control block clocked by the reference presets the filter, finds the band by a binary search on the divider's sampled phase, releases the loop, confirms the band with a window monitor on the control voltage, whose thresholds come from a bandgap reference and do not follow the supply, and reports lock, which it holds only while the control voltage lies between the monitor's thresholds. A watchdog clocked by the feedback clears lock within four reference periods when the reference stops.

Every analog block is a hand-written SPICE subcircuit on transistors, kit resistors and MIM capacitors. The control logic is synthesisable SystemVerilog, and a real-number SystemVerilog model of the analog blocks closes its loops in Icarus.

```
 ref (50 ohm, 80 ps) ─┬─> pfd ──up/dn──> pump ──vctrl──┬──> vco_core + bank + coil ──┬──> outbuf ──> clk_out
                      │     ^              ^  ^       lpf          ^ band[4:0]        │
                      │     │ fb           │  trim, preset         │                  v
                      │     └─── q3 ── tspc_div8 <── cml2cmos <── cml_div2 <── cml_div2
                      ├─> vmon (vctrl window, falling ref edge) ──above/below──┐
                      └─> sevtank_ctrl <── q[3:0] <─────────────────────────────┘
                          (bias_en, vco_en, div_rst, preset, band, trim, lock, registers; q3 watchdog)
 bias ──> i_cp, i_vco, i_cml, i_buf
```

## Results

The following table gives the worst figure over the tt, slow and fast corners of the sign-off run in `.ci/run` on a clean clone of commit 7611bfb, pinned to four cores, which passed the bank's configuration and left the main one OPEN with only its listed items failing. The capacitor bank is drawn, and every bench that holds it simulates its extracted netlist; the other blocks are schematics, simulated with the kit's models and estimated wire loads. Model figures come from the real-number model, the linear loop or the noise budget, with parameters from block runs of the same corner. The datasheet gives every row at every corner.

![Capacitor bank layout](doc/plots/bank_layout.png)

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| Band coverage, low end | at most 3.90 GHz | 3.789 GHz (fast) | `vco` bench, extracted bank | met |
| Band coverage, high end | at least 4.10 GHz | 4.236 GHz (slow) | `vco` bench, extracted bank | met |
| Least band overlap | at least 25 % | 84.7 % (slow) | `vco` bench, extracted bank | met |
| Bandwidth | 1.5 to 3.0 MHz | 2.25 (slow) to 2.53 MHz (fast) | `blocks` bench, model | met |
| Phase margin | at least 50 deg | 55.2 deg (slow) | `blocks` bench, model | met |
| Lock time, band search included | at most 15 us | 9.45 us (slow) | `blocks` bench, model | met |
| Random jitter, 10 kHz to 62.5 MHz | at most 1.5 ps rms | 0.515 ps (slow) | `noise` bench, model (estimate from ISF and `.noise`) | met (stretch 1.2 ps met) |
| Reference spur | at most -42 dBc | -88.5 dBc (tt) | `blocks` bench, schematic with Kvco, kept band's vctrl | met |
| Static phase error | at most 40 ps | 8.06 ps (slow, 0.35 V) | `pfdcp` bench, schematic, fb with the reference's edges | met |
| Static phase error, 20 mismatch samples | at most 40 ps | 25.7 ps (tt, 0.35 V) | `pfdcp` bench, schematic, fb with the reference's edges | met |
| Lock, wander over the last 8 cycles | at most 10 ps | 0.679 ps (fast) | `loop` settling run, schematic | met |
| Control voltage in lock | 0.35 to 0.80 V | 0.516 to 0.632 V | `loop` settling run, schematic | met |
| Feedback count error, correction sign | 0, +1 | 0, +1 | `loop` transistor run, schematic | met |
| Model against transistors | at most 20 % | 8.36 % (slow) | `loop` bench, model and schematic | met |
| Power in lock, typical | at most 36 mW | 10.54 mW | `loop` transistor run, schematic | met (stretch 24 mW met) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (no listed miss) | `logic` bench, RTL and model | met |
| Logic fault bench failures (project) | 0 | 0 | `logic_faults` bench, RTL and model | met |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.47 ns (slow) | `flow` bench, routed logic | met |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.07 ns (fast) | `flow` bench, routed logic | met |
| Routing violations | 0 | 0 | `flow` bench, routed logic | met |
| Bank code-step error (bank alone) | at most 50 % | 1.01 % (fast) | `bank_ac` bench, extracted layout | met |
| Bank area (bank alone) | at most 10000 um2 | 8968 um2 | signoff, drawn layout | met (stretch) |
| Pump gain near lock over static current (project) | at least 0.9 | 0.932 (fast, 0.35 V) | `pfdcp_gain` bench, schematic | met |
| Whole PLL against the VCO sweep (project) | at most 2 MHz | 0.47 MHz (fast) | `loop` probe, schematic | met |
| Drift of the unstepped transistor run (project) | at most 20 ps | 12.81 ps (fast) | `loop` transistor run, schematic | met |
| Preset settling (project) | at most 250 ns | 150 ns (slow) | `blocks` bench, schematic | met |
| Decoupling pole over bandwidth (project) | at least 50 | 56.6 (slow) | `blocks` bench, schematic and model | met |
| Kickback ripple at the pump's output (project) | at most 2 mV | 1.55 mV (fast) | `loop` transistor run, schematic | met |
| Least band width (project) | at least 1.6 steps | 1.85 (slow) | `vco` bench, extracted bank | met |
| Least VCO swing over all codes (project) | at least 0.5 V | 0.734 V (slow) | `vco` bench, extracted bank | met |
| Drift margin at the worst placement of 4.0 GHz (project) | at least 0 mV | 37.6 mV (slow) | `vco` bench, extracted bank | met |
| Window monitor outer thresholds at 1.14 and 1.26 V (project) | 0.35 to 0.80 V | 0.365 to 0.790 V (slow, fast) | `vmon` bench, schematic | met |
| Outer thresholds with 3 sigma, 20 samples (project) | 0.35 to 0.80 V | 0.362 to 0.793 V (tt) | `vmon` bench, schematic | met |
| Inner thresholds, the inside region (project) | at most 0.39 V, at least 0.76 V | 0.379 V (fast), 0.773 V (slow) | `vmon` bench, schematic | met |
| Inner thresholds with 3 sigma, 20 samples (project) | at most 0.39 V, at least 0.76 V | 0.383 V, 0.770 V (tt) | `vmon` bench, schematic | met |
| Monitor sigma against the model's 9 mV allowance (project) | at most 3 mV | 1.98 mV (tt, upper) | `vmon` bench, schematic | met |
| Monitor hysteresis, every sample (project) | at least 5 mV | 10.4 mV (tt, 1.14 V) | `vmon` bench, schematic | met |
| Monitor clear, fresh read inside (project) | read inside | inside at every corner and supply | `vmon` bench, schematic | met |
| Monitor kick on vctrl (project) | at most 1 mV | 0.048 mV (fast, 1.26 V) | `vmon` bench, schematic | met |
| Monitor power (project) | at most 50 uW | 31.9 uW (fast, 1.26 V) | `vmon` bench, schematic | met |
| Reference output into the ladder (project) | 775 to 795 mV | 782.4 to 787.3 mV | `bandgap` bench, schematic | met |
| Reference line, 1.14 to 1.26 V (project) | at most 2 mV | 1.25 mV (slow) | `bandgap` bench, schematic | met |
| Reference sigma, 20 samples (project) | at most 2.5 mV | 1.58 mV (tt) | `bandgap` bench, schematic (MOS and resistors) | met |
| Reference start-up from en and after a fast ramp (project) | at most 2 us | 7.25 and 7.32 us (slow) | `bandgap` bench, schematic, monitor as load | missed, pending |
| Reference start-up after a slow ramp (project) | at most 2 us | 0 us | `bandgap` bench, schematic | met |
| Reference power (project) | at most 150 uW | 41.9 uW (fast, 1.26 V) | `bandgap` bench, schematic | met |

The bank's DRC reports no errors and its LVS matches (signoff's own checks, in `signoff/bank.toml`). Random jitter is an estimate from simulated sensitivities and device noise, as the Use section says. The pump and the VCO's tail path are its largest sources.

Every VCO run that reads a band's frequency also reads the code's swing and fails a code whose oscillation has stopped. Every code sustains oscillation at every corner and at every crossing of process, supply, temperature and passives, with a least start-up margin (negative conductance over tank loss) of 2.17 at slow. The curves that feed the model, the loop and the drift margin are read with the VCO's tail filter in circuit, as in the chip from the search on, and the stepped band tables carry the bypassed filter's offset of at most 2.2 MHz against their margins. The pump's up cells are held to its down cells at vctrl by a replica servo, and two clamp loops carry a whole side on its dummy branch, so the pump decks converge at every corner and crossing without a path to ground. Every block's shortest bench and the `blocks` bench run through at every crossing (datasheet, corner crossings).

The control logic leaves every step within a stated bound whatever the reference does (at most 6432 reference cycles from reset to release or search_fail), keeps the band that held lock through short upsets, and reports the cause of a loss of lock in its own status bit (datasheet, control logic).

No bench takes another bench's results or an earlier run's. On four cores `.ci/run` took 91.5 minutes of wall time and 223.0 minutes of CPU on commit 7611bfb. That is over the budget of 180 minutes of one core and, at that CPU, over the 110 minutes of wall time on two cores, the machine kind's nominal size; the `loop` bench at fast took 21.1 minutes of one core, over the 20 minutes a corner. Both stand in the pending list. The datasheet's section on runs and CPU times gives each bench's CPU time a corner.

Rows not met, and parts not built yet, are listed in `signoff/pending`, which every sign-off run prints.

## Use

sevtank needs the `signoff` command, the project's sign-off tool, installed on the machine with ngspice 45, Icarus Verilog 13, Yosys with read_slang, Magic, OpenROAD with the kit's stock flow under `$FLOW_HOME`, a Python with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with numpy, scipy, control, matplotlib and pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the typical-corner characterisation with the lock runs and the plots, is run by:

```
make characterise
```

The tests, the known-answer tests of the measurement code, the synthesis of the control logic, the layout of the capacitor bank with its extraction, and then `signoff run` on every configuration in `signoff/` (the bank alone in `signoff/bank.toml`, the whole IP in `signoff/sevtank.toml`), are run by:

```
make test
```

Other targets: `make logic` (logic bench and reset test alone), `make logic-faults` (the short case list that the logic's planted faults fail), `make logic-scans` (the gap-instant scans across the alignment entry and every search window's end, recorded in `doc/logic_scans.txt`), `make synth-logic`, `make flow` (the control logic through the kit's OpenROAD flow, with its slack and routing figures), `make layout` (the bank's GDS, its extraction and the reduced netlist that the benches simulate, in `build/layout/`), `make layout-plot`, `make area` (the datasheet's area table, with the routed logic), `make crossings` (each block's shortest bench at the corner crossings on the extracted bank, outside sign-off; `scripts/crossings.py --decks NAME...` runs some blocks' entries alone), `make vmon-samples` (the window monitor's deck with 20 mismatch samples at slow, at fast and at ss devices, -40 C and typical passives, each at 1.14 and 1.26 V, outside sign-off) and `make loop-full` (the settling run with every block on transistors, hours of one core).

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the `noise` bench combines the VCO's impulse sensitivity, measured with charge kicks in a noiseless transient, with `.noise` densities at bias points of the cycle and the pump's and R1's noise, and shapes them by the linear loop. No noiseless run's jitter is read as random jitter.

## Still open

Five items stand in `signoff/pending`, so no release is cut yet. The reference starts in 4.5 to 7.3 us into the monitor's ladder, against an aim of 2 us, because the ladder and its tap filters follow its 2.5 uA with a time constant of about 1.5 us (`bandgap_start_en`, `bandgap_start_fast`); the monitor is first read 9.5 us after the enable. The PFD's reset pulse could not be halved without losing the pump gain at ff devices, so the pump stays the largest jitter source and the jitter at slow stays just above 0.5 ps (`pfd_reset_pulse`). The whole check costs more CPU than its budget of 180 minutes of one core, and more than 110 minutes of wall time on two cores (`cpu_budget`). The drawn VCO core, whose limits are copied from the lock, is not built yet (`vco_core_layout`). The last three are the project's own items, outside the sign-off's checks. The reference's samples hold the MOS and resistor mismatch only, because the kit has no mismatch model for its pnpMPA devices.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels `vco`, `prescaler` and `sevtank_analog` |
| `layout/` | Magic script of the capacitor bank |
| `benches/` | ngspice decks |
| `scripts/` | the `vco`, `blocks`, `loop` and `noise` benches (`blocks.py` and one module for each job), the bank's code-step bench and netlist reduction, measurement code, the linear loop, area table, plots |
| `rtl/` | control logic and its synthesis script |
| `flow/` | the control logic's configuration and constraints for the kit's OpenROAD flow, and its run script |
| `model/` | real-number model of the analog blocks, noise budget |
| `tb/` | logic bench and reset test |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet, design review, design failure notes, plots |
| `tests/` | known-answer tests, `cases/`, `fixtures/`, `faults/` |
