# ============================================================================
# test_noise.py      known-answer tests of the ISF and jitter budget
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import measure                                           # noqa: E402
import noise_budget                                      # noqa: E402
import noiseruns                                         # noqa: E402
from measure import MeasureError                         # noqa: E402

PS = 1e-12
NS = 1e-9
F0 = 4.0e9
KT = noise_budget.BOLTZMANN * 300.15


# ----------------------------------------------------------------------------
# Synthetic oscillator
# ----------------------------------------------------------------------------

def stepped_sine(kicks, steps, drift=2e-4, stop=40 * NS, dt=1.25 * PS):
    """Crossings of sin(2 pi f0 t + phase), phase stepping by steps at kicks, with a slow chirp."""
    t = np.arange(0, stop, dt)
    phase = 2 * np.pi * F0 * t + drift * (t / stop) ** 2 * 2 * np.pi * 10
    for when, step in zip(kicks, steps):
        phase = phase + step * (t >= when)
    return measure.crossings(t, np.sin(phase), 0.0, "rise")


def kick_at(slot, phase):
    return 3 * NS + (slot * noiseruns.SPACING + phase) / F0


def test_isf_steps_recover_known_phase_steps():
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.3])
    kicks = np.array([kick_at(slot, phase) for slot, phase in enumerate(phases)])
    steps = np.array([0.02, -0.01, 0.005, 0.015, -0.03])
    found, shift, period, residual = noiseruns.isf_steps(stepped_sine(kicks, steps), kicks, start=1 * NS)
    # each kick lands later on the waveform by the earlier advances
    advanced = phases + (np.cumsum(steps) - steps) / (2 * np.pi)
    assert found == pytest.approx(advanced, abs=1e-3)
    assert period == pytest.approx(1 / F0, rel=1e-3)
    assert residual < 5e-15

    # an advance of the phase is an earlier crossing
    assert shift == pytest.approx(-steps / (2 * np.pi * F0), rel=0.02, abs=2e-16)
    charges = np.full(phases.size, 1e-14)
    sensitivity = noiseruns.isf_from_steps(found, shift, charges, period)
    assert sensitivity == pytest.approx(steps / 1e-14, rel=0.02, abs=2e10)


def test_linearity_is_one_for_a_linear_response_and_reads_half_when_saturated():
    phases = np.array([0.1, 0.35, 0.6, 0.1, 0.6])
    charges = np.array([1.0, 1.0, 1.0, 2.0, 2.0]) * 1e-14
    sensitivity = np.array([3.0, -2.0, 1.5, 3.0, 1.5]) * 1e12
    assert noiseruns.linearity(phases, sensitivity, charges) == pytest.approx(1.0)
    saturated = sensitivity * np.array([1, 1, 1, 0.5, 0.5])
    assert noiseruns.linearity(phases, saturated, charges) == pytest.approx(0.5)


def test_isf_steps_refuse_bad_input():
    kicks = np.array([kick_at(slot, 0.2) for slot in range(3)])
    crossings = stepped_sine(kicks, [0.01, 0.01, 0.01])
    with pytest.raises(MeasureError):
        noiseruns.isf_steps(crossings, kicks + np.array([0, 0, -1.5 * noiseruns.SPACING / F0]), start=1 * NS)
    with pytest.raises(MeasureError):
        noiseruns.isf_steps(crossings, np.array([kicks[0], 60 * NS]), start=1 * NS)
    with pytest.raises(MeasureError):
        noiseruns.isf_steps(np.where(np.arange(crossings.size) == 5, np.nan, crossings), kicks)
    with pytest.raises(MeasureError):
        noiseruns.isf_from_steps([0.1], [1e-15], [0.0], 250 * PS)


def test_kick_source_carries_the_planned_charge():
    times, charges = noiseruns.kick_plan(250 * PS)
    assert times.size == noiseruns.KICKS + noiseruns.CHECKS
    assert np.all(np.diff(times) > (noiseruns.SPACING - 1) * 250 * PS)
    text = noiseruns.kick_source(times[:2], charges[:2])
    points = np.array([[float(word) for word in line[1:].split()] for line in text.splitlines()[1:-1]])
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(charges[0] + charges[1], rel=1e-6)
    assert charges[-1] == pytest.approx(2 * charges[0])


# ----------------------------------------------------------------------------
# Free-running phase noise
# ----------------------------------------------------------------------------

GRID = np.arange(40) / 40


def one_node(white=0.0, flicker=0.0, grid=GRID, node="outp"):
    """One device's four arrays, all of its current into one node."""
    full = [np.zeros((1, grid.size)) for _ in range(4)]
    start = 0 if node == "outp" else 2
    full[start] = np.broadcast_to(white, (1, grid.size)).copy()
    full[start + 1] = np.broadcast_to(flicker, (1, grid.size)).copy()
    return tuple(full)


def test_white_noise_through_a_sine_isf():
    amplitude, white = 2e12, 1e-22
    f = np.array([1e6, 1e7])
    sensitivity = amplitude * np.sin(2 * np.pi * GRID)
    for node in ("outp", "outn"):
        found = noise_budget.free_running(GRID, sensitivity, GRID, dict(pair=one_node(white, node=node)), f)["pair"]
        assert found == pytest.approx(amplitude**2 * white / 2 / (2 * np.pi * f) ** 2, rel=0.01)


def test_white_noise_of_a_device_across_both_nodes():
    amplitude, white = 2e12, 1e-22
    sensitivity = amplitude * np.sin(2 * np.pi * GRID)
    both = np.full((1, GRID.size), white)
    zero = np.zeros((1, GRID.size))
    found = noise_budget.free_running(GRID, sensitivity, GRID, dict(switch=(both, zero, both, zero)), [1e6])
    assert found["switch"][0] == pytest.approx(2 * amplitude**2 * white / (2 * np.pi * 1e6) ** 2, rel=0.01)


def test_flicker_through_the_isf_mean():
    mean, amplitude, flicker = 5e11, 2e12, 1e-14
    f = np.array([1e5, 1e6])
    sensitivity = mean + amplitude * np.sin(2 * np.pi * GRID)
    found = noise_budget.free_running(GRID, sensitivity, GRID, dict(tail=one_node(flicker=flicker)), f)["tail"]
    assert found == pytest.approx(mean**2 * flicker / f / (2 * np.pi * f) ** 2, rel=0.01)


def test_flicker_of_a_device_on_for_half_the_cycle():
    grid = np.arange(200) / 200
    amplitude, flicker = 2e12, 1e-14
    sensitivity = amplitude * np.sin(2 * np.pi * grid)
    on = np.where(grid < 0.5, flicker, 0.0)
    source = dict(pair=one_node(flicker=on, grid=grid))
    found = noise_budget.free_running(grid, sensitivity, grid, source, np.array([1e6]))["pair"]
    expected = (amplitude * math.sqrt(flicker) / math.pi) ** 2 / 1e6 / (2 * np.pi * 1e6) ** 2
    assert found[0] == pytest.approx(expected, rel=0.02)


def test_flicker_of_a_tail_steered_between_the_nodes():
    grid = np.arange(200) / 200
    amplitude, flicker = 2e12, 1e-14
    sensitivity = amplitude * np.sin(2 * np.pi * grid)
    zero = np.zeros((1, grid.size))
    into_p = np.where(grid >= 0.5, flicker, 0.0)[None, :]
    into_n = np.where(grid < 0.5, flicker, 0.0)[None, :]
    source = dict(tail=(zero, into_p, zero, into_n))
    found = noise_budget.free_running(grid, sensitivity, grid, source, np.array([1e6]))["tail"]
    expected = (2 * amplitude * math.sqrt(flicker) / math.pi) ** 2 / 1e6 / (2 * np.pi * 1e6) ** 2
    assert found[0] == pytest.approx(expected, rel=0.02)


def test_resistor_across_the_tank():
    amplitude, resistance = 2e12, 250.0
    sensitivity = amplitude * np.sin(2 * np.pi * GRID)
    density = noise_budget.resistor_white(resistance, 27.0)
    assert density == pytest.approx(4 * KT / resistance)
    found = noise_budget.across_tank(GRID, sensitivity, density, np.array([1e6]))
    assert found[0] == pytest.approx(4 * amplitude**2 / 2 * density / (2 * np.pi * 1e6) ** 2, rel=0.01)


def test_free_running_refuses_bad_input():
    sensitivity = np.sin(2 * np.pi * GRID)
    good = one_node(1.0)
    with pytest.raises(MeasureError):
        noise_budget.free_running(GRID, sensitivity, GRID, dict(pair=(good[0][:, :-1],) + good[1:]), [1e6])
    with pytest.raises(MeasureError):
        noise_budget.free_running(GRID, sensitivity, GRID, dict(pair=(-good[0],) + good[1:]), [1e6])
    with pytest.raises(MeasureError):
        noise_budget.free_running(GRID, sensitivity, GRID, dict(pair=good[:2]), [1e6])
    with pytest.raises(MeasureError):
        noise_budget.free_running(GRID + 1, sensitivity, GRID, dict(pair=good), [1e6])
    with pytest.raises(MeasureError):
        noise_budget.free_running(GRID, sensitivity, GRID, {}, [1e6])


def test_flicker_corner_of_a_known_curve():
    f = noise_budget.offsets()
    density = 1e8 * (1 + 3e5 / f) / (2 * np.pi * f) ** 2
    assert noise_budget.flicker_corner(f, density) == pytest.approx(3e5, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_budget.flicker_corner(f, -density)
    with pytest.raises(MeasureError):
        noise_budget.flicker_corner(f, 1 / (2 * np.pi * f) ** 2 * (1 - 3e5 / f))


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def test_flat_minus_100_dbc_integrates_to_known_jitter():
    f = noise_budget.offsets()
    density = np.full(f.size, 2e-10)
    assert noise_budget.ssb_dbc(density[:1])[0] == pytest.approx(-100.0)
    expected = math.sqrt(2e-10 * (62.5e6 - 1e4)) / (2 * np.pi * F0)
    assert expected == pytest.approx(4.449 * PS, rel=1e-3)
    assert noise_budget.jitter_s(f, density, F0) == pytest.approx(expected, rel=1e-4)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = noise_budget.offsets()
    density = 2e-10 * (1e6 / f) ** 2
    expected = math.sqrt(2e-10 * 1e12 * (1 / 1e4 - 1 / 62.5e6)) / (2 * np.pi * F0)
    assert noise_budget.jitter_s(f, density, F0) == pytest.approx(expected, rel=1e-4)


def test_shares_add_up():
    f = noise_budget.offsets()
    total, share = noise_budget.shares(f, dict(a=np.full(f.size, 3e-10), b=np.full(f.size, 1e-10)), F0)
    assert share["a"] == pytest.approx(75.0)
    assert share["b"] == pytest.approx(25.0)
    assert total == pytest.approx(noise_budget.jitter_s(f, np.full(f.size, 4e-10), F0))


def test_jitter_refuses_bad_input():
    f = noise_budget.offsets()
    with pytest.raises(MeasureError):
        noise_budget.jitter_s(f[f < 1e7], np.ones(np.sum(f < 1e7)), F0)
    with pytest.raises(MeasureError):
        noise_budget.jitter_s(f, np.ones(f.size - 1), F0)
    with pytest.raises(MeasureError):
        noise_budget.jitter_s(f, np.where(f > 1e6, np.nan, 1.0), F0)
    with pytest.raises(MeasureError):
        noise_budget.jitter_s(f, -np.ones(f.size), F0)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def simple_loop():
    """No node capacitance, decoupling or delay: L = i_cp (r1 + 1/(s c1)) kvco / (n s)."""
    return dict(i_cp=250e-6, r1=20e3, c1=20e-12, c_node=0.0, r_dec=0.0, c_dec=0.0, kvco=100e6,
                n_div=32, f_ref=1e15, t_div=0.0)


def test_closed_loop_shaping_of_a_known_loop():
    params = simple_loop()
    f = np.array([1e4, 2e6, 1e8])
    s = 2j * np.pi * f
    gain = params["i_cp"] * (params["r1"] + 1 / (s * params["c1"])) * params["kvco"] / (params["n_div"] * s)
    out = noise_budget.shaped(params, f, vco=dict(vco=np.ones(f.size)), current=dict(pump=np.ones(f.size)))
    assert out["vco"] == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-6)
    expected = np.abs(32 * gain / (1 + gain)) ** 2 * (2 * np.pi / 250e-6) ** 2
    assert out["pump"] == pytest.approx(expected, rel=1e-6)

    # well inside the loop the pump noise is N times its reference phase,
    # well outside the VCO noise passes and the pump's falls away
    assert out["pump"][0] == pytest.approx((32 * 2 * np.pi / 250e-6) ** 2, rel=0.01)
    assert out["vco"][2] == pytest.approx(1.0, rel=0.01)
    assert out["vco"][0] < 1e-4


def test_r1_noise_current_through_c1():
    params = simple_loop()
    low, high = noise_budget.r1_current(params, np.array([1e3, 1e10]), 27.0)
    assert high == pytest.approx(4 * KT / params["r1"], rel=1e-3)
    assert low == pytest.approx(4 * KT * params["r1"] * (2 * np.pi * 1e3 * params["c1"]) ** 2, rel=1e-3)


def test_shaping_refuses_bad_input():
    params = simple_loop()
    f = np.array([1e4, 1e6])
    with pytest.raises(MeasureError):
        noise_budget.shaped(params, f)
    with pytest.raises(MeasureError):
        noise_budget.shaped(params, f, vco=dict(vco=np.ones(3)))
    with pytest.raises(MeasureError):
        noise_budget.shaped(dict(params, i_cp=0.0), f, vco=dict(vco=np.ones(2)))


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xcore.xn_p.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xcore.xn_p.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xcore.xn_p.nsg13_lv_nmos_idid\tvoltage-density
\t5\tonoise_rhold_p\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t{spectrum_low:.15e}
\t{device_low:.15e}
\t{flicker_low:.15e}
\t1.000000000000000e-10
\t1.000000000000000e-10

 1\t4.000000000000000e+09
\t{spectrum_high:.15e}
\t1.000000000000000e-10
\t{flicker_high:.15e}
\t1.000000000000000e-10
\t1.000000000000000e-10
"""


def raw_text():
    flicker_low, flicker_high = 1e-9, 1e-9 * math.sqrt(1e3 / 4e9)
    device_low = math.sqrt(flicker_low**2 + 1e-20)
    return RAW.format(spectrum_low=math.sqrt(device_low**2 + 1e-20), device_low=device_low,
                      flicker_low=flicker_low, flicker_high=flicker_high,
                      spectrum_high=math.sqrt(2e-20))


def test_device_noise_reads_white_and_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text())
    devices = noiseruns.device_noise(noiseruns.read_raw(path), 2.0, 4e9)
    assert set(devices) == {"xcore.xn_p", "rhold_p"}
    white, flicker = devices["xcore.xn_p"]
    assert flicker == pytest.approx(1e-18 * 1e3 / 4)
    assert white == pytest.approx((1e-20 - 1e-18 * 1e3 / 4e9) / 4, rel=1e-6)
    members, bench = noiseruns.grouped(devices, noiseruns.TANK_GROUPS)
    assert members == {"vco_pair": ["xcore.xn_p"]} and bench == ["rhold_p"]


def test_raw_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(MeasureError):
        noiseruns.read_raw(path)
    path.write_text(raw_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasureError):
        noiseruns.read_raw(path)
    path.write_text(raw_text().replace("\t1.000000000000000e-10\n\n", "\tgarbage\n\n"))
    with pytest.raises(MeasureError):
        noiseruns.read_raw(path)

    # a total that no longer matches the spectrum
    start = "Values:\n 0\t1.000000000000000e+03\n\t"
    path.write_text(raw_text().replace(start, start + "9"))
    with pytest.raises(MeasureError):
        noiseruns.device_noise(noiseruns.read_raw(path), 1.0, 4e9)
    path.write_text(raw_text())
    with pytest.raises(MeasureError):
        noiseruns.device_noise(noiseruns.read_raw(path), 1.0, 8e9)
