# ============================================================================
# blocks.py      the vco, blocks, noise and loop benches at one corner
# ============================================================================
"""The vco, blocks, noise and loop benches of sevtank at one corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun                                          # noqa: E402
import blockruns                                         # noqa: E402
import loopmodel                                         # noqa: E402
import loopruns                                          # noqa: E402
import measure                                           # noqa: E402
import model                                             # noqa: E402
import noiseruns                                         # noqa: E402
import spicerun                                          # noqa: E402
import vcoruns                                           # noqa: E402
from benchrun import report                              # noqa: E402
from spicerun import ROOT                                # noqa: E402

TARGET = 4.0e9
F_REF  = 125e6
T_REF  = 1 / F_REF
N_DIV  = 32
PHASES = [k / 64 for k in range(8)]
QUARTERS = range(4)

# The model's comparators take the monitor's nominal thresholds at this
# corner, moved inward by a stated allowance for mismatch, which narrows the
# inside region as far as the samples may. The monitor's own bench holds the
# samples to it: its rows vmon_allowance_high and vmon_allowance_low allow a
# sigma of at most a third of each allowance.
VMON_OFFSET_HIGH = 9e-3
VMON_OFFSET_LOW  = 9e-3


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def model_values(found, gain, caps, vdd):
    """The model's scalar parameters from the block runs of this corner."""
    c_node = caps["c_pump_pf"] * 1e-12 + found["c2_pf"] * 1e-12
    c_dec = caps["c_vco_pf"] * 1e-12
    c1 = found["c1_pf"] * 1e-12
    v_preset = found["preset_vctrl_v"]

    # the preset network as one resistor that gives the measured settling
    tau = found["preset_settle_ns"] * 1e-9 / np.log(v_preset / 5e-3)
    return dict(f_ref=F_REF, n_div=N_DIV, vdd=vdd, v_preset=v_preset,
                r_preset=tau / (c1 + c_node + c_dec),
                i_up=gain["cp_gain_ua"] * 1e-6, i_dn=gain["cp_gain_ua"] * 1e-6, i_offset=0.0,
                t_reset=found["reset_pulse_ps"] * 1e-12,
                r1=found["r1_kohm"] * 1e3, c1=c1, c_node=c_node,
                r_dec=caps["r_dec_ohm"], c_dec=c_dec,
                t_div=found["div_delay_ps"] * 1e-12, t_release=found["release_delay_ns"] * 1e-9)


def monitor_values(thresholds):
    """The model's comparator entries: thresholds moved inward by the offset, and the slower input lag."""
    return dict(vmon_high=thresholds["th_high_v"] - VMON_OFFSET_HIGH,
                vmon_high_fall=thresholds["th_high_fall_v"] - VMON_OFFSET_HIGH,
                vmon_low=thresholds["th_low_v"] + VMON_OFFSET_LOW,
                vmon_low_rise=thresholds["th_low_rise_v"] + VMON_OFFSET_LOW,
                vmon_tau=max(thresholds["tau_high_ns"], thresholds["tau_low_ns"]) * 1e-9)


def linear(values, kvco):
    """Parameters of the linear loop for one band."""
    return dict(i_cp=values["i_up"], r1=values["r1"], c1=values["c1"], c_node=values["c_node"],
                r_dec=values["r_dec"], c_dec=values["c_dec"], kvco=abs(kvco), n_div=N_DIV, f_ref=F_REF,
                t_div=values["t_div"])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def vco_bench(folder, vdd):
    vcoruns.vco_bench(folder, vdd)


def blocks_bench(folder, vdd):
    mid, reaching, ends = vcoruns.blocks_vco(folder, vdd)
    code = vcoruns.chosen_band(reaching)
    vstart = reaching[code]["vctrl"]
    report("band", code)
    report("vstart_v", vstart)

    found = blockruns.block_benches(folder)
    vcoruns.chain(folder, code, vstart)
    found.update({name: benchrun.figures[name] for name in ("release_delay_ns", "div_delay_ps")})

    # loop of every band that reaches 4.0 GHz, at its own control voltage
    loops, values = [], None
    for band in sorted(reaching):
        vctrl, kvco = reaching[band]["vctrl"], reaching[band]["kvco"]
        gain = blockruns.pump_gain(folder, vctrl, tag=f"_b{band}")
        caps = blockruns.node_caps(folder, band, vctrl, tag=f"_b{band}")
        found["reset_pulse_ps"] = gain["reset_pulse_ps"]
        band_values = model_values(found, gain, caps, vdd)
        if band == code:
            values, skew = band_values, gain["phase_error_signed_ps"]
        params = linear(band_values, kvco)
        bw, pm = loopmodel.crossover_hz(params), loopmodel.phase_margin_deg(params)
        report(f"bw_b{band}_mhz", bw / 1e6)
        report(f"pm_b{band}_deg", pm)
        report(f"f3db_b{band}_mhz", loopmodel.closed_loop_3db_hz(params) / 1e6)
        pole = 1 / (2 * np.pi * band_values["r_dec"] * band_values["c_dec"])
        report(f"dec_pole_b{band}_mhz", pole / 1e6)
        loops.append((bw, pm, pole / bw))
    report("bw_min_mhz", min(entry[0] for entry in loops) / 1e6)
    report("bw_max_mhz", max(entry[0] for entry in loops) / 1e6)
    report("pm_min_deg", min(entry[1] for entry in loops))
    report("dec_pole_ratio_min", min(entry[2] for entry in loops))

    blockruns.spur(folder, vstart, skew, [entry["kvco"] for entry in reaching.values()])
    values.update(monitor_values(blockruns.monitor(folder)))
    lock_times(folder, values, mid, reaching, vdd, ends)


def lock_times(folder, values, mid, reaching, vdd, ends):
    """Worst lock time of the model over 8 start phases and 4 positions of 4.0 GHz within a band step."""
    run = folder / "model"
    image = model.compile_top(run, "lock")
    voltages, table = model.band_table({code: entry["points"] for code, entry in reaching.items()}, vdd,
                                       reference=mid, v_reference=values["v_preset"], ends=ends)
    worst, asserts = None, 0
    for quarter in QUARTERS:
        params = model.write_params(run / f"params_q{quarter}.txt", values, voltages, model.shifted(table, quarter))
        for phase in PHASES:
            trace = model.lock_run(image, params, run, phase, tag=f"q{quarter}")
            asserts += sum(trace["counts"].values())
            locked = measure.lock_time(trace["time"], trace["offset"], trace["release"])
            if worst is None or locked > worst[0]:
                worst = (locked, trace)
    report("lock_time_us", worst[0] * 1e6)
    report("model_assertions", asserts)
    trace = worst[1]
    np.savetxt(folder / "lock_worst.txt", np.column_stack([trace["time"] - trace["release"], trace["offset"],
                                                           trace["vctrl"], trace["lock"], trace["band"]]),
               header="time from release (s), offset (s), vctrl (V), lock, band; generated by scripts/blocks.py")


def loop_bench(folder, vdd, full=False, cycles=70):
    code, points, snapshot, mid = vcoruns.kept_band(folder, vdd)
    vstart, kvco = vcoruns.band_tuning(code, points)
    if full:
        loopruns.full_settle(folder, code, vstart, kvco, cycles, snapshot)
        return

    # the fitted settling run beside the probes and transistor runs of the whole PLL
    _, (probe, v_hold, runs) = benchrun.side_by_side(
        (loopruns.settle, folder, points, vstart), (loopruns.lock_runs, folder, code, vstart, kvco, snapshot))
    offset = loopruns.probe_offset(probe, points)
    report("probe_offset_signed_mhz", offset / 1e6)
    report("probe_offset_mhz", abs(offset) / 1e6)
    ref = loopruns.lock_figures(runs)
    t_tr, dv_tr, start, stop = loopruns.step_response(runs, ref)

    # Model from the same start, with this corner's block parameters, over
    # the transistor runs' reference edges. The divider's delays come from
    # the whole PLL's own runs.
    found = blockruns.filter_values(folder)
    found.update(blockruns.preset_values(folder))
    gain = blockruns.pump_gain(folder, v_hold)
    caps = blockruns.node_caps(folder, code, v_hold)
    found["reset_pulse_ps"] = gain["reset_pulse_ps"]
    found["release_delay_ns"] = benchrun.figures["release_delay_tr_ns"]
    found["div_delay_ps"] = loopruns.divider_delay(runs) * 1e12
    report("div_delay_tr_ps", found["div_delay_ps"])
    values = model_values(found, gain, caps, vdd)
    values.update(monitor_values(blockruns.monitor(folder)))
    voltages, table = model.band_table({code: points}, vdd, reference=mid,
                                       v_reference=values["v_preset"])
    run = folder / "model"
    image = model.compile_top(run, "step")
    params = model.write_params(run / "params.txt", values, voltages, table)
    v_model = measure.vctrl_at([(v, f) for v, f in sorted(points)], TARGET)
    traces = {}
    for tag, step in (("plain", 0.0), ("stepped", loopruns.STEP * 1e12)):
        traces[tag] = model.step_run(image, params, run, code, v_model, step, loopruns.STEP_AT,
                                     loopruns.CYCLES + 1, tag=f"_{tag}")
    t_model, v_stepped, _ = traces["stepped"]
    dv_model = measure.difference(t_model, v_stepped, traces["plain"][0], traces["plain"][1])
    model_start = model.FIRST_EDGE + loopruns.STEP_AT * T_REF - loopruns.STEP - 0.5e-9

    # The response is read at the middle of each reference cycle, between pump
    # pulses. Every edge of the stepped run comes 50 ps early, so stepped less
    # plain also holds each cycle's switching spike shifted by 50 ps, which the
    # matched pump of the model does not have.
    samples = 0.5e-9 + T_REF / 2 + T_REF * np.arange(8)
    response = np.interp(samples, t_tr - start, dv_tr)
    report("model_error_pct", measure.model_error_pct(samples, response, t_model - model_start, dv_model,
                                                      samples[0], samples[-1]))
    report("model_error_waveform_pct", measure.model_error_pct(t_tr - start, dv_tr, t_model - model_start,
                                                               dv_model, 0.0, stop - start))
    report("step_peak_mv", float(np.max(np.abs(response))) * 1e3)
    np.savetxt(folder / "step_response.txt", np.column_stack([t_tr - start, dv_tr]))
    np.savetxt(folder / "step_model.txt", np.column_stack([t_model - model_start, dv_model]))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="the vco, blocks, noise and loop benches at one corner")
    parser.add_argument("bench", choices=("vco", "blocks", "noise", "loop"))
    parser.add_argument("--full", action="store_true", help="loop: the settling run on transistors alone")
    parser.add_argument("--cycles", type=int, default=70, help="reference cycles of the --full run")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS), help="by hand only")
    parser.add_argument("--dir", help="run folder (by hand)")
    args = parser.parse_args()
    if spicerun.by_hand():
        os.environ["SIGNOFF_CORNER"] = args.corner
        folder = Path(args.dir or ROOT / "build" / "hand" / args.bench / args.corner)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.corner_vdd()

    if args.bench == "vco":
        vco_bench(folder, vdd)
    elif args.bench == "blocks":
        blocks_bench(folder, vdd)
    elif args.bench == "noise":
        noiseruns.noise_bench(folder, vdd)
    else:
        loop_bench(folder, vdd, args.full, args.cycles)
    benchrun.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.SpiceError, model.ModelError) as error:
        sys.exit(f"blocks.py: {error}")
