# ============================================================================
# test_loopmodel.py      known-answer tests of the linear loop model
# ============================================================================

import math

import numpy as np
import pytest

import loopmodel
from measure import MeasureError

PS = 1e-12
NS = 1e-9

# An f_ref of 1e15 Hz leaves a sampling delay of 0.5 fs, which no figure here can see.
NO_DELAY = 1e15


def integrator_loop(gain=6.25e6, zero_ratio=0.1, **changes):
    """c_node = 0, no decoupling: L = K (1 + wz/s) / s with K = i_cp r1 kvco / n_div."""
    r1, kvco, n_div = 20e3, 100e6, 32
    params = dict(i_cp=gain * n_div / (r1 * kvco), r1=r1, c1=1 / (zero_ratio * gain * r1),
                  c_node=0.0, r_dec=0.0, c_dec=0.0, kvco=kvco, n_div=n_div, f_ref=NO_DELAY, t_div=0.0)
    params.update(changes)
    return params


def integrator_crossover(gain, zero_ratio):
    """Root of (K / w)^2 (1 + (wz / w)^2) = 1, in rad/s."""
    zero = zero_ratio * gain
    return math.sqrt((gain**2 + math.sqrt(gain**4 + 4 * gain**2 * zero**2)) / 2)


def third_order_loop(f_c=2.1e6, ratio=15, kvco=85e6, **changes):
    """c_node = c1 / ratio with the crossover at the geometric mean of zero and pole."""
    omega = 2 * math.pi * f_c
    i_cp, n_div = 100e-6, 32
    total = i_cp * kvco * math.sqrt(1 + ratio) / (n_div * omega**2)
    c1 = total * ratio / (1 + ratio)
    params = dict(i_cp=i_cp, r1=math.sqrt(1 + ratio) / (omega * c1), c1=c1, c_node=total - c1,
                  r_dec=0.0, c_dec=0.0, kvco=kvco, n_div=n_div, f_ref=NO_DELAY, t_div=0.0)
    params.update(changes)
    return params


# -- Open loop and margins ----------------------------------------------------

def test_integrator_crossover_and_margin():
    params = integrator_loop()
    omega = integrator_crossover(6.25e6, 0.1)
    assert loopmodel.crossover_hz(params) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    margin = 90 - math.degrees(math.atan(0.1 * 6.25e6 / omega))
    assert loopmodel.phase_margin_deg(params) == pytest.approx(margin, abs=1e-4)


def test_integrator_closed_loop_3db():
    # T = K (s + wz) / (s^2 + K s + K wz); |T|^2 = 1/2 is a quadratic in w^2
    gain, zero = 6.25e6, 0.1 * 6.25e6
    middle = 2 * gain * zero + gain**2
    omega = math.sqrt((middle + math.sqrt(middle**2 + 4 * gain**2 * zero**2)) / 2)
    found = loopmodel.closed_loop_3db_hz(integrator_loop())
    assert found == pytest.approx(omega / (2 * math.pi), rel=1e-6)


def test_double_pump_gain_doubles_crossover():
    single = integrator_loop(zero_ratio=0.01)
    double = dict(single, i_cp=2 * single["i_cp"])
    ratio = loopmodel.crossover_hz(double) / loopmodel.crossover_hz(single)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_third_order_margin_at_geometric_mean():
    params = third_order_loop()
    root = math.sqrt(16)
    margin = math.degrees(math.atan(root) - math.atan(1 / root))
    assert loopmodel.crossover_hz(params) == pytest.approx(2.1e6, rel=1e-6)
    assert loopmodel.phase_margin_deg(params) == pytest.approx(margin, abs=1e-4)
    assert margin == pytest.approx(61.93, abs=0.01)


@pytest.mark.parametrize("t_div", [0.0, 0.3 * NS])
def test_delay_lowers_margin(t_div):
    plain = third_order_loop()
    delayed = third_order_loop(f_ref=125e6, t_div=t_div)
    tau = t_div + 4 * NS
    assert loopmodel.crossover_hz(delayed) == pytest.approx(2.1e6, rel=1e-6)
    drop = loopmodel.phase_margin_deg(plain) - loopmodel.phase_margin_deg(delayed)
    assert drop == pytest.approx(360 * 2.1e6 * tau, abs=1e-4)


def test_open_loop_with_decoupling():
    # At w = 1/(r_dec c_dec) with r_dec = r1, the branch is r1 (1 - j), Z = r1 (3 - j)/5,
    # H = (1 - j)/2, so Z H = r1 (1 - 2j)/5. A 1 F c1 is a short at 16 MHz.
    r1, c_dec = 10e3, 1e-12
    params = dict(i_cp=100e-6, r1=r1, c1=1.0, c_node=0.0, r_dec=r1, c_dec=c_dec,
                  kvco=85e6, n_div=32, f_ref=NO_DELAY, t_div=0.0)
    omega = 1 / (r1 * c_dec)
    expected = 100e-6 * r1 * (1 - 2j) / 5 * 85e6 / (32 * 1j * omega)
    assert loopmodel.open_loop(params, [omega / (2 * math.pi)])[0] == pytest.approx(expected, rel=1e-6)


def test_decoupling_without_resistor_adds_to_node():
    merged = third_order_loop()
    split = dict(merged, c_node=0.4 * merged["c_node"], c_dec=0.6 * merged["c_node"])
    f = np.geomspace(1e5, 1e8, 7)
    assert loopmodel.open_loop(split, f) == pytest.approx(loopmodel.open_loop(merged, f), rel=1e-12)


# -- Step response ------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_step_first_cycle(sign):
    # One reference period after the sampling delay the loop has barely answered,
    # so vctrl follows the filter's own step response to i_cp f_ref step.
    params = third_order_loop(f_ref=125e6)
    step = sign * 50 * PS
    tau, period = 4 * NS, 8 * NS
    current = params["i_cp"] * params["f_ref"] * step
    total = params["c1"] + params["c_node"]
    split = params["r1"] * params["c1"] * params["c_node"] / total
    expected = current * (period / total + params["r1"] * (params["c1"] / total) ** 2 * (1 - math.exp(-period / split)))
    found = loopmodel.step_response(params, [0.0, tau + period], step)
    assert found[0] == pytest.approx(0.0, abs=1e-12)
    assert found[1] == pytest.approx(expected, rel=0.05)
    assert sign * found[1] > 0


def test_step_quiet_before_delay():
    # The Pade approximant rings before the 4 ns delay has passed. Its order must
    # keep that under 1 % of the first cycle's kick.
    params = third_order_loop(f_ref=125e6)
    t = np.append(np.linspace(0, 3 * NS, 301), 12 * NS)
    found = loopmodel.step_response(params, t, 50 * PS)
    assert np.max(np.abs(found[:-1])) < 0.01 * found[-1]


def test_step_area_and_return():
    # The feedback must move by the step: kvco / (n_div f_ref) times the area of vctrl.
    params = third_order_loop(f_ref=125e6)
    t = np.linspace(0, 3e-6, 30001)
    found = loopmodel.step_response(params, t, 50 * PS)
    area = np.trapezoid(found, t)
    assert area == pytest.approx(50 * PS * 32 * 125e6 / 85e6, rel=1e-3)
    assert abs(found[-1]) < 1e-3 * found.max()
    assert found.max() == found[np.argmax(np.abs(found))]


def test_step_uneven_times():
    params = third_order_loop(f_ref=125e6)
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 1e-6, 200))
    even = np.linspace(0, 1e-6, 100001)
    expected = np.interp(t, even, loopmodel.step_response(params, even, 50 * PS))
    assert loopmodel.step_response(params, t, 50 * PS) == pytest.approx(expected, abs=1e-6)


# -- Figures over bands -------------------------------------------------------

KVCOS = [70e6, 100e6, 85e6]


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_worst_both_orders(order):
    params = third_order_loop(f_ref=125e6)
    figures = loopmodel.loop_figures(params, KVCOS[::order])
    single = {kvco: dict(params, kvco=kvco) for kvco in KVCOS}
    assert figures["bw_min_mhz"] == pytest.approx(loopmodel.crossover_hz(single[70e6]) / 1e6, rel=1e-9)
    assert figures["bw_max_mhz"] == pytest.approx(loopmodel.crossover_hz(single[100e6]) / 1e6, rel=1e-9)
    assert figures["f3db_min_mhz"] == pytest.approx(loopmodel.closed_loop_3db_hz(single[70e6]) / 1e6, rel=1e-9)
    assert figures["f3db_max_mhz"] == pytest.approx(loopmodel.closed_loop_3db_hz(single[100e6]) / 1e6, rel=1e-9)
    margins = [loopmodel.phase_margin_deg(loop) for loop in single.values()]
    assert figures["pm_min_deg"] == pytest.approx(min(margins), abs=1e-9)
    assert figures["bw_min_mhz"] < 2.1 < figures["bw_max_mhz"]


# -- Refused inputs -----------------------------------------------------------

BAD_PARAMS = {
    "missing key": lambda params: {key: value for key, value in params.items() if key != "c1"},
    "unknown key": lambda params: dict(params, icp=1e-4),
    "negative": lambda params: dict(params, c_node=-1e-13),
    "zero gain": lambda params: dict(params, i_cp=0.0),
    "nan": lambda params: dict(params, r1=float("nan")),
    "text": lambda params: dict(params, kvco="85 MHz/V"),
    "none": lambda params: dict(params, t_div=None),
    "not a dict": lambda params: 42,
}


@pytest.mark.parametrize("case", BAD_PARAMS)
def test_bad_params_refused(case):
    params = BAD_PARAMS[case](third_order_loop(f_ref=125e6))
    for function in (loopmodel.crossover_hz, loopmodel.phase_margin_deg, loopmodel.closed_loop_3db_hz):
        with pytest.raises(MeasureError):
            function(params)
    with pytest.raises(MeasureError):
        loopmodel.open_loop(params, [1e6])
    with pytest.raises(MeasureError):
        loopmodel.step_response(params, [0.0, 1e-8], 50 * PS)


@pytest.mark.parametrize("factor", [1e-6, 1e6])
def test_crossover_outside_range(factor):
    # |L| falls 40 dB a decade at both ends, so the crossover moves to about 2 kHz and 2 GHz
    params = third_order_loop(f_ref=125e6)
    params = dict(params, i_cp=params["i_cp"] * factor)
    with pytest.raises(MeasureError):
        loopmodel.crossover_hz(params)
    with pytest.raises(MeasureError):
        loopmodel.phase_margin_deg(params)


def test_closed_loop_never_falls():
    params = integrator_loop(gain=1e11)
    with pytest.raises(MeasureError):
        loopmodel.closed_loop_3db_hz(params)


def test_bad_frequencies_and_times():
    params = third_order_loop(f_ref=125e6)
    for f in ([], [0.0, 1e6], [-1e6], [float("nan")], "fast"):
        with pytest.raises(MeasureError):
            loopmodel.open_loop(params, f)
    for t in ([], [-1e-9, 0.0], [0.0, float("inf")], [[0.0, 1e-9]]):
        with pytest.raises(MeasureError):
            loopmodel.step_response(params, t, 50 * PS)
    for step in (None, "50p", float("nan")):
        with pytest.raises(MeasureError):
            loopmodel.step_response(params, [0.0, 1e-8], step)


def test_loop_figures_refused():
    params = third_order_loop(f_ref=125e6)
    with pytest.raises(MeasureError):
        loopmodel.loop_figures(params, [])
    with pytest.raises(MeasureError):
        loopmodel.loop_figures(params, [85e6, 0.0])
    with pytest.raises(MeasureError):
        loopmodel.loop_figures(params, None)
