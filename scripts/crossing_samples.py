# ============================================================================
# crossing_samples.py      pfdcp_gain mismatch samples at the corner crossings
# ============================================================================
"""PFD and pump deck at the crossings, nominal and with mismatch samples."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun                                          # noqa: E402
import spicerun                                          # noqa: E402
from spicerun import ROOT                                # noqa: E402

FIGURES = ["phase_error_ps", "phase_error_signed_ps", "cp_gain_ratio", "icp_static_up_ua",
           "icp_static_dn_ua", "reset_pulse_ps"]
VOLTAGES = [0.35, 0.80]
SAMPLES_ABOVE_PS = 20.0
SEEDS = range(1, 21)

# Mismatch as signoff applies it: the kit's _mismatch sections of every
# library that has them (the diode library has none), and a fixed seed.
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


class CrossingError(RuntimeError):
    pass


def mismatch_header(header, seed):
    """A nominal by-hand header turned into the header of one mismatch sample."""
    lines = []
    libs = 0
    for line in header.splitlines():
        match = re.match(r"\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match and Path(match.group(1)).name in MISMATCH_LIBS:
            if match.group(2).endswith("_mismatch"):
                raise CrossingError(f"header already holds mismatch: {line}")
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
            libs += 1
        elif line.startswith(".option seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
            if f"seed={seed}" not in line:
                raise CrossingError(f"no seed in: {line}")
        lines.append(line)
    if libs != len(MISMATCH_LIBS):
        raise CrossingError(f"{libs} of {len(MISMATCH_LIBS)} mismatch libraries found in the header")
    if not any(line.startswith(".option seed=") for line in lines):
        raise CrossingError("the header sets no seed")
    return "\n".join(lines) + "\n"


def worst(results):
    """Largest phase error and least gain of a list of figure dicts; a missing figure fails."""
    if not results:
        raise CrossingError("no runs")
    for values in results:
        for name in ("phase_error_ps", "cp_gain_ratio"):
            value = values.get(name)
            if value is None or value != value:
                raise CrossingError(f"{name} missing in a run")
    return (max(values["phase_error_ps"] for values in results),
            min(values["cp_gain_ratio"] for values in results))


def one(crossing, vctrl, seed, folder):
    """One pfdcp run; seed None is the nominal run."""
    path = benchrun.deck("pfdcp_gain")
    tag = f"{crossing}_vctrl{vctrl}" + (f"_seed{seed}" if seed else "")

    # The header is written from the crossing's name, not from the
    # environment, because the runs share one process.
    run_folder = spicerun.prepare(folder / tag)
    header = spicerun._hand_header(crossing)
    (run_folder / "header.spice").write_text(mismatch_header(header, seed) if seed else header)
    deck = run_folder / "pfdcp_gain.sp"
    deck.write_text(spicerun.render(path, {"vctrl": vctrl}, benchrun.includes(path)))
    log, seconds = _ngspice(run_folder, deck)
    values = spicerun.values(log)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CrossingError(f"{tag}: not printed: {', '.join(missing)}")
    return values, seconds


def _ngspice(folder, deck):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    env.setdefault("PDK", "ihp-sg13g2")
    with open(folder / "pfdcp_gain.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log, stderr=log)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "pfdcp_gain.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or spicerun.ERRORS.search(text):
        raise CrossingError(f"{deck}: ngspice failed")
    return text, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="pfdcp nominal and mismatch runs at the crossings")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossing_samples"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--crossing", action="append", choices=sorted(spicerun.CROSSINGS),
                        help="one crossing (repeat); all by default")
    parser.add_argument("--bank", default="build/layout/bank_reduced.spice")
    args = parser.parse_args()
    spicerun.crossing_bank(args.bank, "crossing_samples.py")
    folder = Path(args.dir)
    crossings = args.crossing or list(spicerun.CROSSINGS)

    # nominal runs
    nominal_work = [(crossing, vctrl) for crossing in crossings for vctrl in VOLTAGES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(one, *key, None, folder) for key in nominal_work}
    failed = 0
    cpu = 0.0
    nominal = {}
    for key, future in futures.items():
        try:
            nominal[key], seconds = future.result()
            cpu += seconds
        except (CrossingError, spicerun.SpiceError) as error:
            print(f"{key[0]:<11} {key[1]:<5} nominal failed: {error}")
            failed += 1
    for (crossing, vctrl), values in nominal.items():
        print(f"{crossing:<11} {vctrl:<5} nominal " + " ".join(f"{name}={values[name]:.4g}" for name in FIGURES))

    # samples wherever the nominal phase error is above the threshold
    sampled = [key for key, values in nominal.items() if values["phase_error_ps"] > SAMPLES_ABOVE_PS]
    work = [(crossing, vctrl, seed) for crossing, vctrl in sampled for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(one, *key, folder) for key in work}
    by_point = {key: [] for key in sampled}
    for (crossing, vctrl, seed), future in futures.items():
        try:
            values, seconds = future.result()
            cpu += seconds
            by_point[(crossing, vctrl)].append(values)
        except (CrossingError, spicerun.SpiceError) as error:
            print(f"{crossing:<11} {vctrl:<5} seed {seed} failed: {error}")
            failed += 1
    for (crossing, vctrl), results in by_point.items():
        try:
            phase, gain = worst(results)
            print(f"{crossing:<11} {vctrl:<5} worst of {len(results)} samples: "
                  f"phase_error_ps={phase:.4g} cp_gain_ratio={gain:.4g}")
        except CrossingError as error:
            print(f"{crossing:<11} {vctrl:<5} samples failed: {error}")
            failed += 1
    print(f"cpu_pfdcp_s = {cpu:.1f}")
    print(f"crossing runs without a figure: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
