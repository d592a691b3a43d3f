# ============================================================================
# benchrun.py      figures, CPU accounting and deck runs
# ============================================================================
"""Figures printed for signoff, and deck runs with their CPU time."""

from concurrent.futures import ThreadPoolExecutor
import os

import spicerun
from spicerun import ROOT

figures = {}
cpu = {}


def report(name, value):
    """Print one figure as signoff reads it, and keep it."""
    figures[name] = value
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


INCLUDES = (".include header.spice", ".include cells.spice")


def deck(name):
    return ROOT / "benches" / f"{name}.sp"


def includes(path):
    """The header and cell includes that a plain deck leaves to signoff."""
    return () if ".include header.spice" in path.read_text() else INCLUDES


def _children():
    times = os.times()
    return times.children_user + times.children_system


def simulate(name, folder, params=None, run_name=None, kind=None, extra=()):
    """Run one deck in its folder and add its CPU time to its kind's total."""
    started = _children()
    log = spicerun.run(deck(name), folder, params, name=run_name, extra=(*includes(deck(name)), *extra))
    kind = kind or name
    cpu[kind] = cpu.get(kind, 0.0) + _children() - started
    return log


def simulate_side_by_side(name, jobs, kind=None, workers=2):
    """Run one deck with several parameter sets, two ngspice at a time; logs by job name."""
    started = _children()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(spicerun.run, deck(name), folder, params, job, includes(deck(name)))
                   for job, (folder, params) in jobs.items()}
        logs = {job: future.result() for job, future in futures.items()}
    kind = kind or name
    cpu[kind] = cpu.get(kind, 0.0) + _children() - started
    return logs


def report_cpu():
    for kind, seconds in cpu.items():
        report(f"cpu_{kind}_s", seconds)
