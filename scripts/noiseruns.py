# ============================================================================
# noiseruns.py      ISF, device noise and jitter budget runs
# ============================================================================
"""Runs of the noise bench and the measurements that feed the jitter budget.

Random jitter here is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the VCO's sensitivity comes
from charge kicks in a noiseless transient and the noise from .noise at
fixed bias points.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import benchrun                                          # noqa: E402
import blockruns                                         # noqa: E402
import loopmodel                                         # noqa: E402
import measure                                           # noqa: E402
import noise_budget                                      # noqa: E402
import settled                                           # noqa: E402
import spicerun                                          # noqa: E402
import vcoruns                                           # noqa: E402
from benchrun import report, simulate                    # noqa: E402
from measure import MeasureError                         # noqa: E402

TARGET = 4.0e9
F_REF  = 125e6
T_REF  = 1 / F_REF
N_DIV  = 32
VCO    = "xvco"

# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------
# Kicks sit 8 cycles apart. The first 20 go into outp, each 1/20 cycle
# later in phase than the one before, and the next 4 carry twice the charge
# at the phases of kicks 0, 5, 10 and 15, to check that the response is
# linear. A kick's crossing error falls by about 0.6 a cycle at typical and
# 0.75 at slow, and the 6 crossings after each kick are left out of the fit.
#
# The last 12 go into the tail node, with the same charges. Its ISF repeats
# every half cycle, because the pair steers the tail current into each tank
# node in turn, so the 10 tail phases are staggered to fall on 10 different
# twentieths of a half cycle. The 2 tail checks carry twice the charge half
# a cycle after tail kicks 0 and 5, so they test linearity and the
# half-cycle symmetry together.
#
# The run takes a maximum step of T/100. Against T/200 at typical, the ISF
# over the cycle read 0.8 % higher in rms at outp, 2.4 % higher in rms and
# 3.5 % in mean at the tail, and the jitter 0.04 % higher; at slow all of
# them within 2 %. The coarser run is also 1 MHz slower, so its kicks land
# on slightly other phases.

KICK_CURRENT  = 4e-3
KICK_EDGE     = 1.25e-12
KICK_FLAT     = 2.5e-12
KICK_CHARGE   = KICK_CURRENT * (KICK_EDGE + KICK_FLAT)
KICKS         = 20
CHECKS        = 4
TAIL_KICKS    = 10
TAIL_CHECKS   = 2
TAIL_CHARGE   = KICK_CHARGE
TAIL_NODE     = "xvco.xcore.source"
SPACING       = 8
SETTLE        = 6
FIRST_KICK    = 5e-9
FIT_START     = 2.5e-9
TAIL_CYCLES   = 10
STEPS         = 100
DEGREE        = 8

# Pushing: a steady current into the tail node against a run without it.
# The tail path also has a slow part (swing and common mode through the
# varactors) that outlasts the 8 cycles between kicks, so the kicks' mean
# reads low. The measured pushing stands in for the mean where it is larger.
# Both runs start from the core's voltages at the end of the kicked run, so
# the step comes as soon as the tank has grown from its 40 mV start, and
# the windows lie 14 to 24 ns and 24 to 44 ns after it. Whatever the start
# still drifts is common to both runs, and the run without the current
# takes it off.
PUSH_CURRENT  = 50e-6
PUSH_START    = 3e-9
PUSH_STEP     = 5e-12
PUSH_BEFORE   = (1.5e-9, 3e-9)
PUSH_WINDOWS  = ((17e-9, 27e-9), (27e-9, 47e-9))
PUSH_STOP     = 47e-9

BIAS_POINTS   = 10
RHOLD         = 1.0
TAIL_HOLD     = 1.0
COIL_L        = 1.0e-9
COIL_R        = 2.51

# device groups, first match wins, and the rest are bench parts
TANK_GROUPS = (
    ("vco_pair",     ("xcore.xn_", "xcore.xp_")),
    ("vco_tail",     ("xcore.xtail", "xcore.xdiode", "xcore.xpass", "xcore.xfilt_", "xcore.xfast_", "xcore.xbyp_",
                      "xcore.xoff", "xbias.")),
    ("vco_bank",     ("xbank.",)),
    ("vco_loads",    ("xdiv.", "xbuf.", "xspine.")),
    ("vco_varactor", ("xcore.",)),
)
PUMP_GROUPS = (
    ("pump",      ("xpump.",)),
    ("pump_bias", ("xbias.",)),
)


# ----------------------------------------------------------------------------
# ISF from charge kicks
# ----------------------------------------------------------------------------

def tail_phases(count=TAIL_KICKS):
    """Kick phases (cycles) over one cycle that fall on count different places of a half cycle."""
    return [k / count + (k % 2) / (2 * count) for k in range(count)]


def kick_plan(period, first=FIRST_KICK):
    """Start times, charges and nodes ("outp" or "tail") of the kicks for an oscillator of the given period."""
    period = measure._number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    tail = tail_phases()
    phases = [k / KICKS for k in range(KICKS)] + [k / CHECKS for k in range(CHECKS)]
    phases += tail + [(tail[k * TAIL_KICKS // TAIL_CHECKS] + 0.5) % 1.0 for k in range(TAIL_CHECKS)]
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * CHECKS
    charges += [TAIL_CHARGE] * TAIL_KICKS + [2 * TAIL_CHARGE] * TAIL_CHECKS
    nodes = ["outp"] * (KICKS + CHECKS) + ["tail"] * (TAIL_KICKS + TAIL_CHECKS)
    times = [first + (slot * SPACING + phase) * period for slot, phase in enumerate(phases)]
    return np.array(times), np.array(charges), np.array(nodes)


def kick_source(times, charges, nodes=None):
    """ikick into outp and ikick_tail into the tail node: one trapezoid of charge q a kick, from ground."""
    nodes = np.full(len(times), "outp") if nodes is None else np.asarray(nodes)
    if len(nodes) != len(times) or len(charges) != len(times):
        raise MeasureError("one charge and one node per kick needed")
    if not set(nodes) <= {"outp", "tail"}:
        raise MeasureError(f"kicks only go into outp or the tail, not {sorted(set(nodes))}")
    text = ""
    for element, node, net in (("ikick", "outp", "outp"), ("ikick_tail", "tail", TAIL_NODE)):
        points = ["0 0"]
        for start, charge in zip(np.asarray(times)[nodes == node], np.asarray(charges)[nodes == node]):
            current = charge / (KICK_EDGE + KICK_FLAT)
            points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                       f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                       f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
        if len(points) > 1:
            text += "\n".join([f"{element} 0 {net} pwl("] + [f"+ {point}" for point in points] + ["+ )"]) + "\n"
    return text


def kick_centres(times):
    return np.asarray(times, dtype=float) + KICK_EDGE + KICK_FLAT / 2


def isf_steps(crossings, kicks, settle=SETTLE, degree=DEGREE, start=None, covariance=False):
    """Phase (cycles) and crossing-time step (s) of each kick, the period and the fit residual.

    The crossing times are one smooth drift, a polynomial in the cycle
    count, plus one step after each kick. The settle crossings from the
    first one after a kick are left out, while the amplitude recovers. With
    covariance, the steps' covariance (s^2) from the residual follows.
    """
    crossings = measure._increasing(crossings, "crossings", 8)
    kicks = measure._increasing(kicks, "kick times", 1)
    if start is not None:
        crossings = crossings[crossings >= start]
    if kicks[0] <= crossings[1] or kicks[-1] >= crossings[-1]:
        raise MeasureError("kicks must lie inside the crossings, after the second")
    after = np.searchsorted(crossings, kicks)
    if np.any(after[1:] - after[:-1] <= settle) or crossings.size - after[-1] <= settle:
        raise MeasureError(f"a kick leaves no settled crossing before the next ({settle} left out)")

    index = np.arange(crossings.size)
    used = np.ones(crossings.size, dtype=bool)
    for first in after:
        used[first:first + settle] = False
    span = np.polynomial.legendre.legvander(2 * index / (crossings.size - 1) - 1, degree)
    steps = (index[:, None] >= after[None, :]).astype(float)
    design = np.hstack([span, steps])[used]
    if design.shape[0] <= design.shape[1]:
        raise MeasureError(f"{design.shape[0]} crossings for {design.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(design, crossings[used], rcond=None)
    residual = crossings[used] - design @ solution

    periods = np.diff(crossings)
    clean = np.concatenate([[True], used[1:] & used[:-1]])[1:]
    period = float(np.median(periods[clean]))
    previous = crossings[after - 1] - crossings[after - 2]
    phases = ((kicks - crossings[after - 1]) / previous) % 1.0
    rms = float(np.sqrt(np.mean(residual**2)))
    if not covariance:
        return phases, solution[degree + 1:], period, rms
    spread = np.sum(residual**2) / (design.shape[0] - design.shape[1])
    inverse = np.linalg.pinv(design.T @ design)[degree + 1:, degree + 1:]
    return phases, solution[degree + 1:], period, rms, spread * inverse


def isf_from_steps(phases, steps, charges, period):
    """Phase step per charge (rad/C) of each kick; a later crossing is a negative phase step."""
    phases = measure._vector(phases, "phases")
    steps = measure._vector(steps, "steps", phases.size)
    charges = measure._vector(charges, "charges", phases.size)
    if steps.size != phases.size or charges.size != phases.size:
        raise MeasureError("one step and one charge per kick needed")
    if np.any(charges == 0):
        raise MeasureError("a kick has no charge")
    return -2 * np.pi * steps / measure._number(period, "period") / charges


def linearity(phases, sensitivity, charges):
    """Response of the larger kicks over that of the small kicks at the same phase (interpolated), 1 when linear."""
    phases = measure._vector(phases, "phases")
    sensitivity = measure._vector(sensitivity, "sensitivity", phases.size)
    charges = measure._vector(charges, "charges", phases.size)
    small = charges.min()
    large = charges > 1.5 * small
    if not np.any(large):
        raise MeasureError("no larger kicks to check linearity with")
    base = ~large
    big = sensitivity[large]
    ref = noise_budget.periodic(phases[base], sensitivity[base], phases[large])
    return float(np.sum(big * ref) / np.sum(ref**2))


def mean_error(steps_covariance, charges, period):
    """Standard error (rad/C) of the mean phase step per charge of kicks whose steps have the given covariance."""
    charges = measure._vector(charges, "charges")
    covariance = np.asarray(steps_covariance, dtype=float)
    if covariance.shape != (charges.size, charges.size) or not np.all(np.isfinite(covariance)):
        raise MeasureError("one covariance row and column per kick needed")
    if np.any(charges == 0):
        raise MeasureError("a kick has no charge")
    weights = -2 * np.pi / measure._number(period, "period") / charges / charges.size
    variance = float(weights @ covariance @ weights)
    if variance < 0:
        raise MeasureError("the step covariance is not positive")
    return float(np.sqrt(variance))


def split_kicks(phases, sensitivity, charges, nodes):
    """ISF samples by node: the outp kicks over one cycle, the tail kicks over half a cycle.

    Each entry holds the phases (cycles, or half cycles for the tail), the
    phase step per charge and the charges of every kick, and a mask of the
    kicks of the smallest charge.
    """
    phases = measure._vector(phases, "phases")
    sensitivity = measure._vector(sensitivity, "sensitivity", phases.size)
    charges = measure._vector(charges, "charges", phases.size)
    nodes = np.asarray(nodes)
    if not (sensitivity.size == charges.size == nodes.size == phases.size):
        raise MeasureError("one phase, step, charge and node per kick needed")
    if not set(nodes) <= {"outp", "tail"}:
        raise MeasureError(f"kicks only go into outp or the tail, not {sorted(set(nodes))}")
    found = {}
    for node, scale in (("outp", 1.0), ("tail", 2.0)):
        picked = nodes == node
        if not np.any(picked):
            raise MeasureError(f"no kicks into {node}")
        here = charges[picked]
        base = here <= 1.5 * here.min()
        if np.sum(base) < 4:
            raise MeasureError(f"{np.sum(base)} kicks of the smallest charge into {node}, 4 or more needed")
        found[node] = dict(phases=(scale * phases[picked]) % 1.0, sensitivity=sensitivity[picked], charges=here,
                           base=base, index=np.flatnonzero(picked))
    return found


def bias_points(t, vp, vn, crossings, before, count=BIAS_POINTS, vs=None):
    """(phase, v(outp), v(outn)) at count phases of the last whole cycle before a time, and v(tail) if given."""
    crossings = measure._increasing(crossings, "crossings", 2)
    last = np.flatnonzero(crossings < before)
    if last.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = crossings[last[-2]], crossings[last[-1]]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    points = [(float(x), float(np.interp(s, t, vp)), float(np.interp(s, t, vn))) for x, s in zip(phases, times)]
    if vs is None:
        return points
    return [point + (float(np.interp(s, t, vs)),) for point, s in zip(points, times)]


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    row = 0
    while row < len(lines) and not lines[row].startswith("Values:"):
        line = lines[row]
        if line.startswith("Variables:"):
            row += 1
            while row < len(lines) and lines[row].startswith("\t"):
                fields = lines[row].split("\t")
                if len(fields) < 4:
                    raise MeasureError(f"{path} line {row + 1}: not a variable line")
                names.append(fields[2])
                row += 1
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        row += 1
    if row == len(lines) or not names:
        raise MeasureError(f"{path}: no variables or no values")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    numbers = []
    for number, line in enumerate(lines[row + 1:], row + 2):
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if len(words) == 2 and (len(numbers) - 1) % count != 0:
            raise MeasureError(f"{path} line {number}: point index out of place")
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinity in the data")
    return {name: table[:, column] for column, name in enumerate(names)}


FLICKER = re.compile(r"flicker|1/f|1overf")

# the element inside a kit subcircuit, which names no device of its own
KIT_LEAF = re.compile(r"nsg13_\w+|n?r\d+")


def device_name(total):
    """Instance of a noise total: onoise_n.xcore.xn_p.nsg13_lv_nmos is xcore.xn_p, onoise_r.xbank.rfloat0 is xbank.rfloat0."""
    fields = total[len("onoise_"):].split(".")
    if len(fields) == 1:
        return fields[0]
    path = fields[1:]
    if len(path) >= 2 and KIT_LEAF.fullmatch(path[-1]):
        path = path[:-1]
    return ".".join(path)


def device_noise(vectors, rhold, f_white):
    """White density at f_white and flicker coefficient of each device's current (A^2/Hz, A^2)."""
    return {key: (whites[0], flicker) for key, (whites, flicker) in device_spectra(vectors, rhold, (f_white,)).items()}


def _contributions(vectors):
    """Frequencies, and each device total's name with the names of its parts, checked against the spectrum."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise vectors hold no frequency or onoise_spectrum")
    f = measure._increasing(vectors["frequency"], "frequency", 2)
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError("noise vectors hold no device contributions")

    # a part is its total's name, then "_" or " " and more
    present = set(names)
    members = {}
    for name in names:
        cuts = [k for k in range(len("onoise_") + 1, len(name)) if name[k] in "_ " and name[:k] in present]
        members.setdefault(name[:cuts[0]] if cuts else name, []).append(name)
    summed = sum(vectors[total] ** 2 for total in members)
    if not np.allclose(summed, vectors["onoise_spectrum"] ** 2, rtol=1e-4, atol=0):
        raise MeasureError("device contributions do not add up to the output noise")
    return f, {total: [name for name in group if name != total] for total, group in members.items()}


def _frequencies(f, frequencies):
    frequencies = np.array([measure._number(value, "frequency") for value in frequencies])
    if frequencies.size == 0:
        raise MeasureError("no frequency to read the density at")
    if np.any(frequencies <= f[0]) or np.any(frequencies > f[-1]):
        raise MeasureError(f"noise sweep {f[0]:g} to {f[-1]:g} Hz misses {frequencies.min():g} to "
                           f"{frequencies.max():g} Hz")
    return frequencies


def device_spectra(vectors, rhold, frequencies):
    """White densities at each frequency and flicker coefficient of each device's current (A^2/Hz, A^2).

    The noise output is a voltage across rhold. Each device's total is
    checked against its parts and the sum of all totals against the
    output spectrum.
    """
    f, totals = _contributions(vectors)
    frequencies = _frequencies(f, frequencies)
    found = {}
    for total, parts in totals.items():
        flicker = sum((vectors[name] ** 2 for name in parts if FLICKER.search(name[len(total):])),
                      np.zeros_like(f))
        power = vectors[total] ** 2
        white = np.exp(np.interp(np.log(frequencies), np.log(f), np.log(np.maximum(power - flicker, 1e-300))))
        key = device_name(total)
        if key in found:
            raise MeasureError(f"device {key} listed twice")
        found[key] = (tuple(float(value) / rhold**2 for value in white), float(flicker[0] * f[0]) / rhold**2)
    return found


def device_densities(vectors, rhold, frequencies):
    """Whole density (A^2/Hz, white and flicker) of each device's current at each frequency, log-log between points."""
    f, totals = _contributions(vectors)
    frequencies = _frequencies(f, frequencies)
    found = {}
    for total in totals:
        key = device_name(total)
        if key in found:
            raise MeasureError(f"device {key} listed twice")
        power = np.maximum(vectors[total] ** 2, 1e-300)
        found[key] = np.exp(np.interp(np.log(frequencies), np.log(f), np.log(power))) / rhold**2
    return found


def grouped(devices, groups):
    """Device names by group; the bench parts left over are returned apart."""
    members, bench = {}, []
    for device in devices:
        for name, prefixes in groups:
            if device.startswith(prefixes):
                members.setdefault(name, []).append(device)
                break
        else:
            bench.append(device)
    if not members:
        raise MeasureError("no device of the circuit found in the noise output")
    return members, bench


# ----------------------------------------------------------------------------
# Pushing by the tail current
# ----------------------------------------------------------------------------

def push_source(current, start=PUSH_START):
    """ikick_tail: current into the tail node from start on, or none at all."""
    current = measure._number(current, "current")
    if current == 0:
        return f"ikick_tail 0 {TAIL_NODE} pwl(0 0 1e-6 0)\n"
    return f"ikick_tail 0 {TAIL_NODE} pwl(0 0 {start:.6e} 0 {start + 0.1e-9:.6e} {current:.6e})\n"


def window_frequency(crossings, start, stop):
    """Mean frequency (Hz) of the rising crossings inside a window."""
    crossings = measure._increasing(crossings, "crossings", 2)
    inside = crossings[(crossings >= start) & (crossings < stop)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} crossings between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def running(t, v, windows, run):
    """Fails a run whose swing shows a stopped oscillator in any of the windows."""
    dead = []
    for start, stop in windows:
        reason = measure.dead_swing(*measure.swing(t, v, start, stop))
        if reason:
            dead.append(f"{run}, {start * 1e9:g} to {stop * 1e9:g} ns: {reason}")
    if dead:
        raise MeasureError("no oscillation, " + "; ".join(dead))


def push_shifts(reference, pushed, before=PUSH_BEFORE, windows=PUSH_WINDOWS):
    """Frequency of the pushed run less the reference, before the step and in each later window (Hz)."""
    return [window_frequency(pushed, *window) - window_frequency(reference, *window)
            for window in (before, *windows)]


def larger_shift(shifts):
    """The shift of largest magnitude, with its sign."""
    shifts = measure._vector(shifts, "pushing shifts")
    return float(shifts[np.argmax(np.abs(shifts))])


def tail_mean(phases, sensitivity):
    """Mean over the cycle of the tail ISF (rad/C), given over half a cycle."""
    grid = (np.arange(noise_budget.FINE_PHASES) + 0.5) / noise_budget.FINE_PHASES
    return float(np.mean(noise_budget.periodic(phases, sensitivity, grid)))


def pushed_sensitivity(phases, sensitivity, shift, current):
    """Tail ISF (rad/C) with its mean raised to the measured pushing where that is larger.

    A steady current I into the tail node moves the frequency by
    mean(ISF) I / (2 pi).
    """
    shift = measure._number(shift, "pushing shift")
    current = measure._number(current, "pushing current")
    if current == 0:
        raise MeasureError("pushing current must not be zero")
    sensitivity = np.asarray(sensitivity, dtype=float)
    kicked = tail_mean(phases, sensitivity)
    pushed = 2 * np.pi * shift / current
    if abs(pushed) <= abs(kicked):
        return sensitivity, kicked, pushed
    return sensitivity - kicked + pushed, kicked, pushed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def isf_run(folder, code, vctrl):
    """Kicked transient of the VCO on its loads; ISF samples, linearity, bias points and the core's final voltages."""
    period = 1 / TARGET
    times, charges, nodes = kick_plan(period, FIRST_KICK)
    tstop = times[-1] + (SPACING + TAIL_CYCLES) * period
    run = folder / "noise_isf"
    run.mkdir(parents=True, exist_ok=True)
    (run / "kicks.spice").write_text(kick_source(times, charges, nodes))
    log = simulate("noise_isf", run, dict(code=code, vctrl=vctrl, tstop=f"{tstop:.6e}", tstep=f"{period / STEPS:.6e}"),
                   kind="noise_isf", extra=settled.capture(VCO, tstop))
    found = isf_figures(folder, measure.read_wrdata(run / "isf.txt"), times, charges, nodes)
    return dict(found, snapshot=settled.read(log))


def isf_figures(folder, wave, times, charges, nodes, fit_start=FIT_START):
    """ISF figures of a kicked run's waveform, given its kick plan."""
    t, vp, vn = wave["time"], wave["v(outp)"], wave["v(outn)"]
    if f"v({TAIL_NODE})" not in wave:
        raise MeasureError(f"isf.txt holds no v({TAIL_NODE})")
    vs = wave[f"v({TAIL_NODE})"]
    running(t, vp - vn, [(fit_start, float(t[-1]))], "kicked run")
    rising = measure.crossings(t, vp - vn, 0.0, "rise")
    phases, steps, period, residual, covariance = isf_steps(rising, kick_centres(times), start=fit_start,
                                                            covariance=True)
    sensitivity = isf_from_steps(phases, steps, charges, period)
    report("f_isf_ghz", 1 / period / 1e9)
    report("isf_fit_residual_fs", residual * 1e15)

    # q_max of one tank node: twice the coil's resonant capacitance times
    # the single-ended amplitude, only to print both ISFs in their usual scale
    last = (t >= times[0] - 2 * period) & (t < times[0])
    amplitude = float(vp[last].max() - vp[last].min()) / 2
    q_max = 2 / ((2 * np.pi / period) ** 2 * COIL_L) * amplitude
    report("q_max_fc", q_max * 1e15)

    # one crossing fewer left out after each kick shows how far the steps had settled
    shorter = isf_from_steps(*isf_steps(rising, kick_centres(times), settle=SETTLE - 1, start=fit_start)[:2],
                             charges, period)

    kicks = split_kicks(phases, sensitivity, charges, nodes)
    tank = kicks["outp"]
    base = tank["base"]
    isf = tank["sensitivity"][base] * q_max
    report("isf_linearity", linearity(tank["phases"], tank["sensitivity"], tank["charges"]))
    report("isf_rms", float(np.sqrt(np.mean(isf**2))))
    report("isf_dc", float(np.mean(isf)))
    report("isf_dc_settle_shift", float(np.mean(isf - shorter[tank["index"][base]] * q_max)))
    grid = (np.arange(noise_budget.FINE_PHASES) + 0.5) / noise_budget.FINE_PHASES
    odd = noise_budget.differential(tank["phases"][base], tank["sensitivity"][base], grid)
    even = noise_budget.periodic(tank["phases"][base], tank["sensitivity"][base], grid) - odd
    report("isf_common_pct", 100 * float(np.sqrt(np.mean(even**2) / np.mean(odd**2))))

    # tail ISF over half a cycle
    tail = kicks["tail"]
    single = tail["base"]
    isf_tail = tail["sensitivity"][single] * q_max
    picked = tail["index"][single]
    report("isf_tail_linearity", linearity(tail["phases"], tail["sensitivity"], tail["charges"]))
    report("isf_tail_rms", float(np.sqrt(np.mean(isf_tail**2))))
    report("isf_tail_dc", float(np.mean(isf_tail)))
    report("isf_tail_dc_error", mean_error(covariance[np.ix_(picked, picked)], charges[picked], period) * q_max)
    report("isf_tail_dc_settle_shift", float(np.mean(isf_tail - shorter[picked] * q_max)))

    np.savetxt(folder / "isf.txt", np.column_stack([phases, sensitivity * q_max, charges, nodes == "tail"]),
               header="phase (cycles), ISF, kick charge (C), 1 for a tail kick; generated by scripts/noiseruns.py")
    points = bias_points(t, vp, vn, rising, times[0], vs=vs)
    return dict(phases=tank["phases"][base], sensitivity=tank["sensitivity"][base], period=period, points=points,
                tail_phases=tail["phases"][single], tail_sensitivity=tail["sensitivity"][single])


def tank_runs(folder, code, vctrl, points, offsets, workers=2):
    """Device noise into each held tank node and into the held tail node at each bias point; two runs at a time.

    Each tank group is (white into outp, flicker into outp, white into
    outn, flicker into outn), one row a device and one column a bias point.
    The tail path is the white density into the tail node at twice the
    oscillation frequency (device, bias point) and its whole density at
    each offset (device, bias point, offset).
    """
    jobs = {f"tank_{k}": (folder / f"noise_tank_{k}", dict(code=code, vctrl=vctrl, vp=f"{vp:.5f}", vn=f"{vn:.5f}",
                                                           vs=f"{vs:.5f}", rhold=RHOLD))
            for k, (_, vp, vn, vs) in enumerate(points)}
    benchrun.simulate_side_by_side("noise_tank", jobs, kind="noise_tank", workers=workers)
    runs = {node: [device_noise(read_raw(folder / f"noise_tank_{k}" / f"tank_{node}.raw"), RHOLD, TARGET)
                   for k in range(len(points))] for node in ("outp", "outn")}
    tails = []
    for k in range(len(points)):
        vectors = read_raw(folder / f"noise_tank_{k}" / "tank_tail.raw")
        tails.append((device_noise(vectors, TAIL_HOLD, 2 * TARGET), device_densities(vectors, TAIL_HOLD, offsets)))
    first = runs["outp"][0]
    members, _ = grouped(first, TANK_GROUPS)
    if any(set(run) != set(first) for run in runs["outp"] + runs["outn"] + [run for pair in tails for run in pair]):
        raise MeasureError("the bias points or the analyses list different devices")
    tank = {name: tuple(np.array([[run[device][part] for run in runs[node]] for device in devices])
                        for node in ("outp", "outn") for part in (0, 1))
            for name, devices in members.items()}
    path = members["vco_tail"] if "vco_tail" in members else []
    if not path:
        raise MeasureError("no tail-path device found in the noise output")
    tail = (np.array([[white[device][0] for white, _ in tails] for device in path]),
            np.array([[whole[device] for _, whole in tails] for device in path]))
    return tank, tail


def pump_run(folder, vctrl):
    """Output noise current of the pump with both sides on, grouped."""
    simulate("noise_pump", folder / "noise_pump", dict(vctrl=vctrl, rhold=RHOLD), kind="noise_pump")
    devices = device_noise(read_raw(folder / "noise_pump" / "pump_noise.raw"), RHOLD, 1e6)
    members, _ = grouped(devices, PUMP_GROUPS)
    return {name: (sum(devices[device][0] for device in names), sum(devices[device][1] for device in names))
            for name, names in members.items()}


def push_run(folder, code, vctrl, snapshot):
    """Frequency shift (Hz) from a steady current into the tail node, in each window after the step."""
    calls = []
    for tag, current in (("ref", 0.0), ("step", PUSH_CURRENT)):
        run = folder / f"noise_push_{tag}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "kicks.spice").write_text(push_source(current))
        params = dict(code=code, vctrl=vctrl, tstop=f"{PUSH_STOP:.6e}", tstep=f"{PUSH_STEP:.6e}")
        calls.append((simulate, "noise_isf", run, params, f"push_{tag}", "noise_push", settled.initial(snapshot, VCO)))
    benchrun.side_by_side(*calls)
    rising = {}
    for tag in ("ref", "step"):
        wave = measure.read_wrdata(folder / f"noise_push_{tag}" / "isf.txt")
        vdiff = wave["v(outp)"] - wave["v(outn)"]
        running(wave["time"], vdiff, (PUSH_BEFORE, *PUSH_WINDOWS), f"pushing run {tag}")
        rising[tag] = measure.crossings(wave["time"], vdiff, 0.0, "rise")
    before, *after = push_shifts(rising["ref"], rising["step"])
    report("push_before_khz", before / 1e3)
    for k, shift in enumerate(after):
        report(f"push_{k}_khz", shift / 1e3)
    return larger_shift(after)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def loop_parts(folder, code, vctrl):
    """Pump gain and vctrl node at the kept band's 4.0 GHz point."""
    return blockruns.pump_gain(folder, vctrl), blockruns.node_caps(folder, code, vctrl)


def noise_bench(folder, vdd):
    code, points, _, _ = vcoruns.kept_band(folder, vdd, rails=False)
    vctrl, kvco = vcoruns.band_tuning(code, points)

    # The kicked transient is the longest run, so the loop's block runs go
    # beside it. The divider's delay of about 0.5 ns is under half a degree
    # of phase at the loop bandwidth, so the shaping leaves it out.
    found = blockruns.filter_values(folder)
    for name, value in found.items():
        report(name, value)
    isf, (gain, caps) = benchrun.side_by_side((isf_run, folder, code, vctrl), (loop_parts, folder, code, vctrl))
    params = dict(i_cp=gain["cp_gain_ua"] * 1e-6, r1=found["r1_kohm"] * 1e3, c1=found["c1_pf"] * 1e-12,
                  c_node=(caps["c_pump_pf"] + found["c2_pf"]) * 1e-12, r_dec=caps["r_dec_ohm"],
                  c_dec=caps["c_vco_pf"] * 1e-12, kvco=abs(kvco), n_div=N_DIV, f_ref=F_REF, t_div=0.0)
    report("bw_mhz", loopmodel.crossover_hz(params) / 1e6)

    tank, tail = tank_runs(folder, code, vctrl, isf["points"], noise_budget.offsets())
    pump = pump_run(folder, vctrl)
    shift = push_run(folder, code, vctrl, isf["snapshot"])
    raised, kicked, pushed = pushed_sensitivity(isf["tail_phases"], isf["tail_sensitivity"], shift, PUSH_CURRENT)
    report("push_predicted_khz", kicked * PUSH_CURRENT / (2 * np.pi) / 1e3)
    if kicked:
        report("push_over_kicks", pushed / kicked)
    isf = dict(isf, tail_sensitivity=raised)
    temp = spicerun.corner_temp()
    budget(folder, params, isf, tank, tail, pump, gain, temp)


def budget(folder, params, isf, tank, tail, pump, gain, temp):
    """Phase noise by source through the loop, jitter and each source's share."""
    f = noise_budget.offsets()
    bias = np.arange(BIAS_POINTS) / BIAS_POINTS

    # The tail path enters through the tail ISF. Its currents into the held
    # tank nodes give a second estimate, which is printed beside it.
    free = noise_budget.free_running(isf["phases"], isf["sensitivity"], bias,
                                     {name: parts for name, parts in tank.items() if name != "vco_tail"}, f)
    free["vco_tail"] = noise_budget.tail_node(isf["tail_phases"], isf["tail_sensitivity"], bias, tail, f)
    tank_nodes = noise_budget.free_running(isf["phases"], isf["sensitivity"], bias,
                                           {"vco_tail": tank["vco_tail"]}, f)["vco_tail"]

    # coil loss as its parallel resistor across the tank
    q_coil = 2 * np.pi / isf["period"] * COIL_L / COIL_R
    coil = noise_budget.resistor_white(COIL_R * (1 + q_coil**2), temp)
    free["vco_coil"] = noise_budget.across_tank(isf["phases"], isf["sensitivity"], coil, f)

    # Both pump sides flow for the reset pulse and one side for the static
    # phase error. Counting the error at the both-sides density is an upper bound.
    duty = (gain["reset_pulse_ps"] + abs(gain["phase_error_signed_ps"])) * 1e-12 / T_REF
    report("pump_duty_pct", 100 * duty)
    current = {name: duty * white + duty**2 * flicker / f for name, (white, flicker) in pump.items()}
    current["r1"] = noise_budget.r1_current(params, f, temp)

    out = noise_budget.shaped(params, f, vco=free, current=current)
    f0 = 1 / isf["period"]
    total, share = noise_budget.shares(f, out, f0)
    report("jitter_ps", total * 1e12)
    for name in sorted(share):
        report(f"share_{name}_pct", share[name])
    closed = sum(out.values())
    open_total = sum(free.values())
    at = np.argmin(np.abs(f - 1e6))
    report("pn_1mhz_dbc", float(noise_budget.ssb_dbc(closed[at:at + 1])[0]))
    report("pn_free_1mhz_dbc", float(noise_budget.ssb_dbc(open_total[at:at + 1])[0]))
    report("vco_flicker_corner_khz", noise_budget.flicker_corner(f, open_total) / 1e3)

    # the same budget with the tank-node estimate of the tail path
    report("pn_tail_free_1mhz_dbc", float(noise_budget.ssb_dbc(free["vco_tail"][at:at + 1])[0]))
    report("pn_tail_tank_free_1mhz_dbc", float(noise_budget.ssb_dbc(tank_nodes[at:at + 1])[0]))
    report("tail_flicker_corner_khz", noise_budget.flicker_corner(f, free["vco_tail"]) / 1e3)
    report("tail_tank_flicker_corner_khz", noise_budget.flicker_corner(f, tank_nodes) / 1e3)
    other = noise_budget.shaped(params, f, vco=dict(free, vco_tail=tank_nodes), current=current)
    total_other, share_other = noise_budget.shares(f, other, f0)
    report("jitter_tail_tank_ps", total_other * 1e12)
    report("share_vco_tail_tank_pct", share_other["vco_tail"])

    names = sorted(out)
    np.savetxt(folder / "phase_noise.txt", np.column_stack([f, closed, open_total] + [out[name] for name in names]),
               header="offset (Hz), closed loop, free-running VCO, then by source: " + " ".join(names)
               + " (one-sided rad^2/Hz); generated by scripts/noiseruns.py")
