#!/usr/bin/env python3
# ============================================================================
# run_logic.py      logic bench, fault bench and scans of sevtank_ctrl
# ============================================================================
"""Run from the project root: python3 tb/run_logic.py [--set bench|faults|scans] [--dir DIR]"""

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
    ("least_overlap_gap", "logic_least_overlap_gap.txt"),
    ("least_hold_380", "logic_least_hold_380.txt"),
    ("least_hold_700", "logic_least_hold_700.txt"),
    ("least_hold_370", "logic_least_hold_370.txt"),
    ("least_hold_780", "logic_least_hold_780.txt"),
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
    ("q_high_lock",   "logic_nominal.txt"),
    ("div_stall_2us", "logic_nominal.txt"),
    ("q_low_2us",     "logic_nominal.txt"),
    ("upset_low_1us", "logic_nominal.txt"),
    ("upset_low_3us", "logic_nominal.txt"),
    ("above_pulse_60", "logic_nominal.txt"),
    ("below_pulse_90", "logic_nominal.txt"),
    ("extra_edge",    "logic_nominal.txt"),
    *[(f"gap_w7k{offset}", "logic_nominal.txt") for offset in (-1, 0, 1)],
    ("gap_w7k0_high", "logic_nominal.txt"),
    ("gap_w3k0",      "logic_nominal.txt"),
]

# Run at zero skew only. A near miss slips through every sampled state, the
# window cases below end without lock, so no lock qualification depends on
# the sampled state's side of q3's rise, and the position scan at 1.14 and
# 1.26 V takes its skews from the least-overlap cases above.
OTHER_CASES = [
    ("ref_drift",         "logic_nominal.txt"),
    ("supply_ramp",       "logic_nominal.txt"),
    ("step_at_end",       "logic_end_reach_high.txt"),
    ("step_lands_beyond", "logic_least_overlap.txt"),
    *[(f"near_{end}_{short}", f"logic_near_{end}_{short}.txt") for end in ("high", "low") for short in (100, 250)],
    ("end_high",      "logic_end_high.txt"),
    ("end_low",       "logic_end_low.txt"),
    *[(f"scan_{supply}_{index}", f"logic_scan_{supply}_{index}.txt") for supply in (114, 126) for index in range(8)],
    ("vco_stopped",   "logic_nominal.txt"),
    ("div_stopped",   "logic_nominal.txt"),
    ("override_far",  "logic_nominal.txt"),
    ("override_near", "logic_near_miss.txt"),
    ("registers",     "logic_nominal.txt"),
    ("override_search", "logic_unequal_tt_1.txt"),
    ("ref_chatter",   "logic_nominal.txt"),
]

# Runs known to fail, by case and skew, with the reason. A listed miss is
# printed and counted apart and does not count as a failure; signoff/pending
# carries each one too.
LISTED_MISSES = {}

# DUT reference against the model's, ps
SKEWS = (300, 0, -300)

# The fault bench: a short fixed list of runs, each failing by a wrong band,
# a missing lock or a missing search_fail under one or both of the logic's
# planted faults (phase_unsigned: edge, unequal and end_low runs;
# vmon_swapped: unequal, end and step_at_end runs).
FAULT_RUNS = [
    ("edge_8_dn",      "logic_edge_8_dn.txt",      0),
    ("edge_17_up",     "logic_edge_17_up.txt",     0),
    ("unequal_slow_2", "logic_unequal_slow_2.txt", 300),
    ("unequal_tt_3",   "logic_unequal_tt_3.txt",   -300),
    ("end_low",        "logic_end_low.txt",        0),
    ("end_high",       "logic_end_high.txt",       0),
    ("step_at_end",    "logic_end_reach_high.txt", 0),
]

# Scans outside sign-off (make logic-scans): a reference gap whose last
# edge lies 4 edges before to 4 after the end of the neighbour check,
# which enters the alignment step, 1 us held low and high and 50 ns held
# low (just beyond the watchdog's four q3 cycles); a gap at the end of
# each earlier search window; the position of an extra reference pulse
# and of the start of a 2 us hold of q; and the position of 4.0 GHz over
# one band step. (scan, case, table, skew, plusargs)
SCAN_GAP_ALIGN   = range(-4, 5)
SCAN_GAP_WINDOWS = range(1, 7)
SCAN_POSITIONS   = range(0, 8)

# 4.0 GHz at 32 positions over one band step about band 18's preset point,
# with the thresholds at their 3 sigma limits, at 1.14 and 1.26 V: the
# bench's first scan table moved by a share of a step (its own position is
# 17.5625).
SCAN_SHIFTS = [(index + 0.5) / 32 - 0.0625 for index in range(32)]


def scan_runs():
    runs = []
    for skew in SKEWS:
        for offset in SCAN_GAP_ALIGN:
            for held in ("", "_high"):
                runs.append(("gap_align", f"gap_w7k{offset}{held}", "logic_nominal.txt", skew, ()))
            runs.append(("gap_align", f"gap_w7k{offset}", "logic_nominal.txt", skew, ("+gap_us=0.05",)))
        for window in SCAN_GAP_WINDOWS:
            for offset in (-1, 0, 1):
                runs.append(("gap_window", f"gap_w{window}k{offset}", "logic_nominal.txt", skew, ()))
    for position in SCAN_POSITIONS:
        runs.append(("extra_pulse", "extra_edge", "logic_nominal.txt", 0, (f"+pulse_ps={400 * position}",)))
        runs.append(("q_hold_start", "q_low_2us", "logic_nominal.txt", 0, (f"+start_ps={1000 * position}",)))
    for supply in (114, 126):
        for shift in SCAN_SHIFTS:
            runs.append((f"position_{supply}", f"scan_{supply}_0", f"logic_scan_{supply}_0.txt", 0,
                         (f"+shift={shift:.5f}",)))
    return runs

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


def simulate(image, folder, name, arguments, log_name=None):
    """Runs one simulation and returns (output, error or None)."""
    log = folder / f"{log_name or name}.log"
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


def run_jobs(folder, jobs):
    """Runs (label, image, plusargs, log name) jobs, PARALLEL at a time."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(lambda job: simulate(job[1], folder, job[0], job[2], job[3]), jobs))


def finish(lines, figures, broken):
    """Prints the case lines, the figures and the problems; the exit status."""
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for problem in broken:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if broken else 0


def case_arguments(name, table, skew, extra=()):
    return [f"+params={CASES / table}", f"+case={name}", f"+skew_ps={skew}", *extra]


def bench(folder, selected):
    """Logic bench: every case with the reset test; returns the exit status."""
    logic_image = compile_bench("tb/logic_tb.sv", folder)
    reset_image = compile_bench("tb/reset_tb.sv", folder)
    runs = [(name, table, skew) for name, table in LOCK_CASES for skew in SKEWS]
    runs += [(name, table, 0) for name, table in OTHER_CASES]
    runs = [run for run in runs if not selected or run[0] in selected]
    if not runs:
        raise BenchError("no case selected")

    jobs = [(label(name, skew), logic_image, case_arguments(name, table, skew), None) for name, table, skew in runs]
    jobs.append(("reset", reset_image, [f"+params={CASES / 'logic_nominal.txt'}"], None))
    results = run_jobs(folder, jobs)

    lines, failures, misses, broken = tally([(job[0], output, error) for job, (output, error)
                                             in zip(jobs[:-1], results[:-1])])
    figures = dict(listed_misses=misses, failures=failures)
    reset_output, reset_error = results[-1]
    counts = re.findall(r"^unknown_outputs = (\d+)$", reset_output, re.MULTILINE)
    if reset_error or len(counts) != 1:
        broken.append(reset_error or "reset: no count printed")
    else:
        figures["unknown_outputs"] = counts[0]
    return finish(lines, figures, broken)


def faults(folder):
    """Fault bench: the short list, no listed misses; returns the exit status."""
    image = compile_bench("tb/logic_tb.sv", folder)
    jobs = [(label(name, skew), image, case_arguments(name, table, skew), None) for name, table, skew in FAULT_RUNS]
    results = run_jobs(folder, jobs)
    lines, failures, _, broken = tally([(job[0], output, error) for job, (output, error) in zip(jobs, results)], {})
    return finish(lines, dict(failures=failures), broken)


def scans(folder):
    """Dense scans into folder/table.txt; returns the exit status."""
    image = compile_bench("tb/logic_tb.sv", folder)
    runs = scan_runs()
    jobs = [(label(name, skew), image, case_arguments(name, table, skew, extra),
             f"{scan}_{label(name, skew)}{'_' + extra[0].split('=')[1] if extra else ''}")
            for scan, name, table, skew, extra in runs]
    results = run_jobs(folder, jobs)

    rows, failures, broken = [], 0, []
    for (scan, name, _, skew, extra), job, (output, error) in zip(runs, jobs, results):
        line = case_verdict(job[0], output)
        if error or line is None:
            broken.append(error or f"{job[0]}: no verdict printed")
            verdict, detail = "FAIL", "did not run to a verdict"
        else:
            verdict = "FAIL" if " FAIL " in line else "PASS"
            detail = line.split(verdict, 1)[1].strip()
            detail = detail.split(": ", 1)[1] if verdict == "PASS" and ": " in detail else detail
        failures += verdict == "FAIL"
        rows.append(f"{scan:<13} {name:<15} {skew:>5} {(extra[0] if extra else '-'):<16} {verdict:<5} {detail}")
    header = f"{'scan':<13} {'case':<15} {'skew':>5} {'position':<16} {'':<5} outcome"
    text = "# Generated by tb/run_logic.py --set scans\n" + "\n".join([header] + rows) + "\n"
    text += f"runs = {len(rows)}\nfailures = {failures}\n"
    (folder / "table.txt").write_text(text)
    print(text, end="")
    for problem in broken:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if broken else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", choices=("bench", "faults", "scans"), default="bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic_bench")))
    parser.add_argument("--case", action="append", help="run only these cases of the bench")
    args = parser.parse_args()

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 1
    try:
        if args.set == "faults":
            return faults(folder)
        if args.set == "scans":
            return scans(folder)
        return bench(folder, args.case)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
