# ============================================================================
# noise_budget.py      phase noise and jitter budget of the loop
# ============================================================================
"""VCO phase noise from the ISF and device noise, loop shaping and jitter.

Every figure here is an estimate from simulated sensitivities and device
noise densities. ngspice has no periodic noise analysis and its devices are
silent in transient, so no noise is ever simulated in the time domain.
"""

import math
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import loopmodel                                         # noqa: E402
import measure                                           # noqa: E402
from measure import MeasureError                         # noqa: E402

BOLTZMANN   = 1.380649e-23
BAND_HZ     = (1e4, 62.5e6)
GRID_POINTS = 2001
FINE_PHASES = 720


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array(values, name, minimum=1, positive=False, nonnegative=False):
    array = measure._vector(values, name, minimum)
    if positive and np.any(array <= 0):
        raise MeasureError(f"{name} must be positive")
    if nonnegative and np.any(array < 0):
        raise MeasureError(f"{name} must not be negative")
    return array


def _phases(values, name, minimum):
    phases = _array(values, name, minimum)
    if np.any(phases < 0) or np.any(phases >= 1):
        raise MeasureError(f"{name} must lie in [0, 1) cycles")
    if np.unique(phases).size != phases.size:
        raise MeasureError(f"{name} holds a phase twice")
    return phases


def _scalar(value, name):
    if isinstance(value, bool):
        raise MeasureError(f"{name} is not a number: {value!r}")
    number = measure._number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {value!r}")
    return number


# ----------------------------------------------------------------------------
# Free-running VCO
# ----------------------------------------------------------------------------

def periodic(phases, values, grid):
    """values given at phases (cycles), linear over one cycle with wrap-around, at grid."""
    phases = _phases(phases, "phases", 2)
    values = _array(values, "values", phases.size)
    if values.size != phases.size:
        raise MeasureError(f"{phases.size} phases but {values.size} values")
    return np.interp(grid, phases, values, period=1.0)


def differential(phases, sensitivity, grid):
    """Part of the sensitivity that is odd over half a cycle, (s(x) - s(x + 1/2)) / 2."""
    return (periodic(phases, sensitivity, grid) - periodic(phases, sensitivity, (grid + 0.5) % 1.0)) / 2


def free_running(isf_phases, sensitivity, bias_phases, sources, f):
    """One-sided phase noise (rad^2/Hz) of each source at offsets f, free-running.

    sensitivity is the phase step per charge (rad/C) of a kick into outp at
    isf_phases, and outn takes it half a cycle later. Each source holds four
    arrays, one row per device and one column per bias phase: the white
    density (A^2/Hz) and the flicker coefficient (A^2, density times
    frequency) of the device's current into outp, then the same into outn.
    .noise gives no sign, so the two node currents of a device are taken
    with the relative sign that gives the larger share.
    """
    f = _array(f, "offset frequencies", positive=True)
    bias_phases = _phases(bias_phases, "bias phases", 2)
    if not isinstance(sources, Mapping) or not sources:
        raise MeasureError("no noise sources given")
    grid = (np.arange(FINE_PHASES) + 0.5) / FINE_PHASES
    slope_p = periodic(isf_phases, sensitivity, grid)
    slope_n = periodic(isf_phases, sensitivity, (grid + 0.5) % 1.0)

    result = {}
    for name, parts in sources.items():
        try:
            parts = [np.atleast_2d(np.asarray(part, dtype=float)) for part in parts]
        except (TypeError, ValueError):
            raise MeasureError(f"source {name}: not arrays of numbers") from None
        if len(parts) != 4:
            raise MeasureError(f"source {name}: needs white and flicker into outp and into outn")
        for part in parts:
            if part.ndim != 2 or part.shape != parts[0].shape or part.shape[1] != bias_phases.size \
                    or part.shape[0] == 0:
                raise MeasureError(f"source {name}: one row a device, one value a bias phase, alike in all four")
            if not np.all(np.isfinite(part)) or np.any(part < 0):
                raise MeasureError(f"source {name}: densities must be finite and not negative")
        white_p, flicker_p, white_n, flicker_n = (
            np.sqrt([np.interp(grid, bias_phases, row, period=1.0) for row in part]) for part in parts)

        # Hajimiri and Lee: white noise through the rms of the effective
        # ISF, flicker through its mean, each device on its own
        squares = np.mean((white_p * slope_p) ** 2 + (white_n * slope_n) ** 2, axis=1)
        cross = 2 * np.mean(white_p * slope_p * white_n * slope_n, axis=1)
        white = np.sum(squares + np.abs(cross))
        flicker = np.sum((np.abs(flicker_p @ slope_p) / grid.size + np.abs(flicker_n @ slope_n) / grid.size) ** 2)
        result[name] = (white + flicker / f) / (2 * np.pi * f) ** 2
    return result


def tail_node(isf_phases, sensitivity, bias_phases, parts, f):
    """One-sided phase noise (rad^2/Hz) at offsets f of the currents into the tail node, free-running.

    The tail ISF repeats every half cycle, so sensitivity (rad/C) is given
    at isf_phases in units of half a cycle. parts holds the white density
    (A^2/Hz) near twice the oscillation frequency, one row per device and
    one column per bias phase (cycles), and the whole density at each
    offset, (device, bias phase, offset). The ISF's mean takes the noise at
    the offset, flicker included, and the rest of the effective ISF the
    noise near its harmonics.
    """
    f = _array(f, "offset frequencies", positive=True)
    bias_phases = _phases(bias_phases, "bias phases", 2)
    if len(parts) != 2:
        raise MeasureError("tail: needs the white density near the harmonics and the density at the offsets")
    try:
        high, near = np.asarray(parts[0], dtype=float), np.asarray(parts[1], dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("tail: not arrays of numbers") from None
    if high.ndim != 2 or high.shape[0] == 0 or high.shape[1] != bias_phases.size \
            or near.shape != high.shape + (f.size,):
        raise MeasureError("tail: one row a device and one column a bias phase, and one density an offset")
    for part in (high, near):
        if not np.all(np.isfinite(part)) or np.any(part < 0):
            raise MeasureError("tail: densities must be finite and not negative")
    grid = (np.arange(FINE_PHASES) + 0.5) / FINE_PHASES
    slope = periodic(isf_phases, sensitivity, (2 * grid) % 1.0)

    # linear in phase between the bias points, as the tank nodes take it
    hats = np.array([np.interp(grid, bias_phases, row, period=1.0) for row in np.eye(bias_phases.size)]).T
    effective = np.sqrt(high @ hats.T) * slope
    ripple = np.sum(np.mean(effective**2, axis=1) - np.mean(effective, axis=1) ** 2)
    mean = sum((slope @ np.sqrt(hats @ device) / grid.size) ** 2 for device in near)
    return (ripple + mean) / (2 * np.pi * f) ** 2


def across_tank(isf_phases, sensitivity, density, f):
    """One-sided phase noise (rad^2/Hz) of a stationary current density (A^2/Hz) between outp and outn."""
    f = _array(f, "offset frequencies", positive=True)
    density = _scalar(density, "density")
    grid = (np.arange(FINE_PHASES) + 0.5) / FINE_PHASES
    slope = 2 * differential(isf_phases, sensitivity, grid)
    return np.mean(slope**2) * density / (2 * np.pi * f) ** 2


def flicker_corner(f, density):
    """Offset (Hz) where the 1/f^3 part of a free-running phase noise meets its 1/f^2 part.

    The fit also holds a 1/f^4 part, which the tail gate filter's resistor
    gives below the filter's pole. Each point is weighted by its own size
    and no part may be negative.
    """
    f = _array(f, "offset frequencies", 2, positive=True)
    density = _array(density, "phase noise density", f.size, positive=True)
    if density.size != f.size:
        raise MeasureError(f"{f.size} frequencies but {density.size} densities")
    scaled = density * (2 * np.pi * f) ** 2
    columns = np.column_stack([np.ones(f.size), 1 / f, 1 / f**2]) / scaled[:, None]
    norms = np.max(columns, axis=0)
    parts, _ = nnls(columns / norms, np.ones(f.size))
    white, flicker, _ = parts / norms
    if white <= 0:
        raise MeasureError("phase noise has no 1/f^2 part")
    return float(flicker / white)


def resistor_white(resistance, temp_c):
    """Thermal current density 4kT/R (A^2/Hz)."""
    return 4 * BOLTZMANN * (temp_c + 273.15) / _scalar(resistance, "resistance")


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def shaped(params, f, vco=None, current=None):
    """One-sided phase noise at the output of each source through the closed loop.

    vco maps names to free-running phase noise (rad^2/Hz), shaped by
    1/(1+L). current maps names to noise current densities into vctrl
    (A^2/Hz), referred to the reference phase by 2 pi / i_cp and shaped by
    N L/(1+L).
    """
    f = _array(f, "offset frequencies", positive=True)
    gain = loopmodel.open_loop(params, f)
    low = np.abs(1 / (1 + gain)) ** 2
    high = np.abs(params["n_div"] * gain / (1 + gain)) ** 2 * (2 * np.pi / params["i_cp"]) ** 2
    result = {}
    for group, transfer in ((vco, low), (current, high)):
        for name, density in (group or {}).items():
            density = _array(density, f"{name} density", f.size, nonnegative=True)
            if density.size != f.size:
                raise MeasureError(f"{name}: one density per frequency needed")
            if name in result:
                raise MeasureError(f"source {name} given twice")
            result[name] = transfer * density
    if not result:
        raise MeasureError("no noise sources given")
    return result


def r1_current(params, f, temp_c):
    """Thermal noise of R1 as the current it drives into vctrl through C1 (A^2/Hz)."""
    f = _array(f, "offset frequencies", positive=True)
    r1, c1 = _scalar(params["r1"], "r1"), _scalar(params["c1"], "c1")
    branch = 1 / (r1 + 1 / (2j * np.pi * f * c1))
    return 4 * BOLTZMANN * (temp_c + 273.15) * r1 * np.abs(branch) ** 2


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def offsets(band=BAND_HZ, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def jitter_s(f, density, f_carrier, band=BAND_HZ):
    """rms jitter (s) of a one-sided phase noise density (rad^2/Hz) over band."""
    f = _array(f, "offset frequencies", 2, positive=True)
    density = _array(density, "phase noise density", f.size, nonnegative=True)
    if density.size != f.size:
        raise MeasureError(f"{f.size} frequencies but {density.size} densities")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("offset frequencies are not increasing")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasureError(f"densities cover {f[0]:g} to {f[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    variance = np.trapezoid(density[inside], f[inside])
    return math.sqrt(variance) / (2 * np.pi * _scalar(f_carrier, "carrier frequency"))


def ssb_dbc(density):
    """L(f) in dBc/Hz of a one-sided phase noise density (rad^2/Hz)."""
    density = _array(density, "phase noise density", positive=True)
    return 10 * np.log10(density / 2)


def shares(f, densities, f_carrier, band=BAND_HZ):
    """Jitter (s) of the sum and each source's share of the variance (%)."""
    if not densities:
        raise MeasureError("no noise sources given")
    parts = {name: jitter_s(f, density, f_carrier, band) ** 2 for name, density in densities.items()}
    total = sum(parts.values())
    if total <= 0:
        raise MeasureError("the sources add up to no jitter")
    return math.sqrt(total), {name: 100 * part / total for name, part in parts.items()}
