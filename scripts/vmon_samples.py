# ============================================================================
# vmon_samples.py      window monitor mismatch samples beyond typical
# ============================================================================
"""Window monitor deck, nominal and with mismatch samples, at slow, fast and ss cold."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun                                          # noqa: E402
import crossing_samples                                  # noqa: E402
import spicerun                                          # noqa: E402
from spicerun import ROOT                                # noqa: E402

# corner name, as in spicerun.CORNERS, for each supply end
POINTS = ["slow", "slow_1v26", "fast_1v14", "fast", "ss_cold", "ss_cold_1v26"]
SEEDS = range(1, 21)
WINDOW = (0.35, 0.80)

# The inner thresholds bound the inside region, which must cover this span
# with their 3 sigma ends.
INSIDE = (0.39, 0.76)

# figure, label, side of the window it guards
THRESHOLDS = [
    ("th_high_v",      "upper rising",  "upper"),
    ("th_high_fall_v", "upper falling", "upper"),
    ("th_low_v",       "lower falling", "lower"),
    ("th_low_rise_v",  "lower rising",  "lower"),
]


class SampleError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def statistics(values):
    """Mean, sample sigma (n - 1), mean + 3 sigma and mean - 3 sigma of a list of volts."""
    if len(values) < 2:
        raise SampleError(f"{len(values)} samples, two at least are needed")
    for value in values:
        if not isinstance(value, float) or not math.isfinite(value):
            raise SampleError(f"sample value {value!r} is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return dict(mean=mean, sigma=sigma, high=mean + 3 * sigma, low=mean - 3 * sigma)


def leaves(nominal, stats, window=WINDOW):
    """True when the nominal value or either 3 sigma end lies outside the window."""
    low, high = window
    return any(not low <= value <= high for value in (nominal, stats["high"], stats["low"]))


def narrows(name, stats, inside=INSIDE):
    """True when an inner threshold's 3 sigma end reaches into the span the inside region must cover."""
    if name == "th_low_rise_v":
        return stats["high"] > inside[0]
    if name == "th_high_fall_v":
        return stats["low"] < inside[1]
    return False


def row(nominal, samples, name):
    """One threshold's row: the nominal figure and the statistics of every sample's figure."""
    if name not in nominal:
        raise SampleError(f"{name} not in the nominal run")
    missing = [index for index, figures in enumerate(samples) if name not in figures]
    if missing:
        raise SampleError(f"{name} missing in {len(missing)} of {len(samples)} samples")
    stats = statistics([figures[name] for figures in samples])
    return dict(nominal=nominal[name], **stats, leaves=leaves(nominal[name], stats),
                narrows=narrows(name, stats))


def worst(rows):
    """The least mean - 3 sigma of the lower thresholds and the largest mean + 3 sigma of the upper.

    rows maps (point, figure) to a row; the answer is two (point, figure, volts) tuples.
    """
    sides = {side: [] for side in ("lower", "upper")}
    for (point, name), values in rows.items():
        side = next((side for figure, _, side in THRESHOLDS if figure == name), None)
        if side is None:
            raise SampleError(f"{name} is no threshold figure")
        sides[side].append((values["low"] if side == "lower" else values["high"], point, name))
    if not sides["lower"] or not sides["upper"]:
        raise SampleError("no rows for one side of the window")
    lower = min(sides["lower"])
    upper = max(sides["upper"])
    return (lower[1], lower[2], lower[0]), (upper[1], upper[2], upper[0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def one(point, seed, folder):
    """One run of the deck at a point; seed None is the nominal run."""
    path = benchrun.deck("vmon")
    tag = f"{point}_seed{seed}" if seed else f"{point}_nominal"

    # The header is written from the point's name, not from the environment,
    # because the runs share one process.
    header = spicerun._hand_header(point)
    if seed:
        header = crossing_samples.mismatch_header(header, seed)
    log, seconds = spicerun.run_timed(path, folder / tag, extra=benchrun.includes(path), header=header)
    figures = spicerun.values(log)
    missing = [name for name, _, _ in THRESHOLDS if name not in figures]
    if missing:
        raise SampleError(f"{tag}: not printed: {', '.join(missing)}")
    return figures, seconds


def table(rows, failed_points):
    lines = [f"{'corner':<13} {'vdd':<5} {'threshold':<14} {'nominal':>8} {'mean':>8} {'sigma_mv':>8} "
             f"{'mean+3s':>8} {'mean-3s':>8}  window"]
    for point in POINTS:
        vdd = spicerun.CORNERS[point]["vdd"]
        if point in failed_points:
            lines.append(f"{point:<13} {vdd:<5} failed: {failed_points[point]}")
            continue
        for name, label, _ in THRESHOLDS:
            values = rows[(point, name)]
            lines.append(f"{point:<13} {vdd:<5} {label:<14} {values['nominal']:>8.4f} {values['mean']:>8.4f} "
                         f"{values['sigma'] * 1e3:>8.2f} {values['high']:>8.4f} {values['low']:>8.4f}  "
                         + ("LEAVES" if values["leaves"] else "inside")
                         + (", NARROWS" if values["narrows"] else ""))
    return lines


def main():
    parser = argparse.ArgumentParser(description="window monitor mismatch samples at slow, fast and ss cold")
    parser.add_argument("--dir", default=str(ROOT / "build" / "vmon_samples"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not spicerun.by_hand():
        sys.exit("vmon_samples.py runs outside sign-off")
    folder = Path(args.dir)

    # every run, nominal and samples, two at a time
    work = [(point, seed) for point in POINTS for seed in (None, *SEEDS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(one, *key, folder) for key in work}

    cpu = 0.0
    failed = 0
    results = {point: {"nominal": None, "samples": []} for point in POINTS}
    hysteresis = {point: [] for point in POINTS}
    for (point, seed), future in futures.items():
        try:
            figures, seconds = future.result()
        except (SampleError, spicerun.SpiceError, crossing_samples.CrossingError) as error:
            print(f"{point:<13} seed {seed} failed: {error}")
            failed += 1
            continue
        cpu += seconds
        if seed is None:
            results[point]["nominal"] = figures
        else:
            results[point]["samples"].append(figures)
            if "hyst_mv" in figures:
                hysteresis[point].append(figures["hyst_mv"])

    # a point is tabulated only with its nominal run and every sample
    rows = {}
    failed_points = {}
    for point in POINTS:
        nominal, samples = results[point]["nominal"], results[point]["samples"]
        if nominal is None or len(samples) != len(SEEDS):
            failed_points[point] = f"nominal {'run' if nominal else 'missing'}, {len(samples)} of {len(SEEDS)} samples"
            continue
        try:
            for name, _, _ in THRESHOLDS:
                rows[(point, name)] = row(nominal, samples, name)
        except SampleError as error:
            failed_points[point] = str(error)
    failed += len(failed_points)

    print("\n".join(table(rows, failed_points)))
    for point in POINTS:
        if point not in failed_points:
            shown = f"{min(hysteresis[point]):.2f}" if len(hysteresis[point]) == len(SEEDS) else "not printed"
            failed += shown == "not printed"
            print(f"{point:<13} least hysteresis of the samples (mV): {shown}")
    if rows and not failed_points:
        (lower_point, lower_name, lower), (upper_point, upper_name, upper) = worst(rows)
        print(f"least lower mean-3s = {lower:.4f} V ({lower_point}, {lower_name})")
        print(f"largest upper mean+3s = {upper:.4f} V ({upper_point}, {upper_name})")
    outside = sum(values["leaves"] for values in rows.values())
    print(f"thresholds leaving {WINDOW[0]:.2f} to {WINDOW[1]:.2f} V: {outside}")
    narrow = sum(values["narrows"] for values in rows.values())
    print(f"inner thresholds reaching into {INSIDE[0]:.2f} to {INSIDE[1]:.2f} V: {narrow}")
    print(f"cpu_vmon_s = {cpu:.1f}")
    print(f"runs or points without a figure: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
