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

The following table gives the figures of the last full sign-off run on this landing (`signoff run signoff/sevtank.toml`). Every figure comes from the schematic, simulated with the kit's models and estimated wire loads. No figure yet comes from an extracted layout or from the model. The datasheet gives every row at every corner.

RESULTS_TABLE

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
