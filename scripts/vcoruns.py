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
import settled                                           # noqa: E402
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
# units still moves by 1 MHz after 1 ns.
LEAD       = 5e-9
GUARD      = 0.1e-9
TIMING     = {"table": (3.0e-9, 1.6e-9), "short": (2.0e-9, 1.0e-9)}

# Settled starts. After a plain start the tail gate and the varactors'
# internal charge creep with time constants of 7 to 20 ns (5 MHz at
# typical, still 0.4 MHz short of settled 30 ns in), so the close-spaced
# curves and the drift runs start from the core's node voltages at the end
# of a long priming run of the same bench at the same band, with the tank
# at its running common mode. The varactor charge is internal to the device
# model and can't be set, but with the nodes in place the frequency holds
# within 0.05 MHz at tt and 0.15 MHz at slow from 3 ns on. Priming
# runs of 12, 22 and 32 ns left the settled runs 1.1, 0.25 and 0.03 MHz
# low, so the 26 ns used here leaves about 0.1 MHz, the same for every
# run that starts from it.
PRIME_LEAD   = 26e-9
SETTLED_LEAD = 3e-9
PRESET_SPAN  = 0.045

# Chain run: reset release and stop. The ratio is read from the second q3
# rise after release, and three rises come before the stop.
CHAIN_TREL  = 6e-9
CHAIN_TSTOP = 38.5e-9

Sweep = namedtuple("Sweep", "frequencies vctrl ripple_pp swing_min snapshot")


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

def sweep(folder, vctrl, first=0, count=32, temp=None, kind="sweep", timing="short", lead=LEAD, start=None,
          capture=False):
    """Frequency and vctrl of each code from first at one control voltage (and another temperature), with the ripple.

    start is a snapshot of the core to begin from, and capture asks for one
    at the end of the run. A code whose swing shows a stopped oscillator
    fails the run.
    """
    tcode, settle = TIMING[timing] if isinstance(timing, str) else timing
    tag = f"sweep_{vctrl:.3f}_{first}_{count}" + (f"_t{temp:g}" if temp is not None else "")
    tag += "" if isinstance(timing, str) else f"_{tcode * 1e9:g}ns"
    tag += "_prime" if capture else "_settled" if start else ""
    extra = [f".temp {temp}"] if temp is not None else []
    stop = lead + count * tcode
    if start:
        extra += settled.initial(start, "xvco")
    if capture:
        extra += settled.capture("xvco", stop)
    # A plain run reads with the tail filter bypassed, a priming or settled
    # run with it open as in the chip (benches/vco_sweep.sp).
    params = dict(vctrl=vctrl, first=first, codes=count, tcode=tcode, lead=lead, bypass=0 if start or capture else 1)
    try:
        log = simulate("vco_sweep", folder / tag, params, tag, kind, extra)
    except spicerun.SpiceError as error:
        if not (start and settled.first_step_failed(str(error))):
            raise
        log = simulate("vco_sweep", folder / tag, dict(params, tfirst=settled.RETRY_FIRST), tag, kind, extra)
    wave = measure.read_wrdata(folder / tag / "sweep.txt")
    windows = code_windows(count, lead, tcode, settle)
    swings = [measure.swing(wave["time"], wave["vdiff"], start_, stop_) for start_, stop_ in windows]
    where = f" at {temp:g} C" if temp is not None else ""
    dead = [f"code {first + k} at {vctrl:.3f} V{where}: {reason}"
            for k, reason in enumerate(measure.dead_swing(*entry) for entry in swings) if reason]
    if dead:
        raise measure.MeasureError("no oscillation, " + "; ".join(dead))
    frequencies = measure.window_frequencies(wave["time"], wave["vdiff"], 0.0, windows)
    # The tank's start moves vctrl a few mV off the set level, and the filter
    # takes microseconds to return it, so the level read at the port is kept.
    held = [measure.average(wave["time"], wave["v(vctrl)"], start_, stop_) for start_, stop_ in windows]
    return Sweep(frequencies, held, ripple_pp(wave["time"], wave["v(vctrl)"], windows),
                 min(min(first_, second_) for first_, second_, _ in swings),
                 settled.read(log) if capture else None)


def prime(folder, code, vctrl, temp=None):
    """Core snapshot after a long run of one code, for the settled starts that follow."""
    return sweep(folder, vctrl, code, 1, temp, kind="prime", lead=PRIME_LEAD, capture=True).snapshot


def primed_runs(folder, voltages, first, count, temp=None, kind="fine", timing="short", spans=None):
    """Sweeps of the same codes at each voltage, in order, all from the settled start of one priming run.

    The priming run holds the middle code at the middle voltage. It is not
    read as a point, because its reading still carries 0.1 to 0.4 MHz of the
    creep, which bent the local Kvco by 4 % when it was. spans gives some
    voltages a wider (first, count) of their own.
    """
    snapshot = prime(folder, first + count // 2, voltages[len(voltages) // 2], temp)
    spans = spans or {}
    return benchrun.side_by_side(*[(sweep, folder, vctrl, *spans.get(vctrl, (first, count)), temp, kind, timing,
                                    SETTLED_LEAD, snapshot) for vctrl in voltages])


def _column(folder, vctrl):
    """One column of the band table, or the error that stopped it, so that every dead code is named."""
    try:
        return sweep(folder, vctrl, kind="band", timing="table")
    except measure.MeasureError as error:
        return error


def band_table(folder, ripple, swings=None):
    """Band records (f_low_v, f_mid, f_high_v) of the 32 codes, from one run at each end of the window.

    f_mid is the mean of the two ends, so the band step that overlap and
    width are counted in is the mean of the steps at the window's ends. At
    tt on commit 3210595 it lay within 1.3 % of the step read in a third
    run at 0.575 V, and the least swing was at 0.35 V, code 31.
    """
    ends = (WINDOW[0], WINDOW[2])
    runs = benchrun.side_by_side(*[(_column, folder, vctrl) for vctrl in ends])
    failed = [str(run) for run in runs if isinstance(run, measure.MeasureError)]
    if failed:
        raise measure.MeasureError("; ".join(failed))
    for run in runs:
        ripple.append(run.ripple_pp)
        if swings is not None:
            swings.append(run.swing_min)
    low, high = (run.frequencies for run in runs)
    return [dict(f_low_v=low[code], f_mid=(low[code] + high[code]) / 2, f_high_v=high[code]) for code in range(32)]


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


def end_span(codes, reach=2):
    """(first, count) of the codes within reach of the given ones, inside the bank."""
    first = max(min(codes) - reach, 0)
    return first, min(max(codes) + reach, 31) - first + 1


def fine_curves(folder, codes, vdd, ripple, rails=True, ends=None):
    """f(vctrl) of the given codes at close spacing, with both rails unless left out, one run a voltage, two at a time.

    Given a dict as ends, the runs at the window's ends sweep the codes
    within two of the given ones as well, and ends takes each code's
    frequency there ({vctrl: {code: Hz}}) for the model's band table. The
    model's loop is released only into a band next to 4.0 GHz, and a
    confirmation step moves it one further, so the other codes keep the
    preset column's scale.
    """
    first, count = min(codes), max(codes) - min(codes) + 1
    curves = {code: [] for code in codes}
    voltages = fine_voltages(vdd)
    if not rails:
        voltages = voltages[1:-1]
    spans = {} if ends is None else {vctrl: end_span(codes) for vctrl in (WINDOW[0], WINDOW[2])}
    runs = primed_runs(folder, voltages, first, count, spans=spans)
    for vctrl, run in zip(voltages, runs):
        ripple.append(run.ripple_pp)
        start = spans.get(vctrl, (first, count))[0]
        for code in codes:
            curves[code].append((run.vctrl[code - start], run.frequencies[code - start]))
        if vctrl in spans:
            ends[vctrl] = dict(zip(range(start, start + len(run.frequencies)), run.frequencies))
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


def preset_step(bands, code):
    """Band step at the middle of the window around code, from its neighbours in the band table."""
    if not 0 <= code < len(bands):
        raise measure.MeasureError(f"code {code} is not in the band table")
    below, above = max(code - 1, 0), min(code + 1, len(bands) - 1)
    step = abs(bands[below]["f_mid"] - bands[above]["f_mid"]) / (above - below)
    if not step > 0:
        raise measure.MeasureError(f"no band step around code {code}")
    return step


def frequency_at(points, vctrl):
    """Frequency at vctrl between two (held vctrl, frequency) points that bracket it."""
    (v1, f1), (v2, f2) = sorted(points)
    if not v1 < vctrl < v2:
        raise measure.MeasureError(f"runs held at {v1:.3f} and {v2:.3f} V do not bracket {vctrl:.3f} V")
    return f1 + (f2 - f1) * (vctrl - v1) / (v2 - v1)


def placed_vctrl(points, target, vdd):
    """vctrl at which the curve points reach target, or the rail it is driven to when they don't."""
    moved = measure.vctrl_at(points, target)
    if moved is None:
        moved = 0.0 if min(f for _, f in points) > target else vdd
    return moved


def drift(folder, code, vdd, step):
    """vctrl of the chosen band after the die moves to the other temperature extreme, at the worst placement.

    A band is chosen when 4.0 GHz lies within half a step of its frequency
    at the preset voltage, so both ends of that range are held against the
    band's curve at the other temperature.
    """
    here = spicerun.corner_temp()
    preset = round(PRESET * vdd, 3)
    runs = primed_runs(folder, [round(preset + offset, 3) for offset in (-PRESET_SPAN, PRESET_SPAN)], code, 1,
                       kind="drift", timing="table")
    f_preset = frequency_at([(run.vctrl[0], run.frequencies[0]) for run in runs], preset)
    report("drift_f_preset_ghz", f_preset / 1e9)
    report("drift_step_mhz", step / 1e6)
    worst = None
    for temp in (-40.0, 125.0):
        if abs(temp - here) < 1.0:
            continue
        runs = primed_runs(folder, list(DRIFT_V + (vdd,)), code, 1, temp, kind="drift", timing="table")
        points = [(run.vctrl[0], run.frequencies[0]) for run in runs]
        name = "cold" if temp < here else "hot"
        for side, target in (("low", f_preset - step / 2), ("high", f_preset + step / 2)):
            moved = placed_vctrl(points, target, vdd)
            report(f"drift_vctrl_{name}_{side}_v", moved)
            margin = min(moved - WINDOW[0], WINDOW[2] - moved)
            worst = margin if worst is None else min(worst, margin)
    report("drift_margin_mv", worst * 1e3)


# ----------------------------------------------------------------------------
# Start-up margin
# ----------------------------------------------------------------------------

OPERATING = ("itail_ma", "vds_tail", "vdss_tail", "vcm", "vb_n", "gm_n_ms", "gm_p_ms", "ivdd_ma")


def startup_code(folder, code, vctrl):
    """Operating point and small-signal start-up margin of one code at one control voltage."""
    tag = f"startup_{vctrl:.3f}_{code}"
    log = simulate("vco_startup", folder / tag, dict(code=code, vctrl=vctrl), tag, "startup")
    values = spicerun.values(log)
    missing = [name for name in OPERATING if name not in values]
    if missing:
        raise measure.MeasureError(f"{tag} printed no {', '.join(missing)}")
    wave = measure.read_wrdata(folder / tag / "startup.txt")
    f0, g_net = measure.resonance(wave["fhz"], wave["gnet"], wave["bnet"])
    _, g_tank = measure.resonance(wave["fhz"], wave["gtank"], wave["bnet"])
    return dict(code=code, vctrl=vctrl, f0_ghz=f0 / 1e9, g_neg_ms=(g_tank - g_net) * 1e3, g_tank_ms=g_tank * 1e3,
                margin=measure.start_margin(g_tank, g_net), **{name: values[name] for name in OPERATING})


def startup(folder, vctrl, codes=range(32)):
    """Start-up margin of each code at one control voltage, two runs at a time; the rows, worst reported."""
    rows = benchrun.side_by_side(*[(startup_code, folder, code, vctrl) for code in codes])
    worst = min(rows, key=lambda row: row["margin"])
    report("start_margin_min", worst["margin"])
    report("start_margin_code", worst["code"])
    report("start_itail_min_ma", min(row["itail_ma"] for row in rows))
    return rows


def save_bands(folder, bands, curves):
    (folder / "bands.json").write_text(json.dumps(dict(bands=bands, curves={str(k): v for k, v in curves.items()}),
                                                  indent=1))


# ----------------------------------------------------------------------------
# VCO parts of the benches
# ----------------------------------------------------------------------------

def vco_bench(folder, vdd):
    """Band table at the window ends and middle, coverage, overlap, width and drift of the chosen band."""
    ripple, swings = [], []
    bands = band_table(folder, ripple, swings)
    report("swing_min_v", min(swings))
    band_figures(bands)
    codes = near_codes(None, bands)
    if not codes:
        raise measure.MeasureError("no band reaches 4.0 GHz inside the control window")
    curves = {code: [(WINDOW[0], bands[code]["f_low_v"]), (WINDOW[2], bands[code]["f_high_v"])] for code in codes}
    reaching = {code: measure.vctrl_at(points, TARGET) for code, points in curves.items()}
    code = min((c for c in reaching if reaching[c] is not None), key=lambda c: abs(reaching[c] - WINDOW[1]))
    report("band", code)
    drift(folder, code, vdd, preset_step(bands, code))
    report("ripple_pp_mv", max(ripple) * 1e3)
    save_bands(folder, bands, curves)
    return bands, code


def blocks_vco(folder, vdd):
    """Band table at the preset voltage, close-spaced curves of the bands near 4.0 GHz, and the codes near them at the window's ends."""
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
    ends = {}
    curves = fine_curves(folder, codes, vdd, ripple, ends=ends)
    reaching = tuning_figures(curves)
    report("ripple_pp_mv", max(ripple) * 1e3)
    save_bands(folder, [dict(f_preset=f) for f in mid], curves)
    return mid, reaching, ends


def searched_band(mid):
    """The code nearest 4.0 GHz at the preset voltage, which the band search keeps."""
    mid = np.asarray(mid, dtype=float)
    if mid.shape != (32,) or not np.all(np.isfinite(mid)) or np.any(mid <= 0):
        raise measure.MeasureError("the preset column needs 32 finite frequencies")
    return int(np.argmin(np.abs(mid - TARGET)))


def kept_band(folder, vdd, rails=True):
    """The band the search keeps and its curve; the code, its (vctrl, f) points, the priming snapshot and the preset column.

    One preset-voltage sweep finds the code, one priming run of that code
    settles the core, and each voltage of the close-spaced curve is one
    settled run of that code alone.
    """
    preset = round(PRESET * vdd, 3)
    run = sweep(folder, preset, kind="preset")
    code = searched_band(run.frequencies)
    report("band", code)
    report("f_band_preset_ghz", run.frequencies[code] / 1e9)
    snapshot = prime(folder, code, preset)
    voltages = fine_voltages(vdd) if rails else fine_voltages(vdd)[1:-1]
    runs = benchrun.side_by_side(*[(sweep, folder, vctrl, code, 1, None, "curve", "short", SETTLED_LEAD, snapshot)
                                   for vctrl in voltages])
    report("ripple_pp_mv", max(entry.ripple_pp for entry in [run, *runs]) * 1e3)
    points = [(entry.vctrl[0], entry.frequencies[0]) for entry in runs]
    save_bands(folder, [dict(f_preset=f) for f in run.frequencies], {code: points})
    return code, points, snapshot, run.frequencies


def band_tuning(code, points):
    """vctrl at 4.0 GHz and Kvco of one band's curve, from its points inside the window."""
    entry = tuning_figures({code: points})[code]
    report("vstart_v", entry["vctrl"])
    return entry["vctrl"], entry["kvco"]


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

    start = values["trel"] + T_REF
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
    parser.add_argument("part", choices=("vco", "blocks", "chain", "startup"))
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
    elif args.part == "startup":
        rows = startup(folder, args.vctrl)
        columns = ("code", "f0_ghz", "g_neg_ms", "g_tank_ms", "margin", *OPERATING)
        print(" ".join(f"{name:>9.9}" for name in columns))
        for row in rows:
            print(" ".join(f"{row[name]:9.4g}" for name in columns))
    else:
        chain(folder, args.code, args.vctrl)
    benchrun.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.SpiceError) as error:
        sys.exit(f"vcoruns.py: {error}")
