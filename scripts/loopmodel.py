# ============================================================================
# loopmodel.py      linear model of the charge-pump loop
# ============================================================================

import math
import sys
from collections.abc import Mapping
from pathlib import Path

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError                         # noqa: E402

KEYS = ("i_cp", "r1", "c1", "c_node", "r_dec", "c_dec", "kvco", "n_div", "f_ref", "t_div")
POSITIVE = ("i_cp", "r1", "c1", "kvco", "n_div", "f_ref")

SEARCH_HZ   = (1e4, 1e9)
GRID_POINTS = 1201
PADE_ORDER  = 8
TIME_UNIT   = 1e-9


# -- Parameters ---------------------------------------------------------------

def _loop(params):
    if not isinstance(params, Mapping):
        raise MeasureError("loop parameters are not a dict")
    keys = set(params)
    missing, unknown = set(KEYS) - keys, keys - set(KEYS)
    if missing or unknown:
        raise MeasureError(f"loop parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")

    loop = {}
    for key in KEYS:
        value = params[key]
        if isinstance(value, bool):
            raise MeasureError(f"{key} is not a number: {value!r}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{key} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{key} is {value}")
        if value < 0 or (value == 0 and key in POSITIVE):
            raise MeasureError(f"{key} must be {'positive' if key in POSITIVE else 'at least 0'}, not {value:g}")
        loop[key] = value
    loop["tau"] = loop["t_div"] + 1 / (2 * loop["f_ref"])
    return loop


def _frequencies(f):
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("frequencies are not numeric") from None
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("frequencies must be positive and finite")
    return f


# -- Frequency response -------------------------------------------------------

def _parts(loop, f):
    s = 2j * np.pi * f
    admittance = s * loop["c_node"] + 1 / (loop["r1"] + 1 / (s * loop["c1"]))
    tuning = 1 / (1 + s * loop["r_dec"] * loop["c_dec"])
    if loop["r_dec"] == 0:
        admittance = admittance + s * loop["c_dec"]
    elif loop["c_dec"] > 0:
        admittance = admittance + 1 / (loop["r_dec"] + 1 / (s * loop["c_dec"]))
    return s, 1 / admittance, tuning


def _open_loop(loop, f):
    s, impedance, tuning = _parts(loop, f)
    return loop["i_cp"] * impedance * tuning * loop["kvco"] / (loop["n_div"] * s) * np.exp(-s * loop["tau"])


def _phase_deg(loop, f):
    # Sum the phases of the parts, each inside (-90, 0], so the delay never wraps.
    _, impedance, tuning = _parts(loop, f)
    return -90 + np.degrees(np.angle(impedance) + np.angle(tuning)) - 360 * f * loop["tau"]


def open_loop(params, f):
    """Complex open-loop gain L at frequencies f in Hz."""
    return _open_loop(_loop(params), _frequencies(f))


def crossover_hz(params):
    """Open-loop unity-gain frequency in Hz, refused unless it is unique in the search range."""
    loop = _loop(params)
    grid = np.geomspace(*SEARCH_HZ, GRID_POINTS)

    def log_gain(f):
        return np.log(np.abs(_open_loop(loop, np.atleast_1d(f))))

    values = log_gain(grid)
    crossing = np.flatnonzero((values[:-1] > 0) != (values[1:] > 0))
    if crossing.size != 1:
        raise MeasureError(f"|L| crosses 1 {crossing.size} times in {SEARCH_HZ[0]:g} to {SEARCH_HZ[1]:g} Hz")
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    return float(brentq(lambda f: log_gain(f)[0], low, high, xtol=1e-9 * low, rtol=1e-12))


def phase_margin_deg(params):
    """180 degrees plus the open-loop phase at the crossover."""
    loop = _loop(params)
    return float(180 + _phase_deg(loop, np.array([crossover_hz(params)]))[0])


def closed_loop_3db_hz(params):
    """Frequency where |L/(1+L)| first falls 3 dB below its low-frequency value."""
    loop = _loop(params)
    grid = np.geomspace(*SEARCH_HZ, GRID_POINTS)

    def closed(f):
        gain = _open_loop(loop, np.atleast_1d(f))
        return np.abs(gain / (1 + gain))

    level = closed(10.0)[0] / math.sqrt(2)
    values = closed(grid) - level
    crossing = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if crossing.size == 0 or values[0] <= 0:
        raise MeasureError("closed-loop gain does not fall 3 dB inside the search range")
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    return float(brentq(lambda f: closed(f)[0] - level, low, high, xtol=1e-9 * low, rtol=1e-12))


# -- Step response ------------------------------------------------------------

def _step_system(loop):
    """State space from reference time offset (s) to vctrl (V), time in TIME_UNIT."""
    zero = loop["r1"] * loop["c1"] / TIME_UNIT
    pole = loop["r_dec"] * loop["c_dec"] / TIME_UNIT
    total = loop["c_node"] + loop["c1"] + loop["c_dec"]

    # Z = D / (p N) with p = s TIME_UNIT, capacitances scaled by their sum
    numerator = np.polymul([zero, 1], [pole, 1])
    capacitance = np.polyadd(loop["c_node"] * numerator,
                             np.polyadd(loop["c1"] * np.array([pole, 1]), loop["c_dec"] * np.array([zero, 1])))
    denominator = np.polymul(np.trim_zeros(capacitance / total, "f"), [1, 0])
    impedance = control.ss(control.tf(np.trim_zeros(numerator, "f") * TIME_UNIT / total, denominator))

    delay = control.ss(control.tf(*control.pade(loop["tau"] / TIME_UNIT, PADE_ORDER)))
    forward = (loop["i_cp"] * loop["f_ref"]) * control.series(delay, impedance)

    # tuning node and VCO, back to feedback time offset
    gain = loop["kvco"] * TIME_UNIT / (loop["n_div"] * loop["f_ref"])
    back = control.ss(control.tf([gain], np.trim_zeros([pole, 1, 0], "f")))
    return control.feedback(forward, back, sign=-1)


def step_response(params, t, step_s):
    """vctrl change (V) at times t after the reference edges move step_s earlier at t = 0."""
    loop = _loop(params)
    try:
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("times are not numeric") from None
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or np.any(t < 0):
        raise MeasureError("times must be a non-empty array of finite values from 0 on")
    try:
        step_s = float(step_s)
    except (TypeError, ValueError):
        raise MeasureError(f"step is not a number: {step_s!r}") from None
    if not math.isfinite(step_s):
        raise MeasureError(f"step is {step_s}")

    # Sum the modes of the closed loop, checked against one matrix exponential
    # because a nearly defective realisation would make the modal sum wrong.
    system = _step_system(loop)
    a, b, c, d = (np.asarray(matrix) for matrix in (system.A, system.B, system.C, system.D))
    poles, vectors = np.linalg.eig(a)
    residues = (c @ vectors)[0] * np.linalg.solve(vectors, b)[:, 0]
    scaled = t / TIME_UNIT
    exponent = np.outer(scaled, poles)
    small = np.abs(poles) < 1e-12
    integral = np.where(small, scaled[:, None], np.expm1(exponent) / np.where(small, 1, poles))
    response = (integral @ residues).real + d[0, 0]

    size = a.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    last = c[0] @ expm(augmented * scaled.max())[:size, size] + d[0, 0]
    if abs(response[np.argmax(scaled)] - last) > 1e-6 * max(1.0, np.abs(response).max()):
        raise MeasureError("step response modes are ill-conditioned")
    return response * step_s


# -- Figures over bands -------------------------------------------------------

def loop_figures(params, kvcos):
    """Bandwidth, margin and closed-loop -3 dB extremes over the given Kvco values."""
    _loop(params)
    try:
        kvcos = list(kvcos)
    except TypeError:
        raise MeasureError("kvcos is not a list") from None
    if not kvcos:
        raise MeasureError("no Kvco given")

    rows = []
    for kvco in kvcos:
        loop = dict(params, kvco=kvco)
        rows.append((crossover_hz(loop), phase_margin_deg(loop), closed_loop_3db_hz(loop)))
    bandwidth, margin, corner = np.array(rows).T
    return dict(bw_min_mhz=float(bandwidth.min() / 1e6),
                bw_max_mhz=float(bandwidth.max() / 1e6),
                pm_min_deg=float(margin.min()),
                f3db_min_mhz=float(corner.min() / 1e6),
                f3db_max_mhz=float(corner.max() / 1e6))
