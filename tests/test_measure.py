# ============================================================================
# test_measure.py      known-answer tests of the measurement library
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
GHZ = 1e9


def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    times = np.cumsum(rng.uniform(0.5 * step, 1.5 * step, int(2 * stop / step)))
    return np.concatenate(([0.0], times[times < stop], [stop]))


def sine(t, frequency, middle=0.6, amplitude=0.5):
    return middle + amplitude * np.sin(2 * np.pi * frequency * t)


def bands_from(rows):
    """Band records from (f_low_v, f_mid, f_high_v) rows in GHz."""
    return [dict(f_low_v=low * GHZ, f_mid=mid * GHZ, f_high_v=high * GHZ) for low, mid, high in rows]


# -- Waveform files -----------------------------------------------------------

def test_read_wrdata_ngspice_file():
    # ngspice output, pulse 0 to 1.2 V with 60 ps edges, 20 ps delay, 190 ps top, 0.5 ns period
    data = measure.read_wrdata(CASES / "wrdata_pulse.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert len(data["time"]) == len(data["v(out)"]) == 90
    rises = measure.crossings(data["time"], data["v(in)"], 0.6, "rise")
    falls = measure.crossings(data["time"], data["v(in)"], 0.6, "fall")
    assert rises == pytest.approx([50 * PS, 550 * PS], abs=1e-3 * PS)
    assert falls == pytest.approx([300 * PS, 800 * PS], abs=1e-3 * PS)


HEADER = " time            v(outp)         v(outn)\n"
ROW = " 1.00000000e-12  6.00000000e-01  6.00000000e-01\n"
GARBLED = {
    "short row": HEADER + ROW + " 2.00000000e-12  6.00000000e-01\n",
    "long row": HEADER + ROW + " 2.0e-12 0.6 0.6 0.6\n",
    "word in row": HEADER + ROW + " 2.00000000e-12  6.00000000e-01  Error\n",
    "nan in row": HEADER + ROW + " 2.00000000e-12  nan  6.00000000e-01\n",
    "no header": " 0.00000000e+00  5.00000000e-01  7.00000000e-01\n" + ROW,
    "header only": HEADER,
    "repeated name": " time v(outp) v(outp)\n" + ROW,
    "empty": "",
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_wrdata_garbled(tmp_path, case):
    path = tmp_path / "wave.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


# -- Edges and frequency ------------------------------------------------------

def test_crossings_rise_and_fall():
    t = np.arange(-100, 2600) * PS
    v = sine(t, 1 * GHZ)
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([0, 1 * NS, 2 * NS], abs=1e-3 * PS)
    falls = [0.5 * NS, 1.5 * NS, 2.5 * NS]
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx(falls, abs=1e-3 * PS)


def test_crossings_unknown_edge():
    t = np.arange(100) * PS
    with pytest.raises(MeasureError):
        measure.crossings(t, sine(t, 4 * GHZ), 0.6, "rising")


def test_frequency_uneven_sine():
    t = uneven_time(5 * NS, 5 * PS, seed=1)
    found = measure.frequency(t, sine(t, 4 * GHZ), 0.6, 0.5 * NS, 4.5 * NS)
    assert found == pytest.approx(4 * GHZ, rel=1e-4)


def test_frequency_too_few_crossings():
    t = uneven_time(5 * NS, 5 * PS, seed=1)
    with pytest.raises(MeasureError):
        measure.frequency(t, sine(t, 4 * GHZ), 0.6, 1.1 * NS, 1.6 * NS)


def test_window_frequencies_step():
    # phase-continuous step from 3.9 to 4.1 GHz at 5 ns
    t = uneven_time(10 * NS, 5 * PS, seed=2)
    phase = np.where(t < 5 * NS, 3.9 * GHZ * t, 3.9 * GHZ * 5 * NS + 4.1 * GHZ * (t - 5 * NS))
    v = 0.6 + 0.5 * np.sin(2 * np.pi * phase)
    found = measure.window_frequencies(t, v, 0.6, [(0.2 * NS, 4.8 * NS), (5.2 * NS, 9.8 * NS)])
    assert found == pytest.approx([3.9 * GHZ, 4.1 * GHZ], rel=1e-4)
    with pytest.raises(MeasureError):
        measure.window_frequencies(t, v, 0.6, [])


def test_duty_cycle_thirty_percent():
    # 2 ns period, 60 ps edges, 30 % high at the 0.6 V level
    period, edge = 2 * NS, 60 * PS
    corners = []
    for k in range(6):
        rise, fall = k * period, (k + 0.3) * period
        corners += [(rise, 0), (rise + edge, 1.2), (fall, 1.2), (fall + edge, 0)]
    corner_t, corner_v = np.array(corners).T
    t = uneven_time(11 * NS, 5 * PS, seed=3)
    v = np.interp(t, corner_t, corner_v)
    assert measure.duty_cycle(t, v, 0.6, 0.7 * NS, 10.9 * NS) == pytest.approx(30.0, abs=1e-6)


def test_average_sine_and_ramp():
    t = uneven_time(4 * NS, 5 * PS, seed=4)
    assert measure.average(t, sine(t, 4 * GHZ, 0.3, 0.2), 1 * NS, 3 * NS) == pytest.approx(0.3, abs=1e-4)
    ramp = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert measure.average(ramp, 2 * ramp, 0.5, 2.5) == pytest.approx(3.0, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.average(ramp, ramp, 0.5, 4.5)


# -- Phase and lock -----------------------------------------------------------

REF = np.arange(20) * 8 * NS + 1 * NS


@pytest.mark.parametrize("offset", [37 * PS, -37 * PS])
def test_edge_offsets_lag_and_lead(offset):
    assert measure.edge_offsets(REF, REF + offset) == pytest.approx(np.full(20, offset), abs=1e-6 * PS)


def test_edge_offsets_missing_feedback_edge():
    fb = np.delete(REF + 37 * PS, 7)
    assert measure.edge_offsets(REF, fb) == pytest.approx(np.full(19, 37 * PS), abs=1e-6 * PS)


def test_edge_offsets_too_few_pairs():
    with pytest.raises(MeasureError):
        measure.edge_offsets(REF, REF[:9] + 37 * PS)
    with pytest.raises(MeasureError):
        measure.edge_offsets(REF, np.array([500 * NS]))


def test_wander_last_eight():
    # the two early offsets would dominate if they were counted
    offsets = np.array([500, -500, 10, 11, 12, 13, 14, 15, 16, 30]) * PS
    assert measure.wander(offsets) == pytest.approx(14.875 * PS, abs=1e-9 * PS)
    assert measure.wander(offsets[::-1][:8]) == pytest.approx(14.875 * PS, abs=1e-9 * PS)
    with pytest.raises(MeasureError):
        measure.wander(offsets[:7])
    with pytest.raises(MeasureError):
        measure.wander(offsets, last=0)


def test_count_error_both_orders():
    ref = np.arange(10) * 8 * NS + 1 * NS
    fb = np.arange(11) * (80 * NS / 11) + 0.5 * NS
    assert measure.count_error(ref, fb, 0, 80 * NS) == 1
    assert measure.count_error(fb, ref, 0, 80 * NS) == -1


def test_count_error_stop_excluded():
    ref = np.arange(10) * 8 * NS
    assert measure.count_error(ref, np.append(ref, 80 * NS), 0, 80 * NS) == 0
    assert measure.count_error(ref, np.append(ref, 79.9 * NS), 0, 80 * NS) == 1
    assert measure.count_error(np.append(ref, 80 * NS), ref, 0, 80 * NS) == 0


def correction_runs():
    t_plain = uneven_time(200 * NS, 0.5 * NS, seed=5)
    t_stepped = uneven_time(200 * NS, 0.5 * NS, seed=6)
    v_plain = 0.575 + 0.002 * np.sin(2 * np.pi * t_plain / (8 * NS))
    v_stepped = 0.575 + 0.002 * np.sin(2 * np.pi * t_stepped / (8 * NS))
    settle = np.clip(t_stepped - 100 * NS, 0, None)
    v_stepped += 0.01 * (1 - np.exp(-settle / (20 * NS)))
    return t_stepped, v_stepped, t_plain, v_plain


def test_correction_sign_both_orders():
    t_stepped, v_stepped, t_plain, v_plain = correction_runs()
    assert measure.correction_sign(t_stepped, v_stepped, t_plain, v_plain, 120 * NS, 200 * NS, +1) == 1
    assert measure.correction_sign(t_stepped, v_stepped, t_plain, v_plain, 120 * NS, 200 * NS, -1) == -1
    assert measure.correction_sign(t_plain, v_plain, t_stepped, v_stepped, 120 * NS, 200 * NS, +1) == -1


def test_correction_sign_refuses():
    t_stepped, v_stepped, t_plain, v_plain = correction_runs()
    with pytest.raises(MeasureError):
        measure.correction_sign(t_plain, v_plain, t_plain, v_plain, 120 * NS, 200 * NS, +1)
    with pytest.raises(MeasureError):
        measure.correction_sign(t_stepped, v_stepped, t_plain, v_plain, 120 * NS, 200 * NS, 2)
    with pytest.raises(MeasureError):
        measure.correction_sign(t_stepped, v_stepped, t_plain, v_plain, 120 * NS, 250 * NS, +1)


# -- Band table ---------------------------------------------------------------

# ranges 3.80-3.90, 3.88-3.98 (falling with vctrl), 4.00-4.10, 4.05-4.15 GHz
TABLE = bands_from([(3.80, 3.85, 3.90), (3.98, 3.93, 3.88), (4.00, 4.05, 4.10), (4.05, 4.10, 4.15)])

# overlaps 25 and 150 %, widths 1.25, 1.667 and 2.5 steps
ASCENDING = bands_from([(3.90, 3.95, 4.00), (3.98, 4.03, 4.08), (4.02, 4.07, 4.12)])


def test_overlaps_gap_and_overlap():
    assert measure.overlaps_pct(TABLE) == pytest.approx([25.0, -100 * 0.02 / 0.12, 100.0], rel=1e-9)
    assert measure.overlap_min_pct(TABLE) == pytest.approx(-100 * 0.02 / 0.12, rel=1e-9)


def test_band_widths_steps():
    assert measure.band_widths_steps(TABLE) == pytest.approx([1.25, 1.0, 0.1 / 0.085, 2.0], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_first_and_last(order):
    bands = ASCENDING[::order]
    assert measure.overlap_min_pct(bands) == pytest.approx(25.0, rel=1e-9)
    assert measure.width_min_steps(bands) == pytest.approx(1.25, rel=1e-9)


def test_coverage_hole_below_target():
    assert measure.coverage(TABLE, 4.07 * GHZ) == pytest.approx((4.00 * GHZ, 4.15 * GHZ), rel=1e-12)
    assert measure.coverage(TABLE, 3.85 * GHZ) == pytest.approx((3.80 * GHZ, 3.98 * GHZ), rel=1e-12)
    with pytest.raises(MeasureError):
        measure.coverage(TABLE, 3.99 * GHZ)


def test_band_table_refused():
    with pytest.raises(MeasureError):
        measure.overlaps_pct(TABLE[:1])
    with pytest.raises(MeasureError):
        measure.coverage([dict(f_low_v=3.9 * GHZ, f_high_v=4.1 * GHZ)])
    with pytest.raises(MeasureError):
        measure.band_widths_steps(bands_from([(3.9, float("nan"), 4.0), (4.0, 4.05, 4.1)]))
    with pytest.raises(MeasureError):
        measure.overlaps_pct(bands_from([(3.9, 4.0, 4.1), (3.9, 4.0, 4.1)]))


# -- Tuning curve -------------------------------------------------------------

VCTRL = np.linspace(0.35, 0.80, 451)
CROSSING = 0.5 + 0.2 * np.arctanh(0.5)


def tanh_band(sign):
    """Band through 4.0 GHz at CROSSING with slope sign * 375 MHz/V there."""
    return list(zip(VCTRL, 3.95 * GHZ + 0.1 * GHZ * np.tanh(sign * (VCTRL - 0.5) / 0.2)))


@pytest.mark.parametrize("sign", [1, -1])
def test_kvco_tanh(sign):
    # falling curve mirrored about 0.5 V
    crossing = 0.5 + sign * (CROSSING - 0.5)
    slope = sign * 0.1 * GHZ / 0.2 * (1 - 0.5**2)
    assert measure.kvco_at(tanh_band(sign)) == pytest.approx(slope, rel=1e-2)
    assert measure.vctrl_at(tanh_band(sign), 4.0 * GHZ) == pytest.approx(crossing, abs=1e-5)


def test_kvco_band_misses():
    points = list(zip(VCTRL, 3.7 * GHZ + 0.4 * GHZ * (VCTRL - 0.35)))
    assert measure.kvco_at(points) is None
    assert measure.vctrl_at(points) is None


def test_kvco_refused():
    peaked = list(zip(VCTRL, 4.1 * GHZ - 2 * GHZ * (VCTRL - 0.575) ** 2))
    with pytest.raises(MeasureError):
        measure.kvco_at(peaked)
    with pytest.raises(MeasureError):
        measure.kvco_at(tanh_band(1)[::-1])
    with pytest.raises(MeasureError):
        measure.kvco_at(tanh_band(1)[:1])


# -- Oscillator swing ---------------------------------------------------------

def ringing(tau, amplitude=0.37, stop=4 * NS, frequency=4.0 * GHZ):
    """Differential tank voltage that rings down with time constant tau (None: a sustained tone)."""
    t = np.arange(0, stop, 2 * PS)
    envelope = amplitude * (np.exp(-t / tau) if tau else np.ones_like(t))
    return t, envelope * np.sin(2 * np.pi * frequency * t + 0.4)


def test_swing_of_a_sustained_tone():
    t, v = ringing(None, amplitude=0.5)
    first, second, rate = measure.swing(t, v, 1 * NS, 3 * NS)
    assert first == pytest.approx(0.5, rel=2e-3)
    assert second == pytest.approx(0.5, rel=2e-3)
    assert abs(rate) < 1e6
    assert measure.dead_swing(first, second, rate) is None


def test_swing_of_a_ringing_tank():
    # rings down from 0.37 V with a 16 ns time constant, as code 31 at ss and -40 C
    t, v = ringing(16 * NS)
    first, second, rate = measure.swing(t, v, 1.6 * NS, 2.9 * NS)
    assert rate == pytest.approx(-1 / (16 * NS), rel=0.1)
    assert second < first
    assert "falling" in measure.dead_swing(first, second, rate)


def test_ringing_and_tone_of_one_frequency_differ_only_in_swing():
    t, dead = ringing(16 * NS)
    _, alive = ringing(None)
    assert measure.frequency(t, dead, 0.0, 1 * NS, 3 * NS) == pytest.approx(
        measure.frequency(t, alive, 0.0, 1 * NS, 3 * NS), rel=1e-4)
    assert measure.dead_swing(*measure.swing(t, dead, 1 * NS, 3 * NS)) is not None
    assert measure.dead_swing(*measure.swing(t, alive, 1 * NS, 3 * NS)) is None


def test_growing_swing_is_alive():
    t, v = ringing(-16 * NS, amplitude=0.3)
    first, second, rate = measure.swing(t, v, 1 * NS, 3 * NS)
    assert rate == pytest.approx(1 / (16 * NS), rel=0.1)
    assert measure.dead_swing(first, second, rate) is None


@pytest.mark.parametrize("first, second", [(0.20, 0.60), (0.60, 0.20)])
def test_small_swing_in_either_half_is_dead(first, second):
    assert "under" in measure.dead_swing(first, second, 0.0)


def test_swing_refuses_bad_input():
    t, v = ringing(None)
    with pytest.raises(MeasureError):
        measure.swing(t, v, 3 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        measure.swing(t, v[:-1], 1 * NS, 3 * NS)
    with pytest.raises(MeasureError):
        measure.swing(t, np.where(t > 2 * NS, np.nan, v), 1 * NS, 3 * NS)
    with pytest.raises(MeasureError):
        measure.swing(t[::200], v[::200], 1 * NS, 1.5 * NS)


# -- Start-up margin ----------------------------------------------------------

def tank_admittance(conductance, henry=1.0e-9, farad=1.6e-12, start=3.0 * GHZ, stop=5.0 * GHZ):
    """Admittance of a parallel tank with a net conductance, on a frequency grid."""
    f = np.linspace(start, stop, 401)
    omega = 2 * np.pi * f
    return f, conductance * np.ones_like(f), omega * farad - 1 / (omega * henry)


@pytest.mark.parametrize("conductance", [-2e-3, 3e-3])
def test_resonance_of_a_parallel_tank(conductance):
    f, g, b = tank_admittance(conductance)
    f0, g0 = measure.resonance(f, g, b)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(1.0e-9 * 1.6e-12)), rel=1e-4)
    assert g0 == pytest.approx(conductance)


def test_resonance_reads_the_conductance_there():
    f, _, b = tank_admittance(0.0)
    g = (f - 3.0 * GHZ) * 1e-12
    f0, g0 = measure.resonance(f, g, b)
    assert g0 == pytest.approx((f0 - 3.0 * GHZ) * 1e-12, rel=1e-3)


def test_resonance_takes_the_rising_crossing():
    f, g, b = tank_admittance(1e-3)
    with pytest.raises(MeasureError):
        measure.resonance(f, g, -b)


@pytest.mark.parametrize("case", ["above", "short", "nan"])
def test_resonance_refuses_bad_input(case):
    f, g, b = tank_admittance(1e-3, start=4.5 * GHZ)
    if case == "short":
        g = g[:-1]
    if case == "nan":
        b = np.where(f > 4.8 * GHZ, np.nan, b)
    with pytest.raises(MeasureError):
        measure.resonance(f, g, b)


def test_start_margin_of_known_conductances():
    # coil and bank 4 mS, whole oscillator -4 mS: the core gives 8 mS, twice the loss
    assert measure.start_margin(4e-3, -4e-3) == pytest.approx(2.0)
    assert measure.start_margin(5e-3, 2.5e-3) == pytest.approx(0.5)
    assert measure.start_margin(2.5e-3, 5e-3) == pytest.approx(-1.0)


@pytest.mark.parametrize("g_tank, g_net", [(None, 1e-3), ("", 1e-3), (4e-3, float("nan")), (0.0, -1e-3),
                                           (-2e-3, -4e-3)])
def test_start_margin_refuses(g_tank, g_net):
    with pytest.raises(MeasureError):
        measure.start_margin(g_tank, g_net)


# -- Input checks -------------------------------------------------------------

T = np.arange(10) * PS
V = np.linspace(0, 1.2, 10)
BAD_WAVEFORMS = {
    "too short": (T[:1], V[:1]),
    "empty": (T[:0], V[:0]),
    "missing": (None, V),
    "nan": (T, np.where(np.arange(10) == 4, np.nan, V)),
    "time repeats": (np.where(np.arange(10) == 4, T[3], T), V),
    "lengths differ": (T, V[:-1]),
}


@pytest.mark.parametrize("case", BAD_WAVEFORMS)
def test_bad_waveform_refused(case):
    t, v = BAD_WAVEFORMS[case]
    assert issubclass(MeasureError, ValueError)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.6, "rise")
    with pytest.raises(MeasureError):
        measure.average(t, v, 1 * PS, 5 * PS)
