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
import spicerun                                          # noqa: E402
import vcoruns                                           # noqa: E402
from benchrun import report, simulate                    # noqa: E402
from measure import MeasureError                         # noqa: E402

TARGET = 4.0e9
F_REF  = 125e6
T_REF  = 1 / F_REF
N_DIV  = 32

# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------
# Kicks sit 8 cycles apart, each 1/20 cycle later in phase than the one
# before. A kick's period disturbance has died out after 6 cycles at
# typical, and the crossings of those cycles are left out of the fit. The
# last 4 kicks carry twice the charge at the phases of kicks 0, 5, 10 and
# 15, to check that the response is linear.

KICK_CURRENT  = 4e-3
KICK_EDGE     = 1.25e-12
KICK_FLAT     = 2.5e-12
KICK_CHARGE   = KICK_CURRENT * (KICK_EDGE + KICK_FLAT)
KICKS         = 20
CHECKS        = 4
SPACING       = 8
SETTLE        = 6
FIRST_KICK    = 5e-9
FIT_START     = 2.5e-9
TAIL_CYCLES   = 10
STEPS         = 200
DEGREE        = 8

BIAS_POINTS   = 10
RHOLD         = 1.0
COIL_L        = 1.0e-9
COIL_R        = 2.51

# device groups, first match wins, and the rest are bench parts
TANK_GROUPS = (
    ("vco_pair",     ("xcore.xn_", "xcore.xp_")),
    ("vco_tail",     ("xcore.xtail", "xcore.xdiode", "xcore.xpass", "xcore.xfilt_r", "xcore.xoff", "xbias.")),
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

def kick_plan(period, first=FIRST_KICK):
    """Start times and charges of the kicks for an oscillator of the given period."""
    period = measure._number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    phases = list(range(KICKS)) + [k * KICKS // CHECKS for k in range(CHECKS)]
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * CHECKS
    times = [first + (slot * SPACING + phase / KICKS) * period for slot, phase in enumerate(phases)]
    return np.array(times), np.array(charges)


def kick_source(times, charges):
    """The ikick element: one trapezoid of charge q a kick, from ground into outp."""
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / (KICK_EDGE + KICK_FLAT)
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    lines = ["ikick 0 outp pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def kick_centres(times):
    return np.asarray(times, dtype=float) + KICK_EDGE + KICK_FLAT / 2


def isf_steps(crossings, kicks, settle=SETTLE, degree=DEGREE, start=None):
    """Phase (cycles) and crossing-time step (s) of each kick, and the period.

    The crossing times are one smooth drift, a polynomial in the cycle
    count, plus one step after each kick. The settle crossings from the
    first one after a kick are left out, while the amplitude recovers.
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
    return phases, solution[degree + 1:], period, float(np.sqrt(np.mean(residual**2)))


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
    """Response of the larger kicks over that of the kicks at the same phase, 1 when linear."""
    charges = measure._vector(charges, "charges")
    small = charges.min()
    large = np.flatnonzero(charges > 1.5 * small)
    if large.size == 0:
        raise MeasureError("no larger kicks to check linearity with")
    base = np.flatnonzero(charges <= 1.5 * small)
    pairs = []
    for k in large:
        distance = np.abs((phases[base] - phases[k] + 0.5) % 1.0 - 0.5)
        pairs.append((k, base[np.argmin(distance)]))
    big = np.array([sensitivity[k] * charges[k] for k, _ in pairs])
    ref = np.array([sensitivity[j] * charges[j] for _, j in pairs])
    ratio = np.array([charges[k] / charges[j] for k, j in pairs])
    return float(np.sum(big * ref / ratio) / np.sum(ref**2))


def bias_points(t, vp, vn, crossings, before, count=BIAS_POINTS):
    """(phase, v(outp), v(outn)) at count phases of the last whole cycle before a time."""
    crossings = measure._increasing(crossings, "crossings", 2)
    last = np.flatnonzero(crossings < before)
    if last.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = crossings[last[-2]], crossings[last[-1]]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    return [(float(x), float(np.interp(s, t, vp)), float(np.interp(s, t, vn))) for x, s in zip(phases, times)]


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


def device_noise(vectors, rhold, f_white):
    """White density at f_white and flicker coefficient of each device's current (A^2/Hz, A^2).

    The noise output is a voltage across rhold. Each device's total is
    checked against its parts and the sum of all totals against the
    output spectrum.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise vectors hold no frequency or onoise_spectrum")
    f = measure._increasing(vectors["frequency"], "frequency", 2)
    if not f[0] < f_white <= f[-1]:
        raise MeasureError(f"noise sweep {f[0]:g} to {f[-1]:g} Hz misses {f_white:g} Hz")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError("noise vectors hold no device contributions")
    totals = [name for name in names if not any(name != other and name[len(other):len(other) + 1] in ("_", " ")
                                                and name.startswith(other) for other in names)]
    summed = sum(vectors[name] ** 2 for name in totals)
    if not np.allclose(summed, vectors["onoise_spectrum"] ** 2, rtol=1e-4, atol=0):
        raise MeasureError("device contributions do not add up to the output noise")

    found = {}
    for total in totals:
        parts = [name for name in names if name != total and name.startswith(total)
                 and name[len(total)] in ("_", " ")]
        flicker = sum((vectors[name] ** 2 for name in parts if FLICKER.search(name[len(total):])),
                      np.zeros_like(f))
        power = vectors[total] ** 2
        white = np.exp(np.interp(np.log(f_white), np.log(f), np.log(np.maximum(power - flicker, 1e-300))))
        key = total[len("onoise_"):]
        fields = key.split(".")
        if len(fields) >= 3:
            key = ".".join(fields[1:-1])
        if key in found:
            raise MeasureError(f"device {key} listed twice")
        found[key] = (float(white) / rhold**2, float(flicker[0] * f[0]) / rhold**2)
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
# Runs
# ----------------------------------------------------------------------------

def isf_run(folder, code, vctrl):
    """Kicked transient of the VCO on its loads; ISF samples, linearity and bias points."""
    period = 1 / TARGET
    times, charges = kick_plan(period)
    tstop = times[-1] + (SPACING + TAIL_CYCLES) * period
    run = folder / "noise_isf"
    run.mkdir(parents=True, exist_ok=True)
    (run / "kicks.spice").write_text(kick_source(times, charges))
    simulate("noise_isf", run, dict(code=code, vctrl=vctrl, tstop=f"{tstop:.6e}", tstep=f"{period / STEPS:.6e}"),
             kind="noise_isf")
    wave = measure.read_wrdata(run / "isf.txt")
    t, vp, vn = wave["time"], wave["v(outp)"], wave["v(outn)"]
    rising = measure.crossings(t, vp - vn, 0.0, "rise")
    phases, steps, period, residual = isf_steps(rising, kick_centres(times), start=FIT_START)
    sensitivity = isf_from_steps(phases, steps, charges, period)

    # q_max of one tank node: twice the coil's resonant capacitance times
    # the single-ended amplitude, only to print the ISF in its usual scale
    last = (t >= times[0] - 2 * period) & (t < times[0])
    amplitude = float(vp[last].max() - vp[last].min()) / 2
    q_max = 2 / ((2 * np.pi / period) ** 2 * COIL_L) * amplitude
    base = charges <= 1.5 * charges.min()
    isf = sensitivity[base] * q_max
    report("f_isf_ghz", 1 / period / 1e9)
    report("isf_fit_residual_fs", residual * 1e15)
    report("isf_linearity", linearity(phases, sensitivity, charges))
    report("q_max_fc", q_max * 1e15)
    report("isf_rms", float(np.sqrt(np.mean(isf**2))))
    report("isf_dc", float(np.mean(isf)))
    grid = (np.arange(noise_budget.FINE_PHASES) + 0.5) / noise_budget.FINE_PHASES
    odd = noise_budget.differential(phases[base], sensitivity[base], grid)
    even = noise_budget.periodic(phases[base], sensitivity[base], grid) - odd
    report("isf_common_pct", 100 * float(np.sqrt(np.mean(even**2) / np.mean(odd**2))))
    np.savetxt(folder / "isf.txt", np.column_stack([phases, sensitivity * q_max, charges]),
               header="phase (cycles), ISF, kick charge (C); generated by scripts/noiseruns.py")
    points = bias_points(t, vp, vn, rising, times[0])
    return dict(phases=phases[base], sensitivity=sensitivity[base], period=period, points=points)


def tank_runs(folder, code, vctrl, points, workers=2):
    """Device noise into each held tank node at each bias point, by group; two runs at a time.

    Each group is (white into outp, flicker into outp, white into outn,
    flicker into outn), one row a device and one column a bias point.
    """
    jobs = {f"tank_{k}": (folder / f"noise_tank_{k}", dict(code=code, vctrl=vctrl, vp=f"{vp:.5f}", vn=f"{vn:.5f}",
                                                           rhold=RHOLD))
            for k, (_, vp, vn) in enumerate(points)}
    benchrun.simulate_side_by_side("noise_tank", jobs, kind="noise_tank", workers=workers)
    runs = {node: [device_noise(read_raw(folder / f"noise_tank_{k}" / f"tank_{node}.raw"), RHOLD, TARGET)
                   for k in range(len(points))] for node in ("outp", "outn")}
    first = runs["outp"][0]
    members, _ = grouped(first, TANK_GROUPS)
    if any(set(run) != set(first) for node in runs for run in runs[node]):
        raise MeasureError("the bias points list different devices")
    return {name: tuple(np.array([[run[device][part] for run in runs[node]] for device in devices])
                        for node in ("outp", "outn") for part in (0, 1))
            for name, devices in members.items()}


def pump_run(folder, vctrl):
    """Output noise current of the pump with both sides on, grouped."""
    simulate("noise_pump", folder / "noise_pump", dict(vctrl=vctrl, rhold=RHOLD), kind="noise_pump")
    devices = device_noise(read_raw(folder / "noise_pump" / "pump_noise.raw"), RHOLD, 1e6)
    members, _ = grouped(devices, PUMP_GROUPS)
    return {name: (sum(devices[device][0] for device in names), sum(devices[device][1] for device in names))
            for name, names in members.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def noise_bench(folder, vdd):
    _, reaching = vcoruns.blocks_vco(folder, vdd)
    code = vcoruns.chosen_band(reaching)
    vctrl, kvco = reaching[code]["vctrl"], reaching[code]["kvco"]
    report("band", code)
    report("vstart_v", vctrl)

    # loop as the blocks bench builds it
    found = blockruns.filter_values(folder)
    for name, value in found.items():
        report(name, value)
    gain = blockruns.pump_gain(folder, vctrl)
    caps = blockruns.node_caps(folder, code, vctrl)
    vcoruns.chain(folder, code, vctrl)
    params = dict(i_cp=gain["cp_gain_ua"] * 1e-6, r1=found["r1_kohm"] * 1e3, c1=found["c1_pf"] * 1e-12,
                  c_node=(caps["c_pump_pf"] + found["c2_pf"]) * 1e-12, r_dec=caps["r_dec_ohm"],
                  c_dec=caps["c_vco_pf"] * 1e-12, kvco=abs(kvco), n_div=N_DIV, f_ref=F_REF,
                  t_div=benchrun.figures["div_delay_ps"] * 1e-12)
    report("bw_mhz", loopmodel.crossover_hz(params) / 1e6)

    isf = isf_run(folder, code, vctrl)
    tank = tank_runs(folder, code, vctrl, isf["points"])
    pump = pump_run(folder, vctrl)
    temp = spicerun.corner_temp()
    budget(folder, params, isf, tank, pump, gain, temp)


def budget(folder, params, isf, tank, pump, gain, temp):
    """Phase noise by source through the loop, jitter and each source's share."""
    f = noise_budget.offsets()
    bias = np.arange(BIAS_POINTS) / BIAS_POINTS

    # coil loss as its parallel resistor across the tank
    q_coil = 2 * np.pi / isf["period"] * COIL_L / COIL_R
    free = noise_budget.free_running(isf["phases"], isf["sensitivity"], bias, tank, f)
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
    names = sorted(out)
    np.savetxt(folder / "phase_noise.txt", np.column_stack([f, closed, open_total] + [out[name] for name in names]),
               header="offset (Hz), closed loop, free-running VCO, then by source: " + " ".join(names)
               + " (one-sided rad^2/Hz); generated by scripts/noiseruns.py")
