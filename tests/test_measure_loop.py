# ============================================================================
# test_measure_loop.py      known-answer tests of the loop measurements
# ============================================================================

import numpy as np
import pytest

import measure
from measure import MeasureError

PS = 1e-12
NS = 1e-9
MV = 1e-3
F_REF = 125e6


def uneven_time(start, stop, step, seed):
    rng = np.random.default_rng(seed)
    times = start + np.cumsum(rng.uniform(0.5 * step, 1.5 * step, int(2 * (stop - start) / step)))
    return np.concatenate(([start], times[times < stop], [stop]))


# -- Lock time ----------------------------------------------------------------

# Cycles every 8 ns from 1 ns and release at 100 ns. The offset settles to 12 ps,
# last leaving the 10 ps band with the 11 ps excursion at cycle 17.
CYCLES = np.arange(40) * 8 * NS + 1 * NS
RELEASE = 100 * NS
SETTLING = np.array([150, -80, 40, -12, 11, -9, 3, 2, 1, 0]) * PS
OFFSETS = 12 * PS + np.concatenate((np.full(13, 200 * PS), SETTLING, np.zeros(17)))


def test_lock_time_known_cycle():
    assert CYCLES[18] == pytest.approx(145 * NS)
    assert measure.lock_time(CYCLES, OFFSETS, RELEASE) == pytest.approx(45 * NS, abs=1e-6 * PS)
    assert measure.lock_time(CYCLES, OFFSETS, RELEASE, tolerance=5 * PS) == pytest.approx(53 * NS, abs=1e-6 * PS)
    assert measure.lock_time(CYCLES, OFFSETS, RELEASE, tolerance=20 * PS) == pytest.approx(29 * NS, abs=1e-6 * PS)


def test_lock_time_sign_and_late_excursion():
    assert measure.lock_time(CYCLES, -OFFSETS, RELEASE) == pytest.approx(45 * NS, abs=1e-6 * PS)
    late = OFFSETS.copy()
    late[30] += 10.5 * PS
    assert measure.lock_time(CYCLES, late, RELEASE) == pytest.approx(CYCLES[31] - RELEASE, abs=1e-6 * PS)


def test_lock_time_already_settled():
    assert measure.lock_time(CYCLES, OFFSETS, 200 * NS) == 0.0
    assert measure.lock_time(CYCLES, np.full(40, 12 * PS), RELEASE) == 0.0


LOCK_REFUSED = {
    "empty": (CYCLES[:0], OFFSETS[:0], RELEASE),
    "lengths differ": (CYCLES, OFFSETS[:-1], RELEASE),
    "nan": (CYCLES, np.where(np.arange(40) == 20, np.nan, OFFSETS), RELEASE),
    "unsorted": (CYCLES[::-1], OFFSETS, RELEASE),
    "release early": (CYCLES, OFFSETS, 0.5 * NS),
    "release late": (CYCLES, OFFSETS, 400 * NS),
    "release missing": (CYCLES, OFFSETS, None),
    "not settled": (CYCLES, np.where(np.arange(40) == 36, 30 * PS, OFFSETS), RELEASE),
    "too short": (CYCLES[:5], OFFSETS[:5], 10 * NS),
}


@pytest.mark.parametrize("case", LOCK_REFUSED)
def test_lock_time_refused(case):
    with pytest.raises(MeasureError):
        measure.lock_time(*LOCK_REFUSED[case])


def test_lock_time_bad_settings():
    with pytest.raises(MeasureError):
        measure.lock_time(CYCLES, OFFSETS, RELEASE, tolerance=0)
    with pytest.raises(MeasureError):
        measure.lock_time(CYCLES, OFFSETS, RELEASE, last=0)


# -- Reference spur -----------------------------------------------------------

def ripple(t, amplitude, phase=0.3):
    # DC level, the f_ref ripple, its second harmonic and an 8 GHz kickback
    return (0.55 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
            + 1 * MV * np.cos(4 * np.pi * F_REF * t) + 0.5 * MV * np.sin(2 * np.pi * 8e9 * t))


@pytest.mark.parametrize("amplitude, expected", [(1 * MV, -67.96), (2 * MV, -61.94), (0.5 * MV, -73.98)])
def test_spur_known_sideband(amplitude, expected):
    # 1 mV at 125 MHz with 100 MHz/V: beta = 8e-4, sideband 20 log10(4e-4)
    t = uneven_time(0, 100 * NS, 5 * PS, seed=11)
    found = measure.spur_dbc(t, ripple(t, amplitude), F_REF, 100e6, 10 * NS, 90 * NS)
    assert found == pytest.approx(expected, abs=0.01)


def test_spur_whole_periods_and_kvco_sign():
    # 10.5 periods in the window, so only the first 10 may count
    t = uneven_time(0, 100 * NS, 5 * PS, seed=12)
    v = ripple(t, 1 * MV)
    assert measure.spur_dbc(t, v, F_REF, 100e6, 3 * NS, 87 * NS) == pytest.approx(-67.96, abs=0.01)
    assert measure.spur_dbc(t, v, F_REF, -100e6, 3 * NS, 87 * NS) == pytest.approx(-67.96, abs=0.01)


def test_spur_refused():
    t = uneven_time(0, 100 * NS, 5 * PS, seed=13)
    v = ripple(t, 1 * MV)
    coarse = np.linspace(0, 100 * NS, 101)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 100e6, 10 * NS, 17 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(coarse, ripple(coarse, 1 * MV), F_REF, 100e6, 10 * NS, 90 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 100e6, 10 * NS, 110 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, F_REF, 0.0, 10 * NS, 90 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, None, 100e6, 10 * NS, 90 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.full(t.size, 0.55), F_REF, 100e6, 10 * NS, 90 * NS)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v[:-1], F_REF, 100e6, 10 * NS, 90 * NS)


# -- Kickback ripple ----------------------------------------------------------

def test_ripple_pp_removes_loop_movement():
    # 40 mV of ramp and a 3 MHz swing under 2 mV peak to peak at 8 GHz
    t = uneven_time(0, 30 * NS, 1 * PS, seed=21)
    slow = 0.5 + 2e6 * t + 10 * MV * np.sin(2 * np.pi * 3e6 * t)
    v = slow + 1 * MV * np.sin(2 * np.pi * 8e9 * t)
    assert measure.ripple_pp(t, v, 5 * NS, 25 * NS, 1 * NS) == pytest.approx(2 * MV, rel=0.01)
    assert measure.ripple_pp(t, slow, 5 * NS, 25 * NS, 1 * NS) < 0.01 * MV


def test_ripple_pp_one_sided_kicks():
    # half-wave kicks of 1.5 mV, whose mean of 0.477 mV must not count
    t = uneven_time(0, 30 * NS, 1 * PS, seed=22)
    v = 0.5 + 1e6 * t + 1.5 * MV * np.clip(np.sin(2 * np.pi * 8e9 * t), 0, None)
    assert measure.ripple_pp(t, v, 5 * NS, 25 * NS, 1 * NS) == pytest.approx(1.5 * MV, rel=0.01)


def test_ripple_pp_refused():
    t = uneven_time(0, 30 * NS, 1 * PS, seed=23)
    v = 0.5 + 1 * MV * np.sin(2 * np.pi * 8e9 * t)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 0.2 * NS, 25 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 5 * NS, 29.8 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 5 * NS, 25 * NS, 0)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 25 * NS, 5 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t[::-1], v, 5 * NS, 25 * NS, 1 * NS)


# -- Model comparison ---------------------------------------------------------

T_TR = uneven_time(0, 100 * NS, 20 * PS, seed=31)
T_MODEL = np.linspace(0, 120 * NS, 4801)


def settling(t, scale=1.0):
    return scale * 10 * MV * (1 - np.exp(-t / (20 * NS)))


def test_model_error_both_orders():
    # a model 5 % high is 5 % of the transistor peak, but 4.76 % of its own
    found = measure.model_error_pct(T_TR, settling(T_TR), T_MODEL, settling(T_MODEL, 1.05), 0, 100 * NS)
    assert found == pytest.approx(5.0, rel=1e-3)
    found = measure.model_error_pct(T_MODEL, settling(T_MODEL, 1.05), T_TR, settling(T_TR), 0, 100 * NS)
    assert found == pytest.approx(100 * 0.05 / 1.05, rel=1e-3)


def test_model_error_window():
    # the model goes wrong after 60 ns, outside the window
    wrong = settling(T_MODEL) + np.where(T_MODEL > 60 * NS, 5 * MV, 0)
    assert measure.model_error_pct(T_TR, settling(T_TR), T_MODEL, wrong, 0, 50 * NS) < 0.01
    assert measure.model_error_pct(T_TR, settling(T_TR), T_MODEL, wrong, 0, 100 * NS) > 49


def test_model_error_refused():
    with pytest.raises(MeasureError):
        measure.model_error_pct(T_TR, np.zeros(T_TR.size), T_MODEL, settling(T_MODEL), 0, 100 * NS)
    with pytest.raises(MeasureError):
        measure.model_error_pct(T_TR, settling(T_TR), T_MODEL[:2001], settling(T_MODEL[:2001]), 0, 100 * NS)
    with pytest.raises(MeasureError):
        measure.model_error_pct(T_TR, settling(T_TR), T_MODEL, settling(T_MODEL), 50 * NS, 50 * NS)
    with pytest.raises(MeasureError):
        measure.model_error_pct(T_TR, settling(T_TR), T_MODEL, np.full(T_MODEL.size, np.nan), 0, 100 * NS)
    with pytest.raises(MeasureError):
        measure.model_error_pct(None, settling(T_TR), T_MODEL, settling(T_MODEL), 0, 100 * NS)


# -- Run difference -----------------------------------------------------------

def test_difference_on_first_grid():
    t_a = uneven_time(0, 10 * NS, 50 * PS, seed=41)
    t_b = uneven_time(-1 * NS, 11 * NS, 70 * PS, seed=42)
    found = measure.difference(t_a, 0.6 + 2e6 * t_a, t_b, 0.5 + 3e6 * t_b)
    assert found == pytest.approx(0.1 - 1e6 * t_a, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.difference(t_b, 0.5 + 3e6 * t_b, t_a, 0.6 + 2e6 * t_a)


def test_difference_refused():
    t = uneven_time(0, 10 * NS, 50 * PS, seed=43)
    with pytest.raises(MeasureError):
        measure.difference(t, t, t, t[:-1])
    with pytest.raises(MeasureError):
        measure.difference(t, t, t[::-1], t)
    with pytest.raises(MeasureError):
        measure.difference([], [], t, t)
