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
    assert period == pytest.approx(1 / F0, rel=1e-3, abs=0)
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
    assert noiseruns.linearity(phases, sensitivity, charges) == pytest.approx(1.0, abs=0)
    saturated = sensitivity * np.array([1, 1, 1, 0.5, 0.5])
    assert noiseruns.linearity(phases, saturated, charges) == pytest.approx(0.5, abs=0)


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
    times, charges, nodes = noiseruns.kick_plan(250 * PS)
    assert times.size == noiseruns.KICKS + noiseruns.CHECKS + noiseruns.TAIL_KICKS + noiseruns.TAIL_CHECKS
    assert 20 <= times.size <= 50
    assert np.all(np.diff(times) > (noiseruns.SPACING - 1) * 250 * PS)
    text = noiseruns.kick_source(times[:2], charges[:2])
    assert "ikick_tail" not in text
    points = np.array([[float(word) for word in line[1:].split()] for line in text.splitlines()[1:-1]])
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(charges[0] + charges[1], rel=1e-6, abs=0)
    assert charges[noiseruns.KICKS] == pytest.approx(2 * charges[0], abs=0)


def source_charges(text):
    """Charge (C) of each current source in a kicks.spice text, by element and node."""
    found, points = {}, None
    for line in text.splitlines():
        if not line.startswith("+"):
            element, _, node, _ = line.split(maxsplit=3)
            points = found.setdefault((element, node), [])
        elif line != "+ )":
            points.append([float(word) for word in line[1:].split()])
    return {key: np.trapezoid(*np.array(value).T[::-1]) for key, value in found.items()}


def test_tail_kicks_go_into_the_tail_node():
    times, charges, nodes = noiseruns.kick_plan(250 * PS)
    tail = nodes == "tail"
    found = source_charges(noiseruns.kick_source(times, charges, nodes))
    assert found[("ikick", "outp")] == pytest.approx(np.sum(charges[~tail]), rel=1e-6, abs=0)
    assert found[("ikick_tail", noiseruns.TAIL_NODE)] == pytest.approx(np.sum(charges[tail]), rel=1e-6, abs=0)
    assert noiseruns.TAIL_NODE == "xvco.xcore.source"

    # the tail kicks fall on different places of a half cycle, and each check
    # lands half a cycle from the tail kick it repeats
    phases = ((times - 5 * NS) * F0) % 1.0
    single = tail & (charges < 1.5 * charges[tail].min())
    halves = np.round((2 * phases[single]) % 1.0 * 2 * noiseruns.TAIL_KICKS) % (2 * noiseruns.TAIL_KICKS)
    assert np.unique(halves).size == noiseruns.TAIL_KICKS
    checks = np.flatnonzero(tail & ~single)
    assert charges[checks] == pytest.approx(2 * charges[single][0], abs=0)
    for check, kick in zip(checks, np.flatnonzero(single)[[0, noiseruns.TAIL_KICKS // 2]]):
        assert (phases[check] - phases[kick]) % 1.0 == pytest.approx(0.5, abs=1e-6)

    with pytest.raises(MeasureError):
        noiseruns.kick_source(times, charges, np.where(tail, "outn", nodes))
    with pytest.raises(MeasureError):
        noiseruns.kick_source(times, charges[:-1], nodes)


def test_tail_isf_from_synthetic_kicks():
    # a tail ISF of mean 0.3 and a half-cycle ripple of 1.0 (in 1e12 rad/C)
    tail = np.array(noiseruns.tail_phases())
    kicks = np.array([kick_at(slot, phase) for slot, phase in enumerate(tail)])
    charges = np.full(tail.size, 3e-14)
    def truth(x):
        return (0.3 + np.sin(4 * np.pi * x)) * 1e12
    advance = truth(tail) * charges
    found, shift, period, residual, covariance = noiseruns.isf_steps(stepped_sine(kicks, advance), kicks,
                                                                     start=1 * NS, covariance=True)
    sensitivity = noiseruns.isf_from_steps(found, shift, charges, period)
    assert sensitivity == pytest.approx(truth(tail), rel=0.02, abs=2e10)
    assert np.mean(sensitivity) == pytest.approx(0.3e12, rel=0.05, abs=0)
    assert covariance.shape == (tail.size, tail.size)
    assert noiseruns.mean_error(covariance, charges, period) < 0.01e12


def test_kicks_split_by_node_with_the_tail_over_half_a_cycle():
    times, charges, nodes = noiseruns.kick_plan(250 * PS)
    phases = ((times - 5 * NS) / (250 * PS)) % 1.0
    sensitivity = np.where(nodes == "tail", -1.0, 1.0) * 1e12
    found = noiseruns.split_kicks(phases, sensitivity, charges, nodes)
    tank, tail = found["outp"], found["tail"]
    assert np.sum(tank["base"]) == noiseruns.KICKS and np.sum(tail["base"]) == noiseruns.TAIL_KICKS
    assert np.all(tank["sensitivity"] > 0) and np.all(tail["sensitivity"] < 0)
    assert tank["phases"][:3] == pytest.approx([0.0, 0.05, 0.1], abs=1e-6)
    assert tail["phases"][:3] == pytest.approx([0.0, 0.3, 0.4], abs=1e-6)
    assert np.all(nodes[tail["index"]] == "tail")

    with pytest.raises(MeasureError):
        noiseruns.split_kicks(phases, sensitivity, charges, np.where(nodes == "tail", "outp", nodes))
    with pytest.raises(MeasureError):
        noiseruns.split_kicks(phases, sensitivity, charges, np.where(nodes == "tail", "source", nodes))
    with pytest.raises(MeasureError):
        noiseruns.split_kicks(phases, sensitivity[:-1], charges, nodes)
    with pytest.raises(MeasureError):
        noiseruns.split_kicks(phases, np.where(nodes == "tail", np.nan, sensitivity), charges, nodes)


def test_mean_error_of_known_step_scatter():
    period, charges = 250 * PS, np.array([1e-14, 1e-14, 2e-14, 2e-14])
    covariance = np.diag([1.0, 1.0, 4.0, 4.0]) * (1e-15) ** 2
    # each kick's error is 2 pi (1 fs) / (T 1e-14 C), four of them averaged
    single = 2 * np.pi * 1e-15 / period / 1e-14
    assert noiseruns.mean_error(covariance, charges, period) == pytest.approx(single / 2, rel=1e-9, abs=0)
    assert noiseruns.mean_error(covariance * 4, charges, period) == pytest.approx(single, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noiseruns.mean_error(covariance[:3, :3], charges, period)
    with pytest.raises(MeasureError):
        noiseruns.mean_error(np.where(covariance > 0, np.nan, 0.0), charges, period)
    with pytest.raises(MeasureError):
        noiseruns.mean_error(covariance, np.array([1e-14, 0.0, 1e-14, 1e-14]), period)


def test_step_covariance_follows_the_crossing_scatter():
    # the spread that the covariance predicts, against that of 30 noisy copies
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.3, 0.55])
    kicks = np.array([kick_at(slot, phase) for slot, phase in enumerate(phases)])
    crossings = stepped_sine(kicks, np.full(phases.size, 0.01))
    steps, predicted = [], []
    for seed in range(30):
        jitter = np.random.default_rng(seed).normal(0.0, 1e-15, crossings.size)
        _, shift, _, residual, covariance = noiseruns.isf_steps(crossings + jitter, kicks, start=1 * NS,
                                                                covariance=True)
        assert residual == pytest.approx(1e-15, rel=0.3, abs=0)
        steps.append(shift)
        predicted.append(np.sqrt(np.diag(covariance)))
    assert np.mean(predicted, axis=0) == pytest.approx(np.std(steps, axis=0), rel=0.35, abs=0)


def test_bias_points_carry_the_tail_voltage():
    t = np.linspace(0, 2 * NS, 4001)
    vp, vn = 0.7 + 0.3 * np.sin(2 * np.pi * F0 * t), 0.7 - 0.3 * np.sin(2 * np.pi * F0 * t)
    vs = 0.25 + 0.05 * np.cos(4 * np.pi * F0 * t)
    rising = measure.crossings(t, vp - vn, 0.0, "rise")
    points = noiseruns.bias_points(t, vp, vn, rising, 1.9 * NS, count=4, vs=vs)
    assert [len(point) for point in points] == [4] * 4
    assert [point[3] for point in points] == pytest.approx([0.30, 0.20, 0.30, 0.20], abs=2e-3)
    assert points[1][1] == pytest.approx(1.0, abs=2e-3)
    assert len(noiseruns.bias_points(t, vp, vn, rising, 1.9 * NS, count=4)[0]) == 3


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
        assert found == pytest.approx(amplitude**2 * white / 2 / (2 * np.pi * f) ** 2, rel=0.01, abs=0)


def test_white_noise_of_a_device_across_both_nodes():
    amplitude, white = 2e12, 1e-22
    sensitivity = amplitude * np.sin(2 * np.pi * GRID)
    both = np.full((1, GRID.size), white)
    zero = np.zeros((1, GRID.size))
    found = noise_budget.free_running(GRID, sensitivity, GRID, dict(switch=(both, zero, both, zero)), [1e6])
    assert found["switch"][0] == pytest.approx(2 * amplitude**2 * white / (2 * np.pi * 1e6) ** 2, rel=0.01, abs=0)


def test_flicker_through_the_isf_mean():
    mean, amplitude, flicker = 5e11, 2e12, 1e-14
    f = np.array([1e5, 1e6])
    sensitivity = mean + amplitude * np.sin(2 * np.pi * GRID)
    found = noise_budget.free_running(GRID, sensitivity, GRID, dict(tail=one_node(flicker=flicker)), f)["tail"]
    assert found == pytest.approx(mean**2 * flicker / f / (2 * np.pi * f) ** 2, rel=0.01, abs=0)


def test_flicker_of_a_device_on_for_half_the_cycle():
    grid = np.arange(200) / 200
    amplitude, flicker = 2e12, 1e-14
    sensitivity = amplitude * np.sin(2 * np.pi * grid)
    on = np.where(grid < 0.5, flicker, 0.0)
    source = dict(pair=one_node(flicker=on, grid=grid))
    found = noise_budget.free_running(grid, sensitivity, grid, source, np.array([1e6]))["pair"]
    expected = (amplitude * math.sqrt(flicker) / math.pi) ** 2 / 1e6 / (2 * np.pi * 1e6) ** 2
    assert found[0] == pytest.approx(expected, rel=0.02, abs=0)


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
    assert found[0] == pytest.approx(expected, rel=0.02, abs=0)


def tail_parts(f, high=0.0, white=0.0, flicker=0.0, grid=GRID):
    """One device's white density near the harmonics, and its density at the offsets f."""
    f = np.asarray(f, dtype=float)
    near = np.broadcast_to(white, grid.shape)[:, None] + np.broadcast_to(flicker, grid.shape)[:, None] / f
    return np.broadcast_to(high, (1, grid.size)).copy(), near[None, :, :]


def test_tail_white_noise_through_the_ripple_and_the_mean():
    # the ripple takes the density near its harmonics, the mean that at the offset
    mean, amplitude, high, white = 3e11, 2e12, 1e-22, 4e-21
    f = np.array([1e6, 1e7])
    half = np.arange(20) / 20
    ripple = amplitude * np.sin(2 * np.pi * half)
    found = noise_budget.tail_node(half, ripple, GRID, tail_parts(f, high, white, 1e-12), f)
    assert found == pytest.approx(amplitude**2 / 2 * high / (2 * np.pi * f) ** 2, rel=0.02, abs=0)
    found = noise_budget.tail_node(half, np.full(20, mean), GRID, tail_parts(f, high, white), f)
    assert found == pytest.approx(mean**2 * white / (2 * np.pi * f) ** 2, rel=1e-6, abs=0)
    found = noise_budget.tail_node(half, mean + ripple, GRID, tail_parts(f, high, white), f)
    assert found == pytest.approx((amplitude**2 / 2 * high + mean**2 * white) / (2 * np.pi * f) ** 2, rel=0.02, abs=0)


def test_tail_flicker_through_the_mean():
    mean, amplitude, flicker = -3e11, 2e12, 1e-14
    f = np.array([1e5, 1e6])
    half = np.arange(20) / 20
    found = noise_budget.tail_node(half, mean + amplitude * np.sin(2 * np.pi * half), GRID,
                                   tail_parts(f, flicker=flicker), f)
    assert found == pytest.approx(mean**2 * flicker / f / (2 * np.pi * f) ** 2, rel=0.01, abs=0)

    # flicker on for the first half of the cycle only: half the mean
    grid = np.arange(200) / 200
    on = np.where(grid < 0.5, flicker, 0.0)
    found = noise_budget.tail_node(half, np.full(20, mean), grid, tail_parts(f, flicker=on, grid=grid), f)
    assert found == pytest.approx((mean / 2) ** 2 * flicker / f / (2 * np.pi * f) ** 2, rel=0.03, abs=0)


def test_tail_node_refuses_bad_input():
    half = np.arange(20) / 20
    f = np.array([1e6])
    high, near = tail_parts(f, 1.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(20), GRID, (high,), f)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(20), GRID, (high[:, :-1], near), f)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(20), GRID, (high, near), [1e6, 1e7])
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(20), GRID, (-high, near), f)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(20), GRID, (high, near * np.nan), f)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half, np.ones(19), GRID, (high, near), f)
    with pytest.raises(MeasureError):
        noise_budget.tail_node(half * 2, np.ones(20), GRID, (high, near), f)


def test_resistor_across_the_tank():
    amplitude, resistance = 2e12, 250.0
    sensitivity = amplitude * np.sin(2 * np.pi * GRID)
    density = noise_budget.resistor_white(resistance, 27.0)
    assert density == pytest.approx(4 * KT / resistance, abs=0)
    found = noise_budget.across_tank(GRID, sensitivity, density, np.array([1e6]))
    assert found[0] == pytest.approx(4 * amplitude**2 / 2 * density / (2 * np.pi * 1e6) ** 2, rel=0.01, abs=0)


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
    assert noise_budget.flicker_corner(f, density) == pytest.approx(3e5, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        noise_budget.flicker_corner(f, -density)
    with pytest.raises(MeasureError):
        noise_budget.flicker_corner(f, 1 / (2 * np.pi * f) ** 2 * (1 - 3e5 / f))


def test_flicker_corner_beside_a_filtered_part():
    f = noise_budget.offsets()
    density = 1e8 * (1 + 3e5 / f + 1e11 / f**2) / (2 * np.pi * f) ** 2
    assert noise_budget.flicker_corner(f, density) == pytest.approx(3e5, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        noise_budget.flicker_corner(f, 1e8 * (1e11 / f**2) / (2 * np.pi * f) ** 2)


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def test_flat_minus_100_dbc_integrates_to_known_jitter():
    f = noise_budget.offsets()
    density = np.full(f.size, 2e-10)
    assert noise_budget.ssb_dbc(density[:1])[0] == pytest.approx(-100.0, abs=0)
    expected = math.sqrt(2e-10 * (62.5e6 - 1e4)) / (2 * np.pi * F0)
    assert expected == pytest.approx(4.449 * PS, rel=1e-3, abs=0)
    assert noise_budget.jitter_s(f, density, F0) == pytest.approx(expected, rel=1e-4, abs=0)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = noise_budget.offsets()
    density = 2e-10 * (1e6 / f) ** 2
    expected = math.sqrt(2e-10 * 1e12 * (1 / 1e4 - 1 / 62.5e6)) / (2 * np.pi * F0)
    assert noise_budget.jitter_s(f, density, F0) == pytest.approx(expected, rel=1e-4, abs=0)


def test_shares_add_up():
    f = noise_budget.offsets()
    total, share = noise_budget.shares(f, dict(a=np.full(f.size, 3e-10), b=np.full(f.size, 1e-10)), F0)
    assert share["a"] == pytest.approx(75.0, abs=0)
    assert share["b"] == pytest.approx(25.0, abs=0)
    assert total == pytest.approx(noise_budget.jitter_s(f, np.full(f.size, 4e-10), F0), abs=0)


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
    assert out["vco"] == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-6, abs=0)
    expected = np.abs(32 * gain / (1 + gain)) ** 2 * (2 * np.pi / 250e-6) ** 2
    assert out["pump"] == pytest.approx(expected, rel=1e-6, abs=0)

    # well inside the loop the pump noise is N times its reference phase,
    # well outside the VCO noise passes and the pump's falls away
    assert out["pump"][0] == pytest.approx((32 * 2 * np.pi / 250e-6) ** 2, rel=0.01, abs=0)
    assert out["vco"][2] == pytest.approx(1.0, rel=0.01, abs=0)
    assert out["vco"][0] < 1e-4


def test_r1_noise_current_through_c1():
    params = simple_loop()
    low, high = noise_budget.r1_current(params, np.array([1e3, 1e10]), 27.0)
    assert high == pytest.approx(4 * KT / params["r1"], rel=1e-3, abs=0)
    assert low == pytest.approx(4 * KT * params["r1"] * (2 * np.pi * 1e3 * params["c1"]) ** 2, rel=1e-3, abs=0)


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
    assert flicker == pytest.approx(1e-18 * 1e3 / 4, abs=0)
    assert white == pytest.approx((1e-20 - 1e-18 * 1e3 / 4e9) / 4, rel=1e-6, abs=0)
    members, bench = noiseruns.grouped(devices, noiseruns.TANK_GROUPS)
    assert members == {"vco_pair": ["xcore.xn_p"]} and bench == ["rhold_p"]


def test_device_spectra_read_two_frequencies(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text())
    devices = noiseruns.device_spectra(noiseruns.read_raw(path), 1.0, (4e9, 1e6))
    (at_high, at_low), flicker = devices["xcore.xn_p"]
    assert flicker == pytest.approx(1e-18 * 1e3, abs=0)
    assert at_high == pytest.approx(1e-20 - 1e-18 * 1e3 / 4e9, rel=1e-6, abs=0)
    assert at_low == pytest.approx(1e-20, rel=1e-4, abs=0)
    with pytest.raises(MeasureError):
        noiseruns.device_spectra(noiseruns.read_raw(path), 1.0, ())
    with pytest.raises(MeasureError):
        noiseruns.device_spectra(noiseruns.read_raw(path), 1.0, (4e9, 1e2))


def test_device_densities_at_the_offsets(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text())
    whole = noiseruns.device_densities(noiseruns.read_raw(path), 2.0, (4e9, 2e3))["xcore.xn_p"]
    # 1.01e-18 and 1e-20 V^2/Hz at the two points across 2 ohm, straight between them on log scales
    low, high = 1.01e-18 / 4, 1e-20 / 4
    assert whole[0] == pytest.approx(high, rel=1e-6, abs=0)
    between = math.log(2) / math.log(4e6)
    assert whole[1] == pytest.approx(low * (high / low) ** between, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        noiseruns.device_densities(noiseruns.read_raw(path), 2.0, (1e10,))


def test_device_names_of_kit_cells_and_extracted_elements():
    assert noiseruns.device_name("onoise_n.xcore.xn_p.nsg13_lv_nmos") == "xcore.xn_p"
    assert noiseruns.device_name("onoise_n.xcp_load.nsg13_lv_nmos") == "xcp_load"
    assert noiseruns.device_name("onoise_n.xbank.x0.nr1") == "xbank.x0"
    assert noiseruns.device_name("onoise_r.xcore.xbias_hc.r1") == "xcore.xbias_hc"
    assert noiseruns.device_name("onoise_r.xbank.rfloat0") == "xbank.rfloat0"
    assert noiseruns.device_name("onoise_r.xbank.rfloat1") == "xbank.rfloat1"
    assert noiseruns.device_name("onoise_rhold_p") == "rhold_p"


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


# -- Pushing by the tail current ----------------------------------------------

def test_push_source_steps_the_tail_current():
    text = noiseruns.push_source(50e-6)
    assert text.split()[:3] == ["ikick_tail", "0", noiseruns.TAIL_NODE]
    assert "5.000000e-05" in text and f"{noiseruns.PUSH_START:.6e}" in text
    assert "5.0" not in noiseruns.push_source(0.0).split("pwl")[1]


def test_push_windows_follow_the_step():
    assert noiseruns.PUSH_BEFORE[1] <= noiseruns.PUSH_START
    assert [start - noiseruns.PUSH_START for start, _ in noiseruns.PUSH_WINDOWS] == pytest.approx([14 * NS, 24 * NS])
    assert noiseruns.PUSH_WINDOWS[-1][1] <= noiseruns.PUSH_STOP


def ringing(rate, amplitude=0.9, stop=20 * NS, dt=5 * PS):
    t = np.arange(0, stop, dt)
    return t, amplitude * np.exp(rate * t) * np.sin(2 * np.pi * F0 * t)


def test_running_passes_a_steady_tank_and_fails_a_dead_one():
    t, v = ringing(0.0)
    noiseruns.running(t, v, [(2 * NS, 8 * NS), (8 * NS, 18 * NS)], "steady")
    t, v = ringing(-0.1e9)
    with pytest.raises(MeasureError, match="falling"):
        noiseruns.running(t, v, [(2 * NS, 8 * NS)], "ringing down")
    t, v = ringing(0.0, amplitude=0.1)
    with pytest.raises(MeasureError, match="under"):
        noiseruns.running(t, v, [(2 * NS, 8 * NS)], "small")
    # only the late window is dead, and it is named
    t, v = ringing(0.0)
    v = np.where(t > 10 * NS, 0.05 * v, v)
    with pytest.raises(MeasureError, match="12 to 18 ns"):
        noiseruns.running(t, v, [(2 * NS, 8 * NS), (12 * NS, 18 * NS)], "stopped")
    with pytest.raises(MeasureError):
        noiseruns.running(t, v, [(15 * NS, 25 * NS)], "past the end")


def test_window_frequency_of_known_crossings():
    crossings = np.arange(400) / 4.0e9
    assert noiseruns.window_frequency(crossings, 10 * NS, 60 * NS) == pytest.approx(4.0e9, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noiseruns.window_frequency(crossings, 200 * NS, 300 * NS)


def test_push_shifts_read_the_step_with_its_sign():
    reference = np.arange(300) / 4.000e9
    step = np.where(reference < 20 * NS, reference, 20 * NS + (reference - 20 * NS) * 4.000e9 / 4.001e9)
    before, *after = noiseruns.push_shifts(reference, step, before=(5 * NS, 20 * NS),
                                          windows=((30 * NS, 50 * NS), (50 * NS, 70 * NS)))
    assert before == pytest.approx(0, abs=1e3)
    assert after == pytest.approx([1e6, 1e6], rel=1e-3, abs=0)
    slower = noiseruns.push_shifts(step, reference, before=(5 * NS, 20 * NS),
                                   windows=((30 * NS, 50 * NS), (50 * NS, 70 * NS)))
    assert slower[1] == pytest.approx(-1e6, rel=1e-3, abs=0)


@pytest.mark.parametrize("shifts, larger", [([1.1e6, 1.2e6], 1.2e6), ([1.2e6, 1.1e6], 1.2e6),
                                            ([-0.5e6, -0.7e6], -0.7e6), ([0.6e6, -0.7e6], -0.7e6)])
def test_larger_shift_in_both_orders_with_its_sign(shifts, larger):
    assert noiseruns.larger_shift(shifts) == larger


@pytest.mark.parametrize("shifts", [[], ["fast"], [1e6, float("nan")]])
def test_larger_shift_refuses_bad_input(shifts):
    with pytest.raises(MeasureError):
        noiseruns.larger_shift(shifts)


def test_pushed_sensitivity_raises_a_low_mean_only():
    phases = np.arange(10) / 10
    sensitivity = 1e9 + 2e9 * np.sin(2 * np.pi * phases)
    current = 50e-6
    kicked = noiseruns.tail_mean(phases, sensitivity)
    assert kicked == pytest.approx(1e9, rel=1e-6, abs=0)
    # pushing twice the kicks' prediction doubles the mean and keeps the ripple
    shift = 2 * kicked * current / (2 * np.pi)
    raised, got_kicked, pushed = noiseruns.pushed_sensitivity(phases, sensitivity, shift, current)
    assert pushed == pytest.approx(2e9, rel=1e-9, abs=0)
    assert noiseruns.tail_mean(phases, raised) == pytest.approx(2e9, rel=1e-6, abs=0)
    assert np.ptp(raised) == pytest.approx(np.ptp(sensitivity), rel=1e-12, abs=0)
    # a pushing below the kicks' mean leaves the ISF alone, either sign
    for smaller in (0.5 * shift / 2, -0.5 * shift / 2):
        kept, _, _ = noiseruns.pushed_sensitivity(phases, sensitivity, smaller, current)
        assert np.array_equal(kept, sensitivity)
    # a larger pushing of the other sign takes its sign
    flipped, _, _ = noiseruns.pushed_sensitivity(phases, sensitivity, -shift, current)
    assert noiseruns.tail_mean(phases, flipped) == pytest.approx(-2e9, rel=1e-6, abs=0)


@pytest.mark.parametrize("shift, current", [(1e6, 0.0), ("fast", 50e-6), (1e6, None), (float("nan"), 50e-6)])
def test_pushed_sensitivity_refuses_bad_input(shift, current):
    with pytest.raises(MeasureError):
        noiseruns.pushed_sensitivity(np.arange(10) / 10, np.ones(10), shift, current)
