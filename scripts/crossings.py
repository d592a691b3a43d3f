# ============================================================================
# crossings.py      shortest block benches at the corner crossings
# ============================================================================
"""Each block's shortest bench at the crossings of process, supply, temperature and passives."""

import argparse
from concurrent.futures import ProcessPoolExecutor
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun                                          # noqa: E402
import measure                                           # noqa: E402
import spicerun                                          # noqa: E402
import vcoruns                                           # noqa: E402
from spicerun import ROOT                                # noqa: E402

# deck, parameters, figures to tabulate
RUNS = [
    ("bias",        {},                         ["i_cp_ua", "i_vco_ua", "startup_us", "gm_over_id_ratio"]),
    ("pfdcp_gain",  {"vctrl": 0.35},            ["phase_error_ps", "cp_gain_ratio"]),
    ("pfdcp_gain",  {"vctrl": 0.80},            ["phase_error_ps", "cp_gain_ratio"]),
    ("pump_preset", {},                         ["preset_hold_mv", "preset_settle_ns", "icp_ua"]),
    ("lpf_ac",      {},                         ["r1_kohm", "c1_pf", "c2_pf"]),
    ("prescaler",   {},                         ["fq3_mhz", "q3_duty_pct"]),
    ("outbuf",      {},                         ["out_duty_pct", "out_freq_ghz"]),
    ("bandgap",     {},                         ["vref_mv", "line_mv", "power_uw"]),
    ("bandgap",     {"start_run": 1},           ["start_en_us", "start_fast_us"]),
    ("bandgap",     {"start_run": 2},           ["start_slow_us"]),
    ("vmon",        {},                         ["th_high_v", "th_high_fall_v", "th_low_v", "th_low_rise_v",
                                                 "hyst_mv"]),
    ("vmon",        {"clear_run": 1},           ["clear_ok"]),
]


def one(corner, deck, params, names, folder):
    os.environ["SIGNOFF_CORNER"] = corner
    tag = deck + "".join(f"_{key}{value}" for key, value in params.items())
    path = benchrun.deck(deck)
    try:
        log = spicerun.run(path, folder / corner / tag, params, extra=benchrun.includes(path))
    except spicerun.SpiceError as error:
        return corner, tag, {name: f"failed: {error}" for name in names}
    values = spicerun.values(log)
    return corner, tag, {name: values.get(name, "not printed") for name in names}


def bands(corner, folder):
    """Band coverage of the VCO, its real loads and the filter at one crossing."""
    os.environ["SIGNOFF_CORNER"] = corner
    names = ["cover_low_ghz", "cover_high_ghz", "overlap_min_pct", "width_min_steps", "swing_min_v"]
    swings = []
    try:
        table = vcoruns.band_table(folder / corner / "vco", [], swings)
        low, high = measure.coverage(table, 4.0e9)
        values = [low / 1e9, high / 1e9, measure.overlap_min_pct(table), measure.width_min_steps(table),
                  min(swings)]
    except (spicerun.SpiceError, measure.MeasureError) as error:
        return corner, "vco_sweep", {name: f"failed: {error}" for name in names}
    return corner, "vco_sweep", dict(zip(names, values))


# figures of the blocks bench: the linear loop of every band that reaches
# 4.0 GHz, built from this crossing's own VCO, pump, filter and node runs
LOOP = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "dec_pole_ratio_min", "spur_dbc", "lock_time_us"]


def loop(corner, folder):
    """The blocks bench at one crossing, run as its own process."""
    run = folder / corner / "blocks"
    run.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "scripts" / "blocks.py"), "blocks", "--corner", corner, "--dir", str(run)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run / "blocks.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        return corner, "blocks", {name: f"failed: {reason}" for name in LOOP}
    values = spicerun.values(done.stdout)
    return corner, "blocks", {name: values.get(name, "not printed") for name in LOOP}


def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bank", default="build/layout/bank_reduced.spice",
                        help="the bank's extracted view (make layout)")
    parser.add_argument("--decks", nargs="+", help="only these decks, without the VCO sweeps and the blocks bench")
    args = parser.parse_args()
    spicerun.crossing_bank(args.bank, "crossings.py")
    folder = Path(args.dir)
    runs = [run for run in RUNS if not args.decks or run[0] in args.decks]
    if args.decks and {run[0] for run in runs} != set(args.decks):
        sys.exit(f"no crossing run for {sorted(set(args.decks) - {run[0] for run in runs})}")
    work = [(corner, deck, params, names) for corner in spicerun.CROSSINGS for deck, params, names in runs]
    corners = [] if args.decks else list(spicerun.CROSSINGS)

    # one process a run, since the corner travels in the environment
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = [pool.submit(loop, corner, folder) for corner in corners]
        results += [pool.submit(bands, corner, folder) for corner in corners]
        results += [pool.submit(one, corner, deck, params, names, folder) for corner, deck, params, names in work]
    failed = 0
    for future in results:
        corner, tag, values = future.result()
        for name, value in values.items():
            shown = f"{value:.4g}" if isinstance(value, float) else value
            failed += not isinstance(value, float)
            print(f"{corner:<11} {tag:<22} {name:<18} {shown}")
    print(f"crossing runs without a figure: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
