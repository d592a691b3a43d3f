# ============================================================================
# plots.py      datasheet plots from the characterisation runs
# ============================================================================
"""Usage: plots.py RUNS OUT. RUNS holds the blocks and loop runs of `make characterise`."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402
import numpy as np                                       # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure                                           # noqa: E402

WINDOW = (0.35, 0.575, 0.80)


def only(pattern, runs):
    found = sorted(Path(runs).glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots.py: expected one {pattern} under {runs}, found {len(found)}")
    return found[0]


def tuning_curves(runs, out):
    data = json.loads(only("blocks/**/bands.json", runs).read_text())
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for code, band in enumerate(data["bands"]):
        f = [band["f_low_v"], band["f_mid"], band["f_high_v"]]
        axes.plot(WINDOW, np.array(f) / 1e9, color="tab:blue", lw=0.8, marker=".")
        axes.annotate(str(code), (WINDOW[2], f[2] / 1e9), fontsize=5, xytext=(2, 0), textcoords="offset points")
    for code, points in data["curves"].items():
        v, f = np.array(points).T
        inside = (v >= 0.3) & (v <= 0.85)
        axes.plot(v[inside], f[inside] / 1e9, color="tab:orange", lw=1.0)
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.axhline(4.0, color="0.5", lw=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO bands at typical (schematic, blocks bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png")


def lock_transient(runs, out):
    wave = measure.read_wrdata(only("loop/**/settle/settle.txt", runs))
    offsets = np.loadtxt(only("loop/**/settle_offsets.txt", runs))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    upper.plot(wave["time"] * 1e6, wave["v(vctrl)"], lw=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title("Settling at typical (settling run: transistor PFD, pump, filter, bias)", fontsize=9)
    lower.plot(offsets[:, 0] * 1e6, offsets[:, 1] * 1e12, lw=0.8, marker=".", ms=2)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(runs, out)
    lock_transient(runs, out)


if __name__ == "__main__":
    main()
