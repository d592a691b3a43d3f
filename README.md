# sevtank

sevtank is a 4.0 GHz integer-N charge-pump PLL for the core clock of a many-core processor, built as hard IP on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. It multiplies a 125 MHz reference by 32. An LC VCO with MOS varactors is tuned coarsely by a 5-bit switched capacitor bank and finely by the control voltage, which stays between 0.35 and 0.80 V. Adjacent bands overlap, so no frequency between 3.90 and 4.10 GHz is left out at any corner.

Every analog block is a hand-written SPICE subcircuit on transistors, kit resistors and MIM capacitors. The control logic (band search, lock detector, registers) and its real-number model are still to be built, and so is the layout of the capacitor bank.

```
 ref (50 ohm, 80 ps) ──> pfd ──up/dn──> pump ──vctrl──┬──> vco_core + bank + coil ──┬──> outbuf ──> clk_out
                          ^              ^  ^        lpf          ^ band[4:0]        │
                          │ fb           │  trim, preset          │                  v
                          └─── q3 ── tspc_div8 <── cml2cmos <── cml_div2 <── cml_div2
 bias ──> i_cp, i_vco, i_cml, i_buf
```

## Results

The following table gives the figures of the sign-off run (`signoff run signoff/sevtank.toml`, through `.ci/run` on a clean clone) of this landing. Every figure comes from the schematic, simulated with the kit's models and estimated wire loads. No figure yet comes from an extracted layout or from the model. The datasheet gives every row at every corner.

| Row | Limit | tt | slow | fast | Run (source) | Status |
|---|---|---|---|---|---|---|
| Band coverage, low end | at most 3.90 GHz | 3.685 | 3.557 | 3.814 | `blocks` VCO sweep (schematic) | met |
| Band coverage, high end | at least 4.10 GHz | 4.337 | 4.237 | 4.432 | `blocks` VCO sweep (schematic) | met |
| Least band overlap | at least 25 % | 117.9 | 89.9 | 137.0 | `blocks` VCO sweep (schematic) | met |
| Static phase error | at most 40 ps | 3.8 | 12.6 | 6.6 | `pfdcp` (schematic) | met |
| Static phase error, 20 mismatch samples | at most 40 ps | 29.1 | | | `pfdcp` (schematic) | met |
| Lock, wander over the last 8 cycles | at most 10 ps | 0.005 | 0.012 | 0.001 | `loop` settling run (schematic, fitted VCO and divider) | met |
| Control voltage in lock | 0.35 to 0.80 V | 0.546 | 0.576 | 0.530 | `loop` settling run (schematic) | met |
| Feedback count error | 0 | 0 | 0 | 0 | `loop` transistor run (schematic) | met |
| Correction sign after a 50 ps step | +1 | +1 | +1 | +1 | `loop` transistor run (schematic) | met |
| Power in lock | at most 36 mW | 8.72 | (6.74) | (11.17) | `loop` transistor run (schematic) | met at tt (stretch 24 mW met) |
| Bandwidth, phase margin, lock time, jitter, spur, model agreement | | | | | model and noise budget | not built yet |
| Logic bench, reset test, flow slack and routing | | | | | control logic | not built yet |

Rows whose part is not built yet, and rows not met, are listed in `signoff/pending`, which every sign-off run prints.

## Use

sevtank needs the `signoff` command, the project's sign-off tool, which is installed on the machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with numpy, scipy, control, matplotlib and pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the typical-corner characterisation with the lock runs and the plots, is run by:

```
make characterise
```

The tests, the known-answer tests of the measurement code and then `signoff run` on every configuration in `signoff/`, are run by:

```
make test
```

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels `vco`, `prescaler` and `sevtank_analog` |
| `benches/` | ngspice decks |
| `scripts/` | the `blocks` and `loop` command, measurement code, plots |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet, design review, design failure notes, plots |
| `tests/` | known-answer tests, `cases/`, `fixtures/`, `faults/` |
