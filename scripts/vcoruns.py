# ============================================================================
# vcoruns.py      VCO sweeps, tuning curves, drift and chain runs
# ============================================================================
"""VCO, prescaler and output buffer runs of sevtank at one corner."""

import argparse
import json
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun                                          # noqa: E402
import measure                                           # noqa: E402
import spicerun                                          # noqa: E402
from benchrun import report, simulate                     # noqa: E402

TARGET     = 4.0e9
F_REF      = 125e6
T_REF      = 1 / F_REF
WINDOW     = (0.35, 0.575, 0.80)
PRESET     = 0.479
FINE_STEP  = 0.09
NEAR_STEPS = 1.5
DRIFT_V    = (0.0, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80)

# Code timing of the sweep deck, dwell and settling before the read window.
# The band table takes longer dwells, because a code that switches off 15
# units still moves by 1 MHz after 1 ns. After the start the tail gate, the
# tank's common mode and with them the frequency creep with a time constant
# of about 7 ns at typical (2.5 MHz from 12 ns on), so the close-spaced
# curves come from runs of one length read from 24 ns on, and never from a
# 32-code run.
LEAD       = 5e-9
FINE_LEAD  = 24e-9
GUARD      = 0.1e-9
TIMING     = {"table": (3.0e-9, 1.6e-9), "short": (2.0e-9, 1.0e-9)}

# Chain run: reset release and stop
CHAIN_TREL  = 6e-9
CHAIN_TSTOP = 46e-9

Sweep = namedtuple("Sweep", "frequencies vctrl ripple_pp")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def code_windows(count, lead, tcode, settle, guard=GUARD):
    """(start, stop) of the read window of each of count codes in a sweep run."""
    if count < 1 or settle + guard >= tcode:
        raise measure.MeasureError(f"no read window in {count} codes of {tcode:g} s settled for {settle:g} s")
    return [(lead + k * tcode + settle, lead + (k + 1) * tcode - guard) for k in range(count)]


def ripple_pp(t, v, windows):
    """The largest peak-to-peak of v inside any of the windows."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("ripple needs time and signal of one length")
    worst = None
    for start, stop in windows:
        inside = v[(t >= start) & (t <= stop)]
        if inside.size < 2:
            raise measure.MeasureError(f"no samples in [{start:g}, {stop:g}]")
        spread = float(inside.max() - inside.min())
        worst = spread if worst is None else max(worst, spread)
    if worst is None:
        raise measure.MeasureError("no windows given")
    return worst


def first_after(edges, when):
    """The first of the edge times at or after when."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges >= when]
    if later.size == 0:
        raise measure.MeasureError(f"no edge after {when:g}")
    return float(later[0])


def last_before(edges, when):
    """The last of the edge times at or before when."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= when]
    if earlier.size == 0:
        raise measure.MeasureError(f"no edge before {when:g}")
    return float(earlier[-1])


def cause_delay(edge, stages):
    """Time from the input edge that starts a chain to edge, tracing back through stages (last stage first)."""
    when = edge
    for edges in stages:
        when = last_before(edges, when)
    return edge - when


# ----------------------------------------------------------------------------
# Sweep runs
# ----------------------------------------------------------------------------

def sweep(folder, vctrl, first=0, count=32, temp=None, kind="sweep", timing="short", lead=LEAD):
    """Frequency and vctrl of each code from first at one control voltage (and another temperature), with the ripple."""
    tcode, settle = TIMING[timing] if isinstance(timing, str) else timing
    tag = f"sweep_{vctrl:.3f}_{first}_{count}" + (f"_t{temp:g}" if temp is not None else "")
    tag += "" if isinstance(timing, str) else f"_{tcode * 1e9:g}ns"
    extra = [f".temp {temp}"] if temp is not None else []
    simulate("vco_sweep", folder / tag, dict(vctrl=vctrl, first=first, codes=count, tcode=tcode, lead=lead),
             tag, kind, extra)
    wave = measure.read_wrdata(folder / tag / "sweep.txt")
    windows = code_windows(count, lead, tcode, settle)
    frequencies = measure.window_frequencies(wave["time"], wave["vdiff"], 0.0, windows)
    # The tank's start moves vctrl a few mV off the set level, and the filter
    # takes microseconds to return it, so the level read at the port is kept.
    held = [measure.average(wave["time"], wave["v(vctrl)"], start, stop) for start, stop in windows]
    return Sweep(frequencies, held, ripple_pp(wave["time"], wave["v(vctrl)"], windows))


def band_table(folder, ripple):
    """Band records (f_low_v, f_mid, f_high_v) of the 32 codes."""
    columns = {}
    for vctrl in WINDOW:
        run = sweep(folder, vctrl, kind="band", timing="table")
        columns[vctrl] = run.frequencies
        ripple.append(run.ripple_pp)
    keys = measure.BAND_KEYS
    return [dict(zip(keys, (columns[vctrl][code] for vctrl in WINDOW))) for code in range(32)]


def near_codes(mid, bands=None):
    """Codes that reach 4.0 GHz in the window, or lie within NEAR_STEPS of it at one voltage when only that is known."""
    if bands:
        return [code for code, band in enumerate(bands)
                if min(band["f_low_v"], band["f_high_v"]) <= TARGET <= max(band["f_low_v"], band["f_high_v"])]
    step = float(np.median(np.abs(np.diff(mid))))
    return [code for code, f in enumerate(mid) if abs(f - TARGET) <= NEAR_STEPS * step]


def fine_voltages(vdd):
    """Control voltages of the close-spaced curves: 0 V, the window every FINE_STEP, and vdd."""
    return [0.0] + [float(v) for v in np.round(np.arange(WINDOW[0], WINDOW[2] + 1e-9, FINE_STEP), 3)] + [vdd]


def fine_curves(folder, codes, vdd, ripple, rails=True):
    """f(vctrl) of the given codes at close spacing, with both rails unless left out, one run a voltage, two at a time."""
    first, count = min(codes), max(codes) - min(codes) + 1
    curves = {code: [] for code in codes}
    voltages = fine_voltages(vdd)
    if not rails:
        voltages = voltages[1:-1]
    runs = benchrun.side_by_side(*[(sweep, folder, vctrl, first, count, None, "fine", "short", FINE_LEAD)
                                   for vctrl in voltages])
    for run in runs:
        ripple.append(run.ripple_pp)
        for code in codes:
            curves[code].append((run.vctrl[code - first], run.frequencies[code - first]))
    return curves


def tuning_figures(curves):
    """Kvco and vctrl at 4.0 GHz of each band whose curve reaches it inside the window."""
    reaching = {}
    for code, points in sorted(curves.items()):
        inside = [(v, f) for v, f in points if WINDOW[0] - 1e-9 <= v <= WINDOW[2] + 1e-9]
        slope = measure.kvco_at(inside, TARGET)
        if slope is None:
            continue
        reaching[code] = dict(vctrl=measure.vctrl_at(inside, TARGET), kvco=slope, points=points)
        report(f"kvco_b{code}_mhz_v", slope / 1e6)
        report(f"vctrl_b{code}_v", reaching[code]["vctrl"])
    if not reaching:
        raise measure.MeasureError("no band reaches 4.0 GHz inside the control window")
    slopes = [entry["kvco"] for entry in reaching.values()]
    report("bands_reaching", len(reaching))
    report("kvco_min_mhz_v", min(slopes) / 1e6)
    report("kvco_max_mhz_v", max(slopes) / 1e6)
    return reaching


def chosen_band(reaching):
    """The band whose 4.0 GHz point lies nearest the middle of the window."""
    return min(reaching, key=lambda code: abs(reaching[code]["vctrl"] - WINDOW[1]))


def band_figures(bands):
    """Coverage, overlap and width figures of a band table."""
    low, high = measure.coverage(bands, TARGET)
    report("cover_low_ghz", low / 1e9)
    report("cover_high_ghz", high / 1e9)
    report("overlap_min_pct", measure.overlap_min_pct(bands))
    report("width_min_steps", measure.width_min_steps(bands))
    report("f_code0_high_ghz", bands[0]["f_high_v"] / 1e9)
    report("f_code31_low_ghz", bands[31]["f_low_v"] / 1e9)


def drift(folder, code, vdd):
    """vctrl at 4.0 GHz in the chosen band after the die moves to the other temperature extreme."""
    here = spicerun.corner_temp()
    worst = None
    for temp in (-40.0, 125.0):
        if abs(temp - here) < 1.0:
            continue
        points = []
        for vctrl in DRIFT_V + (vdd,):
            run = sweep(folder, vctrl, code, 1, temp, kind="drift", timing="table")
            points.append((run.vctrl[0], run.frequencies[0]))
        moved = measure.vctrl_at(points, TARGET)
        if moved is None:
            moved = 0.0 if min(f for _, f in points) > TARGET else vdd
        name = "cold" if temp < here else "hot"
        report(f"drift_vctrl_{name}_v", moved)
        margin = min(moved - WINDOW[0], WINDOW[2] - moved)
        worst = margin if worst is None else min(worst, margin)
    report("drift_margin_mv", worst * 1e3)


def save_bands(folder, bands, curves):
    (folder / "bands.json").write_text(json.dumps(dict(bands=bands, curves={str(k): v for k, v in curves.items()}),
                                                  indent=1))


# ----------------------------------------------------------------------------
# VCO parts of the benches
# ----------------------------------------------------------------------------

def vco_bench(folder, vdd):
    """Band table at the window ends and middle, coverage, overlap, width and drift of the chosen band."""
    ripple = []
    bands = band_table(folder, ripple)
    band_figures(bands)
    codes = near_codes(None, bands)
    if not codes:
        raise measure.MeasureError("no band reaches 4.0 GHz inside the control window")
    curves = {code: [(v, bands[code][key]) for v, key in zip(WINDOW, measure.BAND_KEYS)] for code in codes}
    reaching = {code: measure.vctrl_at(points, TARGET) for code, points in curves.items()}
    code = min((c for c in reaching if reaching[c] is not None), key=lambda c: abs(reaching[c] - WINDOW[1]))
    report("band", code)
    drift(folder, code, vdd)
    report("ripple_pp_mv", max(ripple) * 1e3)
    save_bands(folder, bands, curves)
    return bands, code


def blocks_vco(folder, vdd, rails=True):
    """Band table at the preset voltage and close-spaced curves of the bands near 4.0 GHz.

    Without the rails the curves hold the control window alone, which is
    all that Kvco and vctrl at 4.0 GHz are read from.
    """
    ripple = []
    preset = round(PRESET * vdd, 3)
    run = sweep(folder, preset, kind="preset")
    ripple.append(run.ripple_pp)
    mid = run.frequencies
    report("f_preset_min_ghz", min(mid) / 1e9)
    report("f_preset_max_ghz", max(mid) / 1e9)
    codes = near_codes(mid)
    if not codes:
        raise measure.MeasureError("no band lies near 4.0 GHz at the preset voltage")
    curves = fine_curves(folder, codes, vdd, ripple, rails)
    reaching = tuning_figures(curves)
    report("ripple_pp_mv", max(ripple) * 1e3)
    save_bands(folder, [dict(f_preset=f) for f in mid], curves)
    return mid, reaching


def loop_vco(folder, vdd):
    """Close-spaced curves of the bands near 4.0 GHz, found by a short preset-voltage sweep."""
    return blocks_vco(folder, vdd)


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

def chain(folder, code, vctrl):
    """VCO, prescaler and output buffer: ratio, duty, swing, release and divider delays, powers."""
    vdd = spicerun.corner_vdd()
    log = simulate("chain", folder / "chain", dict(code=code, vctrl=vctrl, trel=CHAIN_TREL, tstop=CHAIN_TSTOP),
                   "chain", "chain")
    values = spicerun.values(log)
    wave = measure.read_wrdata(folder / "chain" / "chain.txt")
    t = wave["time"]
    stop = values["tstop"]
    release = measure.crossings(t, wave["v(rst)"], vdd / 2, "fall")
    if release.size != 1:
        raise measure.MeasureError(f"chain: div_rst fell {release.size} times")
    q3 = measure.crossings(t, wave["v(q3)"], vdd / 2, "rise")
    report("release_delay_ns", (first_after(q3, release[0]) - release[0]) * 1e9)

    start = values["trel"] + 2 * T_REF
    q3 = q3[q3 >= start]
    if len(q3) < 3:
        raise measure.MeasureError(f"chain: q3 gave {len(q3)} edges after reset release")
    f_vco = measure.frequency(t, wave["vdiff"], 0.0, q3[0], q3[-1])
    f_q3 = (len(q3) - 1) / (q3[-1] - q3[0])
    report("chain_fvco_ghz", f_vco / 1e9)
    report("chain_ratio", f_vco / f_q3)

    # Back from the last q3 rise through the counter clock and both CML
    # stages. Each stage moves on its input's rising difference, and every
    # stage delay is below its input's period, so the last rise before is
    # the cause.
    stages = [measure.crossings(t, wave["v(xdiv.clk)"], vdd / 2, "rise"),
              measure.crossings(t, wave["div4"], 0.0, "rise"),
              measure.crossings(t, wave["div2"], 0.0, "rise"),
              measure.crossings(t, wave["vdiff"], 0.0, "rise")]
    report("div_delay_ps", cause_delay(q3[-1], stages) * 1e12)

    report("q3_duty_pct", measure.duty_cycle(t, wave["v(q3)"], vdd / 2, start, stop))
    report("out_duty_pct", measure.duty_cycle(t, wave["v(clk_out)"], vdd / 2, stop - 2e-9, stop))
    late = t >= stop - 2e-9
    low, high = float(np.min(wave["v(clk_out)"][late])), float(np.max(wave["v(clk_out)"][late]))
    report("out_low_v", low)
    report("out_high_v", high)
    report("out_swing_pct", 100 * (min(high, vdd) - max(low, 0.0)) / vdd)
    for name in ("p_vco_mw", "p_div_mw", "p_buf_mw", "p_bias_mw"):
        if name not in values:
            raise measure.MeasureError(f"chain printed no {name}")
        report(name, values[name])


def main():
    parser = argparse.ArgumentParser(description="VCO runs at one corner, by hand")
    parser.add_argument("part", choices=("vco", "blocks", "chain"))
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--vctrl", type=float, default=0.575)
    args = parser.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.corner_vdd()
    if args.part == "vco":
        vco_bench(folder, vdd)
    elif args.part == "blocks":
        blocks_vco(folder, vdd)
    else:
        chain(folder, args.code, args.vctrl)
    benchrun.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.SpiceError) as error:
        sys.exit(f"vcoruns.py: {error}")
