#!/usr/bin/env python3
# ============================================================================
# bankac.py      code steps of the capacitor bank at 4.0 GHz
# ============================================================================
"""Differential capacitance of the bank alone at every code, and its step error.

Under signoff the bank is the netlist that signoff gives ($SIGNOFF_NETLIST);
by hand it is the schematic, at the corner named by --corner.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import spicerun

CODES = 32
BITS = 5
FREQUENCY = 4.0e9
COMMON_MODE = 0.7
BIT_SOURCE_OHM = 1000


class StepError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def code_steps(capacitances):
    """Mean step, steps and the worst step error in % of the mean, from C(0..31)."""
    try:
        values = [float(value) for value in capacitances]
    except (TypeError, ValueError):
        raise StepError("capacitances are not numbers") from None
    if len(values) != CODES:
        raise StepError(f"{len(values)} capacitances, expected {CODES}")
    if not all(math.isfinite(value) for value in values):
        raise StepError("a capacitance is NaN or infinite")
    mean = (values[-1] - values[0]) / (CODES - 1)
    if mean <= 0:
        raise StepError(f"the capacitance does not rise with the code (mean step {mean:g})")
    steps = [high - low for low, high in zip(values, values[1:])]
    errors = [abs(step - mean) / mean * 100 for step in steps]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return dict(mean=mean, steps=steps, error_pct=errors[worst], worst_code=worst)


def read_capacitances(values):
    """C(0..31) in farads from the 'c_code_K = value' lines of the run."""
    missing = [code for code in range(CODES) if f"c_code_{code}" not in values]
    if missing:
        raise StepError(f"no capacitance printed for code(s) {missing}")
    return [values[f"c_code_{code}"] for code in range(CODES)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(vdd):
    lines = [
        "* bank_ac      differential capacitance of the bank at every code",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* tank nodes at the common mode, driven in antiphase",
        f"vp       outp     0        dc {COMMON_MODE} ac 0.5",
        f"vn       outn     0        dc {COMMON_MODE} ac 0.5 180",
        "",
        "* bits through the driver's source resistance",
    ]
    for bit in range(BITS):
        lines.append(f"vb{bit}      drive{bit}   0        dc 0")
        lines.append(f"rb{bit}      drive{bit}   b{bit}       {BIT_SOURCE_OHM}")
    lines += [
        "",
        "xbank    outp     outn     0        b0       b1       b2       b3       b4       bank",
        "",
        ".control",
    ]
    for code in range(CODES):
        for bit in range(BITS):
            level = vdd if code >> bit & 1 else 0
            lines.append(f"alter vb{bit} dc = {level}")
        # The differential current is half the difference of the two source
        # currents, which ngspice counts positive into the source.
        lines += [
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c_diff = -imag((i(vp) - i(vn)) / 2) / (2 * pi * {FREQUENCY:g})",
            f'echo "c_code_{code} = $&c_diff"',
        ]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/run)")
    args = parser.parse_args()

    if spicerun.by_hand():
        os.environ["SIGNOFF_CORNER"] = args.corner
        if not args.dir:
            sys.exit("bankac.py by hand needs --dir")
    # signoff's header.spice and cells.spice sit in $SIGNOFF_DIR itself, and
    # the run folder links to them, so the run needs a folder of its own.
    folder = Path(args.dir) if args.dir else Path(os.environ["SIGNOFF_DIR"]) / "run"
    folder.mkdir(parents=True, exist_ok=True)

    template = folder / "bank_ac_template.sp"
    template.write_text(deck(spicerun.corner_vdd()))
    try:
        log, cpu = spicerun.run_timed(template, folder, name="bank_ac")
        capacitances = read_capacitances(spicerun.values(log))
        result = code_steps(capacitances)
    except (spicerun.SpiceError, StepError) as error:
        sys.exit(f"bank_ac: {error}")

    print(f"c0_ff = {capacitances[0] * 1e15:.3f}")
    print(f"c31_ff = {capacitances[-1] * 1e15:.3f}")
    print(f"step_mean_ff = {result['mean'] * 1e15:.4f}")
    print(f"step_error_pct = {result['error_pct']:.3f}")
    print(f"worst_step_code = {result['worst_code']}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
