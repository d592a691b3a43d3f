# ============================================================================
# benchrun.py      figures, CPU accounting and deck runs
# ============================================================================
"""Figures printed for signoff, and deck runs with their CPU time."""

from concurrent.futures import ThreadPoolExecutor
import os
import resource
import sys
import threading

import spicerun
from spicerun import ROOT

figures = {}
cpu = {}
_lock = threading.Lock()


def report(name, value):
    """Print one figure as signoff reads it, and keep it; whole lines, so threads may report."""
    line = f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
    with _lock:
        figures[name] = value
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def _count(kind, seconds):
    with _lock:
        cpu[kind] = cpu.get(kind, 0.0) + seconds


INCLUDES = (".include header.spice", ".include cells.spice")


def deck(name):
    return ROOT / "benches" / f"{name}.sp"


def includes(path):
    """The header and cell includes that a plain deck leaves to signoff."""
    return () if ".include header.spice" in path.read_text() else INCLUDES


def simulate(name, folder, params=None, run_name=None, kind=None, extra=()):
    """Run one deck in its folder and add its CPU time to its kind's total."""
    log, seconds = spicerun.run_timed(deck(name), folder, params, name=run_name,
                                      extra=(*includes(deck(name)), *extra))
    _count(kind or name, seconds)
    return log


# signoff gives every bench one core of its own. On a machine of two cores a
# second ngspice of the same bench time-shares a core with another bench,
# and the same runs read up to twice their CPU time, so there they run one
# at a time.
WORKERS = 2 if len(os.sched_getaffinity(0)) > 2 else 1


def side_by_side(*calls, workers=2):
    """Run independent calls (function and arguments) in threads; their results in order."""
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        futures = [pool.submit(function, *args) for function, *args in calls]
        return [future.result() for future in futures]


def simulate_side_by_side(name, jobs, kind=None, workers=2):
    """Run one deck with several parameter sets, two ngspice at a time; logs by job name."""
    results = side_by_side(*[(spicerun.run_timed, deck(name), folder, params, job, includes(deck(name)))
                             for job, (folder, params) in jobs.items()], workers=workers)
    _count(kind or name, sum(seconds for _, seconds in results))
    return {job: log for job, (log, _) in zip(jobs, results)}


def report_cpu():
    for kind, seconds in cpu.items():
        report(f"cpu_{kind}_s", seconds)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_bench_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
