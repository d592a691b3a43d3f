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
    # snapshots at 12, 13, 14 and 15 ns with the 8 ns lead
    assert loopruns.latest_snapshot(15.65 * NS - 40e-12) == 3
    assert loopruns.latest_snapshot(15.05 * NS) == 2
    assert loopruns.latest_snapshot(12.1 * NS) == 0
    assert loopruns.latest_snapshot(30 * NS) == 3


def test_latest_snapshot_refused_before_the_first():
    with pytest.raises(MeasureError):
        loopruns.latest_snapshot(12.05 * NS)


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


def test_hold_level_from_the_read_vctrl():
    # 0.4 MHz high at 0.5087 V with 100 MHz/V: 4.0 GHz at 0.5047 V
    assert loopruns.hold_level(loopruns.Probe(4.0004e9, 0.5087, None), 100e6) == pytest.approx(0.5047, abs=1e-9)
    assert loopruns.hold_level(loopruns.Probe(3.9996e9, 0.5087, None), 200e6) == pytest.approx(0.5107, abs=1e-9)


@pytest.mark.parametrize("frequency, vctrl, kvco", [(4.0e9, 0.5, 0.0), (4.0e9, 0.5, -100e6),
                                                    (float("nan"), 0.5, 100e6), (4.0e9, None, 100e6)])
def test_hold_level_refused(frequency, vctrl, kvco):
    with pytest.raises(MeasureError):
        loopruns.hold_level(loopruns.Probe(frequency, vctrl, None), kvco)
