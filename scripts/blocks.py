# ============================================================================
# blocks.py      block characterisation and closed-loop runs
# ============================================================================
"""Block benches of sevtank at one corner, and with --loop the closed loop.

Prints every figure as 'name = number'. Under signoff the corner comes from
SIGNOFF_* variables; by hand, from --corner.
"""

import argparse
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
TCODE      = 10e-9
FINE_STEP  = 0.05
NEAR_STEPS = 2.5

figures = {}
cpu = {}


def report(name, value):
    figures[name] = value
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def bench(name):
    return ROOT / "benches" / f"{name}.sp"


def simulate(deck, folder, params=None, name=None, kind=None):
    """Run a deck and add its CPU time to its kind's total."""
    started = os.times()
    log = spicerun.run(bench(deck), folder, params, name=name)
    done = os.times()
    kind = kind or deck
    cpu[kind] = cpu.get(kind, 0.0) + (done.children_user + done.children_system
                                      - started.children_user - started.children_system)
    return log


# ----------------------------------------------------------------------------
# VCO sweep
# ----------------------------------------------------------------------------

def sweep(folder, vctrl, first=0, codes=32):
    """Frequency of each code from first, at one control voltage."""
    tag = f"sweep_{vctrl:.3f}_{first}_{codes}"
    simulate("vco_sweep", folder / tag, dict(vctrl=vctrl, first=first, codes=codes, tcode=TCODE), name=tag,
             kind="sweep" if codes == 32 else "fine")
    wave = measure.read_wrdata(folder / tag / "sweep.txt")
    t, v = wave["time"], wave["vdiff"]
    windows = [((k + 0.5) * TCODE, (k + 1) * TCODE - 0.2e-9) for k in range(codes)]
    return measure.window_frequencies(t, v, 0.0, windows)


def band_table(folder):
    columns = {vctrl: sweep(folder, vctrl) for vctrl in WINDOW}
    keys = ("f_low_v", "f_mid", "f_high_v")
    return [dict(zip(keys, (columns[vctrl][code] for vctrl in WINDOW))) for code in range(32)]


def near_codes(mid):
    """Codes whose 0.575 V frequency lies within a few steps of 4.0 GHz."""
    steps = np.abs(np.diff(mid))
    step = float(np.median(steps))
    return [code for code, f in enumerate(mid) if abs(f - TARGET) <= NEAR_STEPS * step]


def fine_curves(folder, codes, vdd):
    """f(vctrl) of the given codes at close spacing, with both rails."""
    first, count = min(codes), max(codes) - min(codes) + 1
    voltages = [0.0] + list(np.round(np.arange(0.30, 0.851, FINE_STEP), 3)) + [vdd]
    curves = {code: [] for code in codes}
    for vctrl in voltages:
        f = sweep(folder, float(vctrl), first, count)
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
    codes = near_codes(mid)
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


def chosen_band(reaching):
    """The band whose 4.0 GHz point lies nearest the middle of the window."""
    return min(reaching, key=lambda code: abs(reaching[code]["vctrl"] - WINDOW[1]))


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

def block_benches(folder, code, vctrl):
    for deck in ("bias", "pump_preset", "lpf_ac"):
        values = spicerun.values(simulate(deck, folder / deck))
        for name, value in values.items():
            report(name, value)
    icp = (abs(figures["icp_up_ua"]) + abs(figures["icp_dn_ua"])) / 2
    report("icp_ua", icp)
    report("icp_r_v", icp * 1e-6 * figures["r1_kohm"] * 1e3)

    log = simulate("chain", folder / "chain", dict(code=code, vctrl=vctrl))
    values = spicerun.values(log)
    wave = measure.read_wrdata(folder / "chain" / "chain.txt")
    t = wave["time"]
    stop = values["tstop"]
    start = stop - 4 * T_REF
    vdd = spicerun.corner_vdd()
    f_vco = measure.frequency(t, wave["vdiff"], 0.0, start, stop)
    f_q3 = measure.frequency(t, wave["v(q3)"], vdd / 2, values["trel"] + T_REF, stop)
    report("chain_fvco_ghz", f_vco / 1e9)
    report("chain_ratio", f_vco / f_q3)
    report("q3_duty_pct", measure.duty_cycle(t, wave["v(q3)"], vdd / 2, start, stop))
    report("out_duty_pct", measure.duty_cycle(t, wave["v(clk_out)"], vdd / 2, stop - 2e-9, stop))
    late = t >= stop - 2e-9
    report("out_low_v", float(np.min(wave["v(clk_out)"][late])))
    report("out_high_v", float(np.max(wave["v(clk_out)"][late])))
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
    points = [(0.0, 0.0)]
    for k in range(cycles):
        edge = first + delay + k * T_REF - (step if step_at is not None and k >= step_at else 0.0)
        points += [(edge - 40e-12, 0.0), (edge + 40e-12, vdd),
                   (edge + T_REF / 2 - 40e-12, vdd), (edge + T_REF / 2 + 40e-12, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    (folder / "stim.spice").write_text(
        "* reference stimulus, written by blocks.py\n"
        f"vref refs 0 pwl({text})\nrref refs ref 50\n")


def settle(folder, points, vstart):
    run = folder / "settle"
    write_fit(run, points)
    first = 2e-9
    write_reference(run, first, 400, delay=200e-12)
    tstop = first + 399 * T_REF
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


def transistor_runs(folder, code, vstart):
    """12 reference cycles on transistors from lock, with and without a 50 ps step."""
    vdd = spicerun.corner_vdd()
    trel, cycles = 8e-9, 12
    probe = folder / "loop_probe"
    probe.mkdir(parents=True, exist_ok=True)
    write_reference(probe, 1.0, 1)
    simulate("loop_tr", probe, dict(code=code, vstart=vstart, trel=trel, tstop=trel + 9e-9), name="loop_probe",
             kind="loop_tr")
    wave = measure.read_wrdata(probe / "loop.txt")
    q3 = measure.crossings(wave["time"], wave["v(q3)"], vdd / 2, "rise")
    if len(q3) == 0:
        raise SystemExit("the divider gave no q3 edge after reset release")
    first = float(q3[0])

    runs = {}
    for name, step in (("plain", 0.0), ("stepped", 50e-12)):
        run = folder / f"loop_{name}"
        run.mkdir(parents=True, exist_ok=True)
        write_reference(run, first, cycles + 1, step_at=2, step=step)
        tstop = first + cycles * T_REF + 1e-9
        simulate("loop_tr", run, dict(code=code, vstart=vstart, trel=trel, tstop=tstop), name=f"loop_{name}",
                 kind="loop_tr")
        runs[name] = measure.read_wrdata(run / "loop.txt")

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
    if args.loop:
        settle(folder, reaching[code]["points"], vstart)
        transistor_runs(folder, code, vstart)
    else:
        block_benches(folder, code, vstart)
    for name, seconds in cpu.items():
        report(f"cpu_{name}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.SpiceError) as error:
        sys.exit(f"blocks.py: {error}")
