"""Frequency, phase and duty measurements on the eight clock outputs."""

import numpy as np

PHASES = 8


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the requested vectors.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name.lower())] for name in names}


# EDGES

def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave differ in length or are empty")
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, wave, level, periods=None):
    """Mean period from the last rising crossings (all of them, or `periods` periods)."""
    edges = crossings(time, wave, level)
    if periods is not None:
        edges = edges[-(periods + 1):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges: not oscillating")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency_mhz(time, wave, vdd, periods=None):
    return 1e-6 / period(time, wave, vdd / 2, periods)


def frequency_after_mhz(time, wave, vdd, periods, earliest):
    """Frequency over the last periods of a record, none of them before earliest."""
    edges = crossings(time, wave, vdd / 2)[-(periods + 1):]
    if edges.size < periods + 1:
        raise MeasureError(f"only {edges.size} rising edges, not {periods + 1}: not oscillating")
    if edges[0] < earliest:
        raise MeasureError(f"{periods} periods start at {edges[0] * 1e9:.1f} ns, "
                           f"before the read may start at {earliest * 1e9:.1f} ns")
    return 1e-6 * periods / (edges[-1] - edges[0])


# SETTLING

SETTLE_TOLERANCE = 0.002


def settling_error(read_mhz, reference_mhz, tolerance=SETTLE_TOLERANCE):
    """Relative error of a read after a ramp or a code step against the same code from its operating point.

    Raises MeasureError where the two differ by more than tolerance.
    """
    for name, value in (("read", read_mhz), ("reference", reference_mhz)):
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} is not a frequency: {value!r}")
    error = read_mhz / reference_mhz - 1
    if abs(error) > tolerance:
        raise MeasureError(f"not settled: {read_mhz:.4f} MHz against {reference_mhz:.4f} MHz "
                           f"from the operating point ({100 * error:+.3f}%)")
    return error


def settle_time(time, values, final, tolerance, start):
    """Time from start until values stay within tolerance (relative) of final to the end of the record.

    Raises MeasureError where the record ends outside the band or never reaches start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or are empty")
    if not np.isfinite(final) or final == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no final value to settle to: {final!r}")
    if time[-1] <= start:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {start * 1e9:.1f} ns")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"not settled: the record ends {100 * (values[-1] / final - 1):+.3f}% "
                           f"from {final:.6g}")
    if not outside.size or time[outside[-1] + 1] <= start:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def cycle_frequencies(time, wave, vdd):
    """Frequency of each period (Hz) between rising mid-supply crossings, at the period's end."""
    edges = crossings(time, wave, vdd / 2)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges: not oscillating")
    return edges[1:], 1.0 / np.diff(edges)


# RING NODES

RING_NODES = [f"v(xring.{side}{stage})" for side in "ab" for stage in range(1, 5)]
# A differential below this share of the supply is not counted as a swing, so that a ring
# at rest with a few millivolts of ripple reads as still.
SWING_SHARE = 0.05


def _window(time, waves, window):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or window <= 0 or time[-1] - time[0] < window:
        raise MeasureError(f"the record is shorter than the {window * 1e9:.1f} ns window")
    inside = time >= time[-1] - window
    cut = [np.asarray(wave, dtype=float) for wave in waves]
    if any(wave.shape != time.shape for wave in cut):
        raise MeasureError("time and a node wave differ in length")
    if not all(np.all(np.isfinite(wave[inside])) for wave in cut):
        raise MeasureError("a node wave is not finite")
    return time[inside], [wave[inside] for wave in cut]


def swing_cycles(wave, band):
    """Whole cycles of a differential wave, counted between excursions beyond +band and -band."""
    state = 0
    turns = 0
    for value in wave:
        if value > band and state <= 0:
            turns += state < 0
            state = 1
        elif value < -band and state >= 0:
            turns += state > 0
            state = -1
    return turns // 2


def ring_oscillates(time, positive, negative, vdd, window, cycles=2):
    """True where every stage's differential (positive minus negative node) makes cycles whole cycles in the window."""
    if len(positive) != len(negative) or not positive:
        raise MeasureError(f"{len(positive)} positive and {len(negative)} negative nodes")
    _, nodes = _window(time, list(positive) + list(negative), window)
    stages = len(positive)
    band = SWING_SHARE * vdd
    return all(swing_cycles(nodes[k] - nodes[stages + k], band) >= cycles for k in range(stages))


def lowest_level(time, waves, window):
    """Lowest value of any wave over the last window seconds."""
    if not waves:
        raise MeasureError("no node waves")
    _, nodes = _window(time, waves, window)
    return float(min(wave.min() for wave in nodes))


# PHASES AND DUTY

def _lag(edges_from, edges_to, cycle):
    """Mean delay from each edge of one output to the next edge of another, in periods."""
    lags = []
    for edge in edges_from:
        later = edges_to[edges_to > edge]
        if later.size:
            lags.append((later[0] - edge) / cycle)
    if not lags:
        raise MeasureError("no edge pairs to compare")
    return float(np.mean(lags))


def phase_figures(time, waves, vdd, periods=10):
    """Adjacent-phase spacings (P7 to P0 included) and duty cycles over the last periods.

    waves holds P0 to P7 in order; P[k] should lead P[k+1] by 45 degrees.
    """
    if len(waves) != PHASES:
        raise MeasureError(f"{len(waves)} outputs, not {PHASES}")
    level = vdd / 2
    cycle = period(time, waves[0], level, periods)
    start = time[-1] - (periods + 1) * cycle
    if start < time[0]:
        raise MeasureError("the record is shorter than the periods asked for")

    rises, falls = [], []
    for wave in waves:
        rise = crossings(time, wave, level)
        fall = crossings(time, wave, level, rising=False)
        rises.append(rise[rise >= start])
        falls.append(fall[fall >= start])

    spacing = []
    for k in range(PHASES):
        nxt = (k + 1) % PHASES
        spacing.append(360.0 * _lag(rises[k][:-1], rises[nxt], cycle))

    duty = []
    for rise, fall in zip(rises, falls):
        highs = []
        for first, second in zip(rise[:-1], rise[1:]):
            inside = fall[(fall > first) & (fall < second)]
            if inside.size != 1:
                raise MeasureError("an output does not make one pulse a period")
            highs.append((inside[0] - first) / (second - first))
        if not highs:
            raise MeasureError("an output has no whole period")
        duty.append(100.0 * float(np.mean(highs)))

    return {
        "period_s": cycle,
        "spacing_deg": spacing,
        "duty_pct": duty,
        "spacing_error_deg": max(abs(s - 45.0) for s in spacing),
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
    }


def outputs_ok(time, waves, vdd, periods=10):
    """Outputs that swing within 10% of both rails and rise in the order P0 to P7.

    Output k counts when it swings fully and its rising edge follows P[k-1]'s
    by more than 0 and less than 90 degrees.
    """
    if len(waves) != PHASES:
        raise MeasureError(f"{len(waves)} outputs, not {PHASES}")
    level = vdd / 2
    try:
        cycle = period(time, waves[0], level, periods)
    except MeasureError:
        return 0
    start = time[-1] - (periods + 1) * cycle
    window = time >= start

    count = 0
    for k, wave in enumerate(waves):
        swing = wave[window].max() >= 0.9 * vdd and wave[window].min() <= 0.1 * vdd
        previous = crossings(time, waves[k - 1], level)
        own = crossings(time, wave, level)
        previous, own = previous[previous >= start], own[own >= start]
        if not swing or previous.size < 2 or own.size < 2:
            continue
        lag = 360.0 * _lag(previous[:-1], own, cycle)
        if 0.0 < lag < 90.0:
            count += 1
    return count


def mean_power_mw(time, current, vdd, start, stop):
    """Mean power drawn from the supply between two times (current into the circuit, A)."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("no samples in the power window")
    t, i = time[window], current[window]
    return 1e3 * vdd * float(np.trapezoid(i, t) / (t[-1] - t[0]))


def code_windows(time, bits, vdd):
    """Spans of time over which a set of code pins holds one value.

    bits maps a bit weight to its pin waveform. Returns (code, start, stop) for each span.
    """
    weights = sorted(bits)
    codes = np.zeros(time.shape, dtype=int)
    for weight in weights:
        codes += weight * (np.asarray(bits[weight]) > vdd / 2)
    edges = np.nonzero(np.diff(codes))[0]
    starts = np.concatenate(([0], edges + 1))
    stops = np.concatenate((edges, [time.size - 1]))
    return [(int(codes[a]), float(time[a]), float(time[b])) for a, b in zip(starts, stops)]

