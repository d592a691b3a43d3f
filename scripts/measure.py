# ============================================================================
# measure.py      waveform, edge and band-table measurements
# ============================================================================

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# -- Input checks -------------------------------------------------------------

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional array")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(t, "time", 2)
    v = _vector(v, "signal", 2)
    if v.size != t.size:
        raise MeasureError(f"time has {t.size} points, signal {v.size}")
    return t, v


def _window(start, stop):
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")
    return start, stop


def _covers(t, start, stop):
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] runs past the data [{t[0]:g}, {t[-1]:g}]")


def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# -- Waveform files -----------------------------------------------------------

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if any(_is_number(word) for word in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name is repeated in the header")

    # rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinity in the data")
    return {name: table[:, column] for column, name in enumerate(names)}


# -- Edges and frequency ------------------------------------------------------

def crossings(t, v, level, edge):
    """Interpolated times at which v passes level on a "rise" or "fall" edge."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start, stop):
    """Mean frequency from the rising crossings inside [start, stop]."""
    start, stop = _window(start, stop)
    edges = _inside(crossings(t, v, level, "rise"), start, stop)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings in [{start:g}, {stop:g}], needs 3")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def window_frequencies(t, v, level, windows):
    """frequency() for each (start, stop) window."""
    windows = list(windows)
    if not windows:
        raise MeasureError("no windows given")
    return [frequency(t, v, level, start, stop) for start, stop in windows]


# -- Oscillator swing ---------------------------------------------------------

# A code is dead when its differential amplitude is under SWING_MIN or falls
# faster than DECAY_MAX across its read window. A stopped tank rings down at
# 4 to 7 % a ns at ss and -40 C, while a running one settles to its new
# amplitude after a code step within a fraction of a percent.
SWING_MIN = 0.25
DECAY_MAX = 0.02e9


def swing(t, v, start, stop):
    """Half the peak-to-peak of v in each half of [start, stop], and the envelope's rate (1/s, negative when it falls)."""
    t, v = _waveform(t, v)
    start, stop = _window(start, stop)
    _covers(t, start, stop)
    middle = (start + stop) / 2
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        inside = v[(t >= low) & (t <= high)]
        if inside.size < 8:
            raise MeasureError(f"{inside.size} samples in [{low:g}, {high:g}], needs 8")
        halves.append(float(inside.max() - inside.min()) / 2)
    first, second = halves
    if first <= 0 or second <= 0:
        return first, second, float("-inf")
    return first, second, float(np.log(second / first) / (middle - start))


def dead_swing(first, second, rate, minimum=SWING_MIN, decay=DECAY_MAX):
    """Why a code's swing shows a stopped oscillator, or None when it runs."""
    if min(first, second) < minimum:
        return f"swing {first:.3f} then {second:.3f} V, under {minimum:.2f} V"
    if rate < -decay:
        return f"swing {first:.3f} then {second:.3f} V, falling {-rate / 1e9 * 100:.1f} % a ns"
    return None


# -- Start-up margin ----------------------------------------------------------

def resonance(f, g, b):
    """Frequency where the susceptance b first rises through zero, and the conductance g there."""
    f = _increasing(f, "frequency", 2)
    g = _vector(g, "conductance", 2)
    b = _vector(b, "susceptance", 2)
    if not g.size == b.size == f.size:
        raise MeasureError(f"frequency has {f.size} points, conductance {g.size}, susceptance {b.size}")
    index = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if index.size == 0:
        raise MeasureError(f"no resonance in [{f[0]:g}, {f[-1]:g}] Hz")
    k = index[0]
    share = -b[k] / (b[k + 1] - b[k])
    return float(f[k] + share * (f[k + 1] - f[k])), float(g[k] + share * (g[k + 1] - g[k]))


def start_margin(g_tank, g_net):
    """Core's negative conductance over the coil and bank loss, from both at the resonance.

    g_net is the whole oscillator's conductance across the tank and g_tank
    that of the coil and bank alone, so the core's own losses (varactors,
    pair output conductance, gate bias, loads) come off its gain.
    """
    g_tank, g_net = _number(g_tank, "g_tank"), _number(g_net, "g_net")
    if g_tank <= 0:
        raise MeasureError(f"coil and bank conductance {g_tank:g} S is not positive")
    return (g_tank - g_net) / g_tank


def duty_cycle(t, v, level, start, stop):
    """Percent of time above level over the whole periods inside [start, stop]."""
    start, stop = _window(start, stop)
    rises = _inside(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings in [{start:g}, {stop:g}], needs 2")

    # Rises and falls alternate, which leaves one fall in each period.
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls >= rises[0]) & (falls < rises[-1])]
    high = np.sum(falls - rises[:-1])
    return float(100 * high / (rises[-1] - rises[0]))


def average(t, v, start, stop):
    """Time average of v over [start, stop] by trapezoidal integration."""
    t, v = _waveform(t, v)
    start, stop = _window(start, stop)
    _covers(t, start, stop)
    times = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(times, t, v), times) / (stop - start))


# -- Phase and lock -----------------------------------------------------------

def edge_offsets(ref_edges, fb_edges):
    """fb - ref for each reference edge with a feedback edge within half a period."""
    ref = _increasing(ref_edges, "reference edges", 2)
    fb = _increasing(fb_edges, "feedback edges")
    reach = np.median(np.diff(ref)) / 2

    # nearest feedback edge
    after = np.searchsorted(fb, ref).clip(max=fb.size - 1)
    before = (after - 1).clip(min=0)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])

    offsets = nearest - ref
    paired = offsets[np.abs(offsets) < reach]
    if 2 * paired.size < ref.size:
        raise MeasureError(f"only {paired.size} of {ref.size} reference edges have a feedback edge")
    return paired


def wander(offsets, last=8):
    """Peak deviation of the last offsets from their mean."""
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise MeasureError(f"last must be a positive whole number, not {last!r}")
    tail = _vector(offsets, "offsets", last)[-last:]
    return float(np.max(np.abs(tail - tail.mean())))


def count_error(ref_edges, fb_edges, start, stop):
    """Feedback edges minus reference edges inside [start, stop)."""
    start, stop = _window(start, stop)
    ref = _increasing(ref_edges, "reference edges")
    fb = _increasing(fb_edges, "feedback edges")
    ref_count = np.count_nonzero((ref >= start) & (ref < stop))
    if ref_count == 0:
        raise MeasureError(f"no reference edge in [{start:g}, {stop:g})")
    fb_count = np.count_nonzero((fb >= start) & (fb < stop))
    return int(fb_count - ref_count)


def correction_sign(t_stepped, v_stepped, t_plain, v_plain, start, stop, expected):
    """Sign of mean(v_stepped - v_plain) on [start, stop] times expected, each run on its own grid."""
    if expected not in (1, -1):
        raise MeasureError(f"expected must be +1 or -1, not {expected!r}")
    start, stop = _window(start, stop)
    t_stepped, v_stepped = _waveform(t_stepped, v_stepped)
    t_plain, v_plain = _waveform(t_plain, v_plain)
    _covers(t_stepped, start, stop)
    _covers(t_plain, start, stop)

    # common grid
    grid = np.union1d(t_stepped, t_plain)
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])
    difference = np.interp(grid, t_stepped, v_stepped) - np.interp(grid, t_plain, v_plain)

    mean = average(grid, difference, start, stop)
    if mean == 0:
        raise MeasureError("stepped and plain runs do not differ")
    return int(np.sign(mean)) * int(expected)


# -- Band table ---------------------------------------------------------------

# Records come in code order. f_low_v and f_high_v are taken at the low and
# high ends of vctrl (0.35 and 0.80 V), not at the low and high frequency.
BAND_KEYS = ("f_low_v", "f_mid", "f_high_v")


def _band_table(bands, minimum):
    try:
        table = np.array([[band[key] for key in BAND_KEYS] for band in bands], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"band record unreadable: {error!r}") from None
    if len(table) < minimum:
        raise MeasureError(f"band table has {len(table)} records, needs {minimum}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("band table holds NaN or infinity")
    low = np.minimum(table[:, 0], table[:, 2])
    high = np.maximum(table[:, 0], table[:, 2])
    return low, table[:, 1], high


def _steps(mid):
    step = np.abs(np.diff(mid))
    if np.any(step == 0):
        raise MeasureError("two adjacent bands have the same f_mid")
    return step


def coverage(bands, target=4.0e9):
    """The unbroken interval of the union of band ranges that holds target."""
    low, _, high = _band_table(bands, 1)
    target = _number(target, "target")

    # grow span from target
    span = (target, target)
    while True:
        touching = (low <= span[1]) & (high >= span[0])
        if not touching.any():
            raise MeasureError(f"{target:g} Hz lies in no band")
        grown = (float(low[touching].min()), float(high[touching].max()))
        if grown == span:
            return span
        span = grown


def overlaps_pct(bands):
    """Overlap of each adjacent band pair in percent of their step, negative for a gap."""
    low, mid, high = _band_table(bands, 2)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return (100 * shared / _steps(mid)).tolist()


def overlap_min_pct(bands):
    """The least adjacent-band overlap in percent of a step."""
    return min(overlaps_pct(bands))


def band_widths_steps(bands):
    """Each band's range width in local steps (mean step to its neighbours)."""
    low, mid, high = _band_table(bands, 2)
    step = _steps(mid)
    local = np.concatenate(([step[0]], (step[:-1] + step[1:]) / 2, [step[-1]]))
    return ((high - low) / local).tolist()


def width_min_steps(bands):
    """The least band width in local steps."""
    return min(band_widths_steps(bands))


# -- Tuning curve -------------------------------------------------------------

def _target_segment(points, target):
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("points are not (vctrl, f) pairs") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("points are not (vctrl, f) pairs")
    vctrl = _increasing(table[:, 0], "vctrl", 2)
    f = _vector(table[:, 1], "frequency", 2)

    below = f < _number(target, "target")
    segments = np.flatnonzero(below[:-1] != below[1:])
    if segments.size > 1:
        raise MeasureError(f"band crosses {target:g} Hz {segments.size} times")
    if segments.size == 0:
        return None
    first = segments[0]
    return vctrl[first:first + 2], f[first:first + 2]


def vctrl_at(points, target=4.0e9):
    """Control voltage where the band's curve crosses target, or None if it does not."""
    segment = _target_segment(points, target)
    if segment is None:
        return None
    (v0, v1), (f0, f1) = segment
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def kvco_at(points, target=4.0e9):
    """Signed df/dv in Hz/V of the segment crossing target, or None if none does."""
    segment = _target_segment(points, target)
    if segment is None:
        return None
    (v0, v1), (f0, f1) = segment
    return float((f1 - f0) / (v1 - v0))


# -- Loop response ------------------------------------------------------------

# Fourier sums need at least this many time points a reference period.
SPUR_POINTS_PER_PERIOD = 32


def lock_time(times, offsets, release, tolerance=10e-12, last=8):
    """Time from release to the first cycle from which the offset stays within tolerance of its final value."""
    times = _increasing(times, "cycle times")
    offsets = _vector(offsets, "offsets")
    if offsets.size != times.size:
        raise MeasureError(f"{times.size} cycle times, {offsets.size} offsets")
    release = _number(release, "release")
    if not times[0] <= release <= times[-1]:
        raise MeasureError(f"release {release:g} lies outside the trace [{times[0]:g}, {times[-1]:g}]")
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance:g}")

    # settled tail
    spread = wander(offsets, last)
    if spread > tolerance:
        raise MeasureError(f"last {last} offsets wander {spread:g}, more than {tolerance:g}: not settled")
    final = offsets[-last:].mean()

    outside = np.flatnonzero(np.abs(offsets - final) > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    return float(max(times[first] - release, 0.0))


def spur_dbc(t, v, f_ref, kvco, start, stop):
    """Reference sideband in dBc from the f_ref component of v over whole periods in [start, stop]."""
    t, v = _waveform(t, v)
    start, stop = _window(start, stop)
    f_ref = _number(f_ref, "f_ref")
    kvco = abs(_number(kvco, "kvco"))
    if f_ref <= 0 or kvco == 0:
        raise MeasureError(f"f_ref {f_ref:g} and kvco {kvco:g} must be positive")
    _covers(t, start, stop)

    # whole periods
    periods = int(np.floor((stop - start) * f_ref + 1e-9))
    if periods < 1:
        raise MeasureError(f"window [{start:g}, {stop:g}] holds no whole reference period")
    stop = min(start + periods / f_ref, stop)
    times = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    if np.max(np.diff(times)) * f_ref * SPUR_POINTS_PER_PERIOD > 1:
        raise MeasureError(f"time step {np.max(np.diff(times)):g} too coarse to resolve {f_ref:g} Hz")

    # The window mean is removed first, because on an uneven grid the trapezoidal
    # sum of a cosine is not exactly zero and would leak the DC level into A.
    values = np.interp(times, t, v)
    values = values - np.trapezoid(values, times) / (stop - start)
    phase = 2 * np.pi * f_ref * times
    scale = 2 / (stop - start)
    amplitude = np.hypot(scale * np.trapezoid(values * np.cos(phase), times),
                         scale * np.trapezoid(values * np.sin(phase), times))
    if amplitude <= 1e-9 * np.max(np.abs(v)):
        raise MeasureError("signal has no component at f_ref above the rounding floor")
    return float(20 * np.log10(kvco * amplitude / f_ref / 2))


def _integral_at(t, v, cumulative, x):
    # exact integral of the piecewise-linear trace from t[0] to x
    index = (np.searchsorted(t, x, side="right") - 1).clip(0, t.size - 2)
    return cumulative[index] + (x - t[index]) * (v[index] + np.interp(x, t, v)) / 2


def ripple_pp(t, v, start, stop, period):
    """Peak-to-peak of v in [start, stop] less its running mean over period, centred."""
    t, v = _waveform(t, v)
    start, stop = _window(start, stop)
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period:g}")
    _covers(t, start - period / 2, stop + period / 2)

    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[:-1] + v[1:]) / 2)))
    times = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    mean = (_integral_at(t, v, cumulative, times + period / 2)
            - _integral_at(t, v, cumulative, times - period / 2)) / period
    residue = np.interp(times, t, v) - mean
    return float(residue.max() - residue.min())


def model_error_pct(t_tr, dv_tr, t_model, dv_model, start, stop):
    """Peak model minus transistor error in [start, stop] in percent of the transistor peak."""
    t_tr, dv_tr = _waveform(t_tr, dv_tr)
    t_model, dv_model = _waveform(t_model, dv_model)
    start, stop = _window(start, stop)
    _covers(t_tr, start, stop)
    _covers(t_model, start, stop)

    times = np.concatenate(([start], t_tr[(t_tr > start) & (t_tr < stop)], [stop]))
    transistor = np.interp(times, t_tr, dv_tr)
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise MeasureError(f"transistor response is zero in [{start:g}, {stop:g}]")
    error = np.max(np.abs(np.interp(times, t_model, dv_model) - transistor))
    return float(100 * error / peak)


def difference(t_a, v_a, t_b, v_b):
    """v_a minus v_b interpolated onto t_a."""
    t_a, v_a = _waveform(t_a, v_a)
    t_b, v_b = _waveform(t_b, v_b)
    _covers(t_b, t_a[0], t_a[-1])
    return v_a - np.interp(t_a, t_b, v_b)
