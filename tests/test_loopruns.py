# ============================================================================
# test_loopruns.py      known-answer tests of the continued loop runs
# ============================================================================

import numpy as np
import pytest

import loopruns
from measure import MeasureError

NS = 1e-9


def run(times, offset=0.0):
    times = np.asarray(times, dtype=float)
    return {"time": times, "v(vctrl)": 0.5 + 1e6 * times + offset, "v(q3)": np.sin(times / NS)}


# -- Joined runs --------------------------------------------------------------

def test_joined_takes_the_source_up_to_the_continuation():
    # the source runs 0 to 10 ns, the continuation from its 6 ns point on a grid of its own
    source = run(np.arange(11) * NS)
    later = run(np.array([6, 6.5, 8, 12]) * NS)
    whole = loopruns.joined(source, later)
    assert whole["time"] == pytest.approx(np.array([0, 1, 2, 3, 4, 5, 6, 6.5, 8, 12]) * NS)
    assert whole["v(vctrl)"] == pytest.approx(0.5 + 1e6 * whole["time"])
    assert whole["v(q3)"][-1] == pytest.approx(np.sin(12))
    assert set(whole) == set(source)


def test_joined_continuation_from_the_second_point():
    source = run([0, 1 * NS, 2 * NS])
    later = run([1 * NS, 3 * NS])
    whole = loopruns.joined(source, later)
    assert whole["time"] == pytest.approx([0, 1 * NS, 3 * NS])


JOIN_REFUSED = {
    "off the source's points": (run(np.arange(0, 11) * NS), run([6.5 * NS, 7 * NS, 8 * NS])),
    "before the source": (run(np.arange(2, 11) * NS), run([1 * NS, 3 * NS])),
    "value differs": (run(np.arange(0, 11) * NS), run([6 * NS, 7 * NS], offset=1e-3)),
    "vectors differ": (run(np.arange(0, 11) * NS), {"time": np.array([6 * NS, 7 * NS]),
                                                     "v(vctrl)": np.array([0.506, 0.507])}),
    "no time": ({"v(vctrl)": np.zeros(3)}, {"v(vctrl)": np.zeros(3)}),
    "source not increasing": (run([0, 2 * NS, 1 * NS, 3 * NS]), run([2 * NS, 4 * NS])),
    "continuation too short": (run(np.arange(0, 11) * NS), run([6 * NS])),
}


@pytest.mark.parametrize("case", JOIN_REFUSED)
def test_joined_refused(case):
    with pytest.raises(MeasureError):
        loopruns.joined(*JOIN_REFUSED[case])


# -- Snapshot choice ----------------------------------------------------------

def test_latest_snapshot_before_an_edge():
    # snapshots 4, 5, 6 and 7 ns after the end of the lead
    lead = loopruns.LEAD
    assert loopruns.latest_snapshot(lead + 7.65 * NS - 40e-12) == 3
    assert loopruns.latest_snapshot(lead + 7.05 * NS) == 2
    assert loopruns.latest_snapshot(lead + 4.1 * NS) == 0
    assert loopruns.latest_snapshot(lead + 22 * NS) == 3


def test_latest_snapshot_refused_before_the_first():
    with pytest.raises(MeasureError):
        loopruns.latest_snapshot(loopruns.LEAD + 4.05 * NS)


# -- Probe against the sweep --------------------------------------------------

# 100 MHz/V through 4.0 GHz at 0.50 V, then 50 MHz/V above 0.60 V
CURVE = [(0.35, 3.985e9), (0.50, 4.000e9), (0.60, 4.010e9), (0.80, 4.020e9)]


def test_probe_offset_at_the_read_vctrl():
    found = loopruns.Probe(4.0012e9, 0.51, None)
    assert loopruns.probe_offset(found, CURVE) == pytest.approx(0.2e6, abs=1)
    assert loopruns.probe_offset(found, CURVE[::-1]) == pytest.approx(0.2e6, abs=1)
    assert loopruns.probe_offset(loopruns.Probe(4.0148e9, 0.70, None), CURVE) == pytest.approx(-0.2e6, abs=1)


@pytest.mark.parametrize("found, curve", [
    (loopruns.Probe(4.0e9, 0.90, None), CURVE),
    (loopruns.Probe(4.0e9, 0.30, None), CURVE),
    (loopruns.Probe(float("nan"), 0.50, None), CURVE),
    (loopruns.Probe(4.0e9, 0.50, None), CURVE[:1]),
    (loopruns.Probe(4.0e9, 0.50, None), [(0.35, 3.985e9), (0.50, float("nan"))]),
])
def test_probe_offset_refused(found, curve):
    with pytest.raises(MeasureError):
        loopruns.probe_offset(found, curve)


def chirp_probe():
    # 4.002 GHz for the first 10 ns, then 3.999 GHz, vctrl at 0.60 then 0.61 V
    t = np.arange(0, 16 * NS, 2e-12)
    f = np.where(t < 10 * NS, 4.002e9, 3.999e9)
    phase = 2 * np.pi * np.cumsum(f) * 2e-12
    return {"time": t, "vdiff": np.sin(phase), "v(vctrl)": np.where(t < 10 * NS, 0.60, 0.61)}


def test_reading_early_and_late_windows():
    wave = chirp_probe()
    early = loopruns.reading(wave, (5 * NS, 8 * NS))
    late = loopruns.reading(wave, (13 * NS, 16 * NS))
    assert early.frequency == pytest.approx(4.002e9, abs=0.05e6)
    assert late.frequency == pytest.approx(3.999e9, abs=0.05e6)
    assert (early.vctrl, late.vctrl) == pytest.approx((0.60, 0.61), abs=1e-6)


@pytest.mark.parametrize("window", [(13 * NS, 17 * NS), (-1 * NS, 2 * NS), (8 * NS, 5 * NS)])
def test_reading_refused_outside_the_run(window):
    with pytest.raises(MeasureError):
        loopruns.reading(chirp_probe(), window)


def test_hold_level_from_the_read_vctrl():
    # 0.4 MHz high at 0.5087 V with 100 MHz/V: 4.0 GHz at 0.5047 V
    assert loopruns.hold_level(loopruns.Probe(4.0004e9, 0.5087, None), 100e6) == pytest.approx(0.5047, abs=1e-9)
    assert loopruns.hold_level(loopruns.Probe(3.9996e9, 0.5087, None), 200e6) == pytest.approx(0.5107, abs=1e-9)


@pytest.mark.parametrize("frequency, vctrl, kvco", [(4.0e9, 0.5, 0.0), (4.0e9, 0.5, -100e6),
                                                    (float("nan"), 0.5, 100e6), (4.0e9, None, 100e6)])
def test_hold_level_refused(frequency, vctrl, kvco):
    with pytest.raises(MeasureError):
        loopruns.hold_level(loopruns.Probe(frequency, vctrl, None), kvco)


# -- Figures of the transistor runs -------------------------------------------

import benchrun  # noqa: E402

PS = 1e-12
FIRST = 15.6 * NS
T_REF = 8 * NS


def square(t, rises, width, level=1.2, edge=40 * PS):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge, 0.0), (rise + edge, level), (rise + width - edge, level), (rise + width + edge, 0.0)]
    corners.append((t[-1] + 1, 0.0))
    times, values = zip(*corners)
    return np.interp(t, times, values)


def transistor_runs(extra_q3=None, step_sign=+1):
    # 11 reference edges from FIRST, q3 1 to 11 ps early, 2 mV of 8 GHz kickback,
    # 9 mW in the runs' window and 14 mW before it, stepped vctrl 3 mV off from the third edge
    t = np.arange(0, FIRST + 10 * T_REF + 0.2 * NS, 5 * PS)
    ref = FIRST + T_REF * np.arange(11)
    q3 = ref - (1 + np.arange(11)) * PS
    if extra_q3 is not None:
        q3 = np.sort(np.append(q3, extra_q3))
    vctrl = 0.5 + 1e-3 * np.sin(2 * np.pi * 8e9 * t)
    plain = {"time": t, "v(ref)": square(t, ref, T_REF / 2), "v(q3)": square(t, q3, 2 * NS),
             "v(vctrl)": vctrl, "pll_mw": np.where(t < FIRST - 1 * NS, 14.0, 9.0)}
    stepped = dict(plain, **{"v(vctrl)": vctrl + step_sign * 3e-3 * (t > ref[2])})
    return {"plain": plain, "stepped": stepped}


def test_lock_figures_known_runs():
    ref = loopruns.lock_figures(transistor_runs())
    assert len(ref) == 11 and ref[0] == pytest.approx(FIRST, abs=0.01 * PS)
    found = benchrun.figures
    assert found["count_error"] == 0
    assert found["drift_ps"] == pytest.approx(10.0, abs=0.01)
    assert found["offset_first_ps"] == pytest.approx(-1.0, abs=0.01)
    assert found["power_mw"] == pytest.approx(9.0, abs=1e-6)
    assert found["ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert found["correction_sign"] == 1


def test_lock_figures_slip_and_wrong_sign():
    loopruns.lock_figures(transistor_runs(extra_q3=FIRST + 4.5 * T_REF, step_sign=-1))
    assert benchrun.figures["count_error"] == 1
    assert benchrun.figures["correction_sign"] == -1


def test_lock_figures_refuse_a_run_of_other_length():
    runs = transistor_runs()
    for run in runs.values():
        keep = run["time"] < FIRST + 9 * T_REF + 0.5 * NS
        for name in run:
            run[name] = run[name][keep]
    with pytest.raises(MeasureError):
        loopruns.lock_figures(runs)


# -- Divider delay ------------------------------------------------------------

def _edges(rises, t, period):
    """A square wave rising at the given times, high for half a period."""
    wave = -np.ones_like(t)
    for rise in rises:
        wave[(t >= rise) & (t < rise + period / 2)] = 1.0
    return wave


def test_divider_delay_traces_each_stage_back(monkeypatch):
    monkeypatch.setattr(loopruns.spicerun, "corner_vdd", lambda: 1.2)
    t = np.arange(0, 20 * NS, 1e-12)
    vco = np.arange(0.1, 20, 0.25) * NS
    div2 = vco[::2] + 0.03 * NS
    div4 = div2[::2] + 0.04 * NS
    clk = div4 + 0.2 * NS
    q3 = np.array([clk[3], clk[11]]) + 0.15 * NS
    plain = {"time": t, "vdiff": _edges(vco, t, 0.25 * NS), "div2": _edges(div2, t, 0.5 * NS),
             "div4": _edges(div4, t, 1.0 * NS), "v(xpll.xdiv.clk)": 0.6 + 0.6 * _edges(clk, t, 1.0 * NS),
             "v(q3)": 0.6 + 0.6 * _edges(q3, t, 4.0 * NS)}
    assert loopruns.divider_delay({"plain": plain}) == pytest.approx(0.42 * NS, abs=2e-12)


def test_divider_delay_needs_a_q3_rise(monkeypatch):
    monkeypatch.setattr(loopruns.spicerun, "corner_vdd", lambda: 1.2)
    t = np.arange(0, 2 * NS, 1e-12)
    flat = np.zeros_like(t)
    plain = {"time": t, "vdiff": flat, "div2": flat, "div4": flat, "v(xpll.xdiv.clk)": flat, "v(q3)": flat}
    with pytest.raises(MeasureError):
        loopruns.divider_delay({"plain": plain})
