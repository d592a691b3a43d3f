# ============================================================================
# blocks.py      block characterisation and closed-loop runs
# ============================================================================
"""Block benches and closed-loop runs of sevtank at one corner."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure                                           # noqa: E402
import spicerun                                          # noqa: E402
from spicerun import ROOT                                # noqa: E402

TARGET     = 4.0e9
F_REF      = 125e6
T_REF      = 1 / F_REF
WINDOW     = (0.35, 0.575, 0.80)
TCODE      = 6e-9
FINE_STEP  = 0.05
LEAD       = 12e-9
NEAR_STEPS = 1.5

figures = {}
cpu = {}


def report(name, value):
    figures[name] = value
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def bench(name):
    return ROOT / "benches" / f"{name}.sp"


def simulate(deck, folder, params=None, name=None, kind=None, extra=()):
    """Run a deck and add its CPU time to its kind's total."""
    started = os.times()
    log = spicerun.run(bench(deck), folder, params, name=name, extra=extra)
    done = os.times()
    kind = kind or deck
    cpu[kind] = cpu.get(kind, 0.0) + (done.children_user + done.children_system
                                      - started.children_user - started.children_system)
    return log


# ----------------------------------------------------------------------------
# VCO sweep
# ----------------------------------------------------------------------------

def sweep(folder, vctrl, first=0, codes=32, temp=None):
    """Frequency of each code from first, at one control voltage (and another temperature)."""
    tag = f"sweep_{vctrl:.3f}_{first}_{codes}" + (f"_t{temp:g}" if temp is not None else "")
    extra = [f".temp {temp}"] if temp is not None else []
    simulate("vco_sweep", folder / tag, dict(vctrl=vctrl, first=first, codes=codes, tcode=TCODE, lead=LEAD), name=tag,
             kind="sweep" if codes == 32 else "fine" if temp is None else "drift", extra=extra)
    wave = measure.read_wrdata(folder / tag / "sweep.txt")
    t, v = wave["time"], wave["vdiff"]
    windows = [(LEAD + (k + 0.5) * TCODE, LEAD + (k + 1) * TCODE - 0.1e-9) for k in range(codes)]
    return measure.window_frequencies(t, v, 0.0, windows)


def band_table(folder):
    columns = {vctrl: sweep(folder, vctrl) for vctrl in WINDOW}
    keys = ("f_low_v", "f_mid", "f_high_v")
    return [dict(zip(keys, (columns[vctrl][code] for vctrl in WINDOW))) for code in range(32)]


def near_codes(mid, bands=None):
    """Codes that reach 4.0 GHz in the window, or lie near it at 0.575 V when only that is known."""
    if bands:
        return [code for code, band in enumerate(bands)
                if min(band["f_low_v"], band["f_high_v"]) <= TARGET <= max(band["f_low_v"], band["f_high_v"])]
    step = float(np.median(np.abs(np.diff(mid))))
    return [code for code, f in enumerate(mid) if abs(f - TARGET) <= NEAR_STEPS * step]


def fine_curves(folder, codes, vdd, temp=None):
    """f(vctrl) of the given codes at close spacing, with both rails."""
    first, count = min(codes), max(codes) - min(codes) + 1
    voltages = [0.0] + list(np.round(np.arange(0.35, 0.801, FINE_STEP), 3)) + [vdd]
    curves = {code: [] for code in codes}
    for vctrl in voltages:
        f = sweep(folder, float(vctrl), first, count, temp)
        for code in codes:
            curves[code].append((float(vctrl), f[code - first]))
    return curves


def vco_figures(folder, vdd, full=True):
    if full:
        bands = band_table(folder)
        low, high = measure.coverage(bands, TARGET)
        report("cover_low_ghz", low / 1e9)
        report("cover_high_ghz", high / 1e9)
        report("overlap_min_pct", measure.overlap_min_pct(bands))
        report("width_min_steps", measure.width_min_steps(bands))
        report("f_code0_high_ghz", bands[0]["f_high_v"] / 1e9)
        report("f_code31_low_ghz", bands[31]["f_low_v"] / 1e9)
        mid = [band["f_mid"] for band in bands]
    else:
        bands = None
        mid = sweep(folder, WINDOW[1])
    codes = near_codes(mid, bands)
    if not codes:
        raise SystemExit("no band reaches 4.0 GHz inside the control window")
    curves = fine_curves(folder, codes, vdd)

    reaching = {}
    for code, points in curves.items():
        inside = [(v, f) for v, f in points if WINDOW[0] - 1e-9 <= v <= WINDOW[2] + 1e-9]
        slope = measure.kvco_at(inside, TARGET)
        if slope is None:
            continue
        reaching[code] = dict(vctrl=measure.vctrl_at(inside, TARGET), kvco=slope, points=points)
        report(f"kvco_b{code}_mhz_v", slope / 1e6)
        report(f"vctrl_b{code}_v", reaching[code]["vctrl"])
    if not reaching:
        raise SystemExit("no band reaches 4.0 GHz inside the control window")
    slopes = [entry["kvco"] for entry in reaching.values()]
    report("bands_reaching", len(reaching))
    report("kvco_min_mhz_v", min(slopes) / 1e6)
    report("kvco_max_mhz_v", max(slopes) / 1e6)
    (folder / "bands.json").write_text(json.dumps(dict(bands=bands, curves={str(k): v for k, v in curves.items()}), indent=1))
    return bands, reaching


def drift(folder, code, vctrl, vdd):
    """vctrl at 4.0 GHz in the band chosen here, after the die moves to the other temperature extreme."""
    here = spicerun.corner_temp()
    voltages = [0.0, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80, vdd]
    worst = None
    for temp in (-40.0, 125.0):
        if abs(temp - here) < 1.0:
            continue
        points = [(v, sweep(folder, v, code, 1, temp)[0]) for v in voltages]
        moved = measure.vctrl_at(points, TARGET)
        if moved is None:
            moved = 0.0 if min(f for _, f in points) > TARGET else vdd
        name = "cold" if temp < here else "hot"
        report(f"drift_vctrl_{name}_v", moved)
        margin = min(moved - WINDOW[0], WINDOW[2] - moved)
        worst = margin if worst is None else min(worst, margin)
    report("drift_margin_mv", worst * 1e3)


def chosen_band(reaching):
    """The band whose 4.0 GHz point lies nearest the middle of the window."""
    return min(reaching, key=lambda code: abs(reaching[code]["vctrl"] - WINDOW[1]))


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

BLOCK_FIGURES = {
    "bias":        ("i_cp_ua", "i_vco_ua", "i_cml_ua", "i_buf_ua", "startup_us", "startup_en_us",
                    "ibias_core_ua", "gm_over_id_ratio", "i_off_na"),
    "pump_preset": ("preset_vctrl_v", "preset_expected_v", "preset_hold_mv", "icp_up_ua", "icp_dn_ua"),
    "lpf_ac":      ("r1_kohm", "c1_pf", "c2_pf"),
}


def block_benches(folder, code, vctrl):
    for deck, names in BLOCK_FIGURES.items():
        values = spicerun.values(simulate(deck, folder / deck))
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"bench {deck} printed no {', '.join(missing)}")
        for name in names:
            report(name, values[name])
    icp = (abs(figures["icp_up_ua"]) + abs(figures["icp_dn_ua"])) / 2
    report("icp_ua", icp)
    report("icp_r_v", icp * 1e-6 * figures["r1_kohm"] * 1e3)

    log = simulate("chain", folder / "chain", dict(code=code, vctrl=vctrl))
    values = spicerun.values(log)
    wave = measure.read_wrdata(folder / "chain" / "chain.txt")
    t = wave["time"]
    stop = values["tstop"]
    start = values["trel"] + 2 * T_REF
    vdd = spicerun.corner_vdd()
    q3 = measure.crossings(t, wave["v(q3)"], vdd / 2, "rise")
    q3 = q3[q3 >= start]
    if len(q3) < 3:
        raise SystemExit(f"chain: q3 gave {len(q3)} edges after reset release")
    f_vco = measure.frequency(t, wave["vdiff"], 0.0, q3[0], q3[-1])
    f_q3 = (len(q3) - 1) / (q3[-1] - q3[0])
    report("chain_fvco_ghz", f_vco / 1e9)
    report("chain_ratio", f_vco / f_q3)
    report("q3_duty_pct", measure.duty_cycle(t, wave["v(q3)"], vdd / 2, start, stop))
    report("out_duty_pct", measure.duty_cycle(t, wave["v(clk_out)"], vdd / 2, stop - 2e-9, stop))
    late = t >= stop - 2e-9
    low, high = float(np.min(wave["v(clk_out)"][late])), float(np.max(wave["v(clk_out)"][late]))
    report("out_low_v", low)
    report("out_high_v", high)
    report("out_swing_pct", 100 * (min(high, vdd) - max(low, 0.0)) / vdd)
    for name in ("p_vco_mw", "p_div_mw", "p_buf_mw", "p_bias_mw"):
        report(name, values[name])


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def write_fit(folder, points):
    """Behavioural oscillator and divide-by-32 from the measured f(vctrl)."""
    pairs = ", ".join(f"{v:.4f}, {(f - TARGET) / 32:.6e}" for v, f in sorted(points))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vcofit.spice").write_text(
        "* fitted oscillator and divider, written by blocks.py from the VCO bench\n"
        f"bphase   0 dphase i = pwl(v(vctrl), {pairs})\n")


def write_reference(folder, first, cycles, step_at=None, step=0.0, delay=0.0):
    """Reference through 50 ohm with 80 ps edges; edges at first + k T, less step after step_at."""
    vdd = spicerun.corner_vdd()
    if cycles == 0:
        (folder / "stim.spice").write_text("* reference held low, written by blocks.py\nvref refs 0 0\nrref refs ref 50\n")
        return
    points = [(0.0, 0.0)]
    for k in range(cycles):
        edge = first + delay + k * T_REF - (step if step_at is not None and k >= step_at else 0.0)
        points += [(edge - 40e-12, 0.0), (edge + 40e-12, vdd),
                   (edge + T_REF / 2 - 40e-12, vdd), (edge + T_REF / 2 + 40e-12, 0.0)]
    text = " ".join(f"{t:.9e} {v:.4f}" for t, v in points)
    (folder / "stim.spice").write_text(
        "* reference stimulus, written by blocks.py\n"
        f"vref refs 0 pwl({text})\nrref refs ref 50\n")


def settle(folder, points, vstart):
    run = folder / "settle"
    write_fit(run, points)
    first = 2e-9
    write_reference(run, first, 220, delay=200e-12)
    tstop = first + 219 * T_REF
    simulate("loop_settle", run, dict(vstart=vstart, tstop=tstop, phase0=-first / T_REF))
    wave = measure.read_wrdata(run / "settle.txt")
    t, vdd = wave["time"], spicerun.corner_vdd()
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    offsets = measure.edge_offsets(ref, fb)
    report("wander_ps", measure.wander(offsets, 8) * 1e12)
    report("offset_final_ps", float(np.mean(offsets[-8:])) * 1e12)
    report("vctrl_v", float(measure.average(t, wave["v(vctrl)"], t[-1] - 8 * T_REF, t[-1])))
    settled = np.abs(offsets - np.mean(offsets[-8:])) > 10e-12
    late = np.nonzero(settled)[0]
    report("settle_us", float(ref[late[-1] + 1] - ref[0]) * 1e6 if len(late) else 0.0)
    np.savetxt(folder / "settle_offsets.txt", np.column_stack([ref[:len(offsets)], offsets]))


def full_settle(folder, code, vstart, cycles):
    """The settling run with every block on transistors (a make target, not a sign-off bench)."""
    vdd = spicerun.corner_vdd()
    trel = 20e-9
    probe = folder / "full_probe"
    probe.mkdir(parents=True, exist_ok=True)
    write_reference(probe, 0.0, 0)
    simulate("loop_tr", probe, dict(code=code, vstart=vstart, trel=trel, tstop=trel + 6e-9), name="full_probe",
             kind="full")
    wave = measure.read_wrdata(probe / "loop.txt")
    first = float(measure.crossings(wave["time"], wave["v(q3)"], vdd / 2, "rise")[0])
    run = folder / "full_settle"
    run.mkdir(parents=True, exist_ok=True)
    write_reference(run, first, cycles + 1, delay=200e-12)
    tstop = first + cycles * T_REF + 1e-9
    simulate("loop_tr", run, dict(code=code, vstart=vstart, trel=trel, tstop=tstop), name="full_settle", kind="full")
    wave = measure.read_wrdata(run / "loop.txt")
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(q3)"], vdd / 2, "rise")
    offsets = measure.edge_offsets(ref, fb)
    report("full_wander_ps", measure.wander(offsets, 8) * 1e12)
    report("full_vctrl_v", float(measure.average(t, wave["v(vctrl)"], ref[-9], ref[-1])))
    np.savetxt(folder / "full_offsets.txt", np.column_stack([ref[:len(offsets)], offsets]))


def transistor_runs(folder, code, vstart, kvco):
    """12 reference cycles on transistors from lock, with and without a 50 ps step."""
    vdd = spicerun.corner_vdd()
    trel, cycles = 20e-9, 12

    # One probe up to the first q3 edge. The sweep loads the tank with
    # estimated capacitors, so the start voltage is corrected by the frequency
    # that the whole PLL shows, and the edge time is scaled to match.
    probe = folder / "loop_probe"
    probe.mkdir(parents=True, exist_ok=True)
    write_reference(probe, 0.0, 0)
    simulate("loop_tr", probe, dict(code=code, vstart=vstart, trel=trel, tstop=trel + 6e-9),
             name="loop_probe", kind="loop_tr")
    wave = measure.read_wrdata(probe / "loop.txt")
    q3 = measure.crossings(wave["time"], wave["v(q3)"], vdd / 2, "rise")
    if len(q3) == 0:
        raise SystemExit("the divider gave no q3 edge after reset release")
    f_probe = measure.frequency(wave["time"], wave["vdiff"], 0.0, trel - 10e-9, trel)
    report("probe_fvco_ghz", f_probe / 1e9)
    vstart -= (f_probe - TARGET) / kvco
    first = float(q3[0]) * f_probe / TARGET
    report("vstart_tr_v", vstart)

    # plain and stepped runs side by side, one thread each
    jobs = {}
    for name, step in (("plain", 0.0), ("stepped", 50e-12)):
        run = folder / f"loop_{name}"
        run.mkdir(parents=True, exist_ok=True)
        write_reference(run, first, cycles + 1, step_at=2, step=step)
        tstop = first + cycles * T_REF + 1e-9
        jobs[name] = (run, dict(code=code, vstart=vstart, trel=trel, tstop=tstop))
    started = os.times()
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(spicerun.run, bench("loop_tr"), run, params, f"loop_{name}")
                for name, (run, params) in jobs.items()]
        for future in done:
            future.result()
    ended = os.times()
    cpu["loop_tr"] += ended.children_user + ended.children_system - started.children_user - started.children_system
    runs = {name: measure.read_wrdata(run / "loop.txt") for name, (run, _) in jobs.items()}

    plain = runs["plain"]
    t = plain["time"]
    ref = measure.crossings(t, plain["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, plain["v(q3)"], vdd / 2, "rise")
    start, stop = ref[-11], ref[-1]
    report("count_error", abs(measure.count_error(ref, fb, start, stop)))
    offsets = measure.edge_offsets(ref, fb)
    report("drift_ps", float(offsets[-1] - offsets[0]) * 1e12)
    report("power_mw", measure.average(t, plain["pll_mw"], start, stop))

    stepped = runs["stepped"]
    late = (ref[-5], ref[-1])
    report("correction_sign", measure.correction_sign(stepped["time"], stepped["v(vctrl)"], t, plain["v(vctrl)"],
                                                      late[0], late[1], +1))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="block benches and closed loop at one corner")
    parser.add_argument("--loop", action="store_true", help="bands near 4.0 GHz, then the closed loop")
    parser.add_argument("--full", action="store_true", help="with --loop: the settling run on transistors alone")
    parser.add_argument("--cycles", type=int, default=70, help="reference cycles of the --full run")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS), help="by hand only")
    parser.add_argument("--dir", help="run folder (by hand)")
    args = parser.parse_args()
    if spicerun.by_hand():
        os.environ["SIGNOFF_CORNER"] = args.corner
        folder = Path(args.dir or ROOT / "build" / "hand" / ("loop" if args.loop else "blocks") / args.corner)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.corner_vdd()

    bands, reaching = vco_figures(folder, vdd, full=not args.loop)
    code = chosen_band(reaching)
    vstart = reaching[code]["vctrl"]
    report("band", code)
    report("vstart_v", vstart)
    if args.loop and args.full:
        full_settle(folder, code, vstart, args.cycles)
    elif args.loop:
        settle(folder, reaching[code]["points"], vstart)
        transistor_runs(folder, code, vstart, reaching[code]["kvco"])
    else:
        block_benches(folder, code, vstart)
        drift(folder, code, vstart, vdd)
    for name, seconds in cpu.items():
        report(f"cpu_{name}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.SpiceError) as error:
        sys.exit(f"blocks.py: {error}")
