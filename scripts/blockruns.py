# ============================================================================
# blockruns.py      pump, filter, bias and vctrl-node benches
# ============================================================================
"""Block benches that give the model its pump, filter and node parameters."""

import measure
import spicerun
from benchrun import report, simulate

F_REF = 125e6

BLOCK_FIGURES = {
    "bias":        ("i_cp_ua", "i_vco_ua", "i_cml_ua", "i_buf_ua", "startup_us", "startup_en_us",
                    "ibias_core_ua", "gm_over_id_ratio", "i_off_na"),
    "pump_preset": ("preset_vctrl_v", "preset_hold_mv", "preset_settle_ns", "preset_idle_ua",
                    "icp_up_ua", "icp_dn_ua"),
    "lpf_ac":      ("r1_kohm", "c1_pf", "c2_pf"),
}


def _figures(log, deck, names):
    values = spicerun.values(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"bench {deck} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def block_benches(folder):
    """Bias, preset and filter figures; returns them."""
    found = {}
    for deck, names in BLOCK_FIGURES.items():
        for name, value in _figures(simulate(deck, folder / deck), deck, names).items():
            report(name, value)
            found[name] = value
    icp = (abs(found["icp_up_ua"]) + abs(found["icp_dn_ua"])) / 2
    report("icp_ua", icp)
    report("icp_r_v", icp * 1e-6 * found["r1_kohm"] * 1e3)
    return found


def pump_gain(folder, vctrl, tag=""):
    """Charge per cycle per unit offset near lock and the signed static phase error at vctrl."""
    names = ("cp_gain_ua", "cp_gain_ratio", "phase_error_signed_ps", "reset_pulse_ps")
    log = simulate("pfdcp_gain", folder / f"pfdcp{tag}", dict(vctrl=vctrl), kind="pfdcp")
    found = _figures(log, "pfdcp_gain", names)
    for name, value in found.items():
        report(f"{name}{tag}", value)
    return found


def preset_values(folder):
    """Preset point and settling time of the pump preset bench."""
    names = ("preset_vctrl_v", "preset_settle_ns")
    return _figures(simulate("pump_preset", folder / "pump_preset"), "pump_preset", names)


def filter_values(folder):
    """R1, C1 and C2 of the filter at this corner."""
    names = BLOCK_FIGURES["lpf_ac"]
    return _figures(simulate("lpf_ac", folder / "lpf_ac"), "lpf_ac", names)


def node_caps(folder, code, vctrl, tag=""):
    """Capacitance of the pump side and of the VCO side of vctrl, and the decoupling resistor."""
    names = ("c_pump_pf", "c_vco_pf", "r_dec_ohm")
    log = simulate("vctrl_node", folder / f"vctrl_node{tag}", dict(code=code, vctrl=vctrl), kind="vctrl_node")
    found = _figures(log, "vctrl_node", names)
    for name, value in found.items():
        report(f"{name}{tag}", value)
    return found


def monitor(folder):
    """Thresholds and input time constants of the window monitor at this corner's supply, for the model."""
    names = ("th_high_v", "th_high_fall_v", "th_low_v", "th_low_rise_v", "tau_high_ns", "tau_low_ns")
    found = _figures(simulate("vmon", folder / "vmon"), "vmon", names)
    for name, value in found.items():
        report(f"vmon_{name}", value)
    return found


def spur(folder, vctrl, skew_ps, kvcos):
    """Reference sideband of the pump's ripple at zero net charge, with the largest Kvco."""
    run = folder / "spur"
    simulate("spur", run, dict(vctrl=vctrl, tskew=skew_ps * 1e-12))
    wave = measure.read_wrdata(run / "spur.txt")
    t = wave["time"]
    stop = t[-1]
    start = stop - 2 / F_REF
    inside = (t >= start) & (t <= stop)
    report("ripple_ref_mv", float(wave["v(vctrl)"][inside].max() - wave["v(vctrl)"][inside].min()) * 1e3)
    worst = max(abs(kvco) for kvco in kvcos)
    report("spur_dbc", measure.spur_dbc(t, wave["v(vctrl)"], F_REF, worst, start, stop))
