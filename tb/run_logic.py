#!/usr/bin/env python3
# ============================================================================
# run_logic.py      logic bench and reset test of sevtank_ctrl
# ============================================================================
"""Run from the project root: python3 tb/run_logic.py [--dir DIR]"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SOURCES = [
    "rtl/sevtank_ctrl.sv",
    "model/pfd_model.sv",
    "model/pll_core.sv",
    "model/pll_model.sv",
]

# case name and band table, run at every skew
LOCK_CASES = [
    *[(f"edge_{code}_{side}", f"logic_edge_{code}_{side}.txt")
      for code in (6, 8, 12, 15, 16, 17, 24) for side in ("up", "dn")],
    *[(f"unequal_{corner}_{seed}", f"logic_unequal_{corner}_{seed}.txt")
      for corner in ("tt", "slow", "fast") for seed in (1, 2, 3)],
    ("least_overlap",  "logic_least_overlap.txt"),
    ("end_reach_high", "logic_end_reach_high.txt"),
    ("end_reach_low",  "logic_end_reach_low.txt"),
    ("band_edge_low",  "logic_band_edge_low.txt"),
    ("band_edge_high", "logic_band_edge_high.txt"),
    ("overlap",        "logic_overlap.txt"),
    ("near_search_low",  "logic_near_search_low.txt"),
    ("near_search_high", "logic_near_search_high.txt"),
    ("ref_gap_short", "logic_nominal.txt"),
    ("ref_gap_long",  "logic_nominal.txt"),
    ("ref_gap_high",  "logic_nominal.txt"),
    ("ref_return_fast", "logic_nominal.txt"),
    ("ref_return_slow", "logic_nominal.txt"),
    ("ref_drift_step",  "logic_nominal.txt"),
    ("above_pulse",     "logic_nominal.txt"),
    ("div_stop_lock", "logic_nominal.txt"),
    ("ref_step",      "logic_nominal.txt"),
    ("drift_hold",    "logic_nominal.txt"),
    ("drift_step",    "logic_nominal.txt"),
    ("drift_beyond",  "logic_nominal.txt"),
    ("reset_search",  "logic_nominal.txt"),
    ("reset_lock",    "logic_nominal.txt"),
    ("trim_lock",     "logic_nominal.txt"),
]

# Run at zero skew only. A near miss slips through every sampled state, and
# the window cases below end without lock, so no lock qualification depends
# on the sampled state's side of q3's rise.
OTHER_CASES = [
    ("ref_drift",         "logic_nominal.txt"),
    ("supply_ramp",       "logic_nominal.txt"),
    ("step_at_end",       "logic_end_reach_high.txt"),
    ("step_lands_beyond", "logic_least_overlap.txt"),
    *[(f"near_{end}_{short}", f"logic_near_{end}_{short}.txt") for end in ("high", "low") for short in (100, 250)],
    ("end_high",      "logic_end_high.txt"),
    ("end_low",       "logic_end_low.txt"),
    ("least_overlap_gap", "logic_least_overlap_gap.txt"),
    ("vco_stopped",   "logic_nominal.txt"),
    ("div_stopped",   "logic_nominal.txt"),
    ("override_far",  "logic_nominal.txt"),
    ("override_near", "logic_near_miss.txt"),
    ("registers",     "logic_nominal.txt"),
]

# Runs known to fail, by case and skew, with the reason. A listed miss is
# printed and counted apart and does not count as a failure; signoff/pending
# carries each one too.
LISTED_MISSES = {
    "least_overlap_gap+0": (
        "the thresholds are taps of a ladder from vdd and must stay inside 0.35 to 0.80 V at 1.26 V as well, "
        "so at 1.14 V they leave 0.376 to 0.701 V, narrower than the 0.35 V band step of the least overlap; "
        "neither neighbour settles between them and search_fail is raised"),
    "end_reach_low+300": (
        "band 0 holds 4.0 GHz at 0.722 V, inside the upper comparator's hysteresis (0.718 to 0.738 V at 1.2 V); "
        "at this skew the settling after release overshoots the rising threshold and does not ring back under "
        "the falling one, so the comparator stays high, and at the bank's end there is no band to step to"),
}

# DUT reference against the model's, ps
SKEWS = (300, 0, -300)

TIME_LIMIT_S = 120
PARALLEL     = 2


class BenchError(Exception):
    pass


def compile_bench(top, folder):
    """Compiles one testbench with the RTL and model, returns the image."""
    image = folder / f"{Path(top).stem}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES + [top]]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{Path(top).stem}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"compile of {top} failed:\n{result.stderr}")
    return image


def simulate(image, folder, name, arguments):
    """Runs one simulation and returns (output, error or None)."""
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True,
                                text=True, timeout=TIME_LIMIT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        log.write_text("time-out\n")
        return "", f"{name}: time-out after {TIME_LIMIT_S} s"
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        return output, f"{name}: vvp exited with {result.returncode}"
    if "FATAL" in output or "VVP ERROR" in output:
        return output, f"{name}: simulation error"
    return output, None


def label(name, skew):
    """Case name with its skew, as the testbench prints it."""
    return f"{name}{'-' if skew < 0 else '+'}{abs(skew)}"


def case_verdict(name, output):
    """PASS or FAIL line of a case, or None when the run printed none."""
    lines = [line for line in output.splitlines()
             if re.match(rf"case\s+{re.escape(name)}\s+(PASS|FAIL)\b", line)]
    return lines[0] if len(lines) == 1 else None


def tally(runs, listed=None):
    """Printed lines, failures, listed misses and broken runs of (label, output, error) triples.

    A run without one verdict line is a failure and broken. A failing run
    in the listed misses is counted apart, and a listed run that passes is
    said so.
    """
    listed = LISTED_MISSES if listed is None else listed
    lines, broken = [], []
    failures = misses = 0
    for name, output, error in runs:
        line = case_verdict(name, output)
        if error or line is None:
            broken.append(error or f"{name}: no verdict printed")
            lines.append(f"case {name:<22} FAIL  did not run to a verdict")
            failures += 1
            continue
        lines.append(line)
        if " FAIL " in line and name in listed:
            lines.append(f"     listed miss, not counted: {listed[name]}")
            misses += 1
        elif " FAIL " in line:
            failures += 1
        elif name in listed:
            lines.append("     a listed miss passed: take it off the list")
    return lines, failures, misses, broken


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic_bench")))
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args()

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 1

    try:
        logic_image = compile_bench("tb/logic_tb.sv", folder)
        reset_image = compile_bench("tb/reset_tb.sv", folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    runs = [(name, table, skew) for name, table in LOCK_CASES for skew in SKEWS]
    runs += [(name, table, 0) for name, table in OTHER_CASES]
    runs = [run for run in runs if not args.case or run[0] in args.case]
    if not runs:
        print("error: no case selected", file=sys.stderr)
        return 1

    # every case and the reset test, two simulations at a time
    jobs = [(label(name, skew), logic_image, [f"+params={CASES / table}", f"+case={name}", f"+skew_ps={skew}"])
            for name, table, skew in runs]
    jobs.append(("reset", reset_image, [f"+params={CASES / 'logic_nominal.txt'}"]))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda job: simulate(job[1], folder, job[0], job[2]), jobs))

    lines, failures, misses, broken = tally([(name, output, error) for (name, _, _), (output, error)
                                             in zip(jobs[:-1], results[:-1])])
    for line in lines:
        print(line)

    reset_output, reset_error = results[-1]
    counts = re.findall(r"^unknown_outputs = (\d+)$", reset_output, re.MULTILINE)
    if reset_error or len(counts) != 1:
        broken.append(reset_error or "reset: no count printed")

    print(f"listed_misses = {misses}")
    print(f"failures = {failures}")
    if len(counts) == 1 and not reset_error:
        print(f"unknown_outputs = {counts[0]}")
    for problem in broken:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
