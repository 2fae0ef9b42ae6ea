import os
import sys

import numpy as np

LEVELS = 14
STAGES = 7

LOG_COLUMNS = ("sample", "time_ns", "ph1", "ph2", "level", "state", "advance1",
               "advance2", "dither", "error_estimate", "code", "overrange")
LOG_HEX = ("ph1", "ph2")
LOG_REAL = ("time_ns", "error_estimate")


class MeasureError(ValueError):
    pass


def read_echo(path, key, count):
    """The increasing numbers that a deck echoes on its single line starting with key."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.startswith(key + " ")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 1 or len(lines[0]) != count + 1:
        raise MeasureError(f"{path} has no single {key} line")
    try:
        values = [float(word) for word in lines[0][1:]]
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled {key} line") from error
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"{path} {key} times do not increase")
    return values


def read_pairs(path):
    """The 'name value' pairs of a setup file that a deck writes, as a dict of strings."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(words) % 2:
        raise MeasureError(f"{path} is garbled: a name has no value")
    return dict(zip(words[0::2], words[1::2]))


def print_figures(name, compute, errors):
    """Print the figures that compute returns as 'name = number' lines; 1 and a message on any error."""
    try:
        figures = compute()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def _series(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _time_axis(time, name="time"):
    axis = _series(time, name)
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def crossing_times(time, wave, level, direction):
    """Times where wave passes level, rising for direction +1, falling for -1."""
    axis = _time_axis(time)
    values = _series(wave, "wave")
    if values.size != axis.size:
        raise MeasureError("time and wave differ in length")
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    above = values >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = values[index]
    after = values[index + 1]
    fraction = (level - before) / (after - before)
    return axis[index] + fraction * (axis[index + 1] - axis[index])


# a slow ring node that a clock edge kicks while it crosses may cross back and again within a fraction of a
# nanosecond; such a pair is no boundary. A level lasts 20 ns or more in either mode.
GLITCH = 2e-9


def node_crossings(time, wave, threshold):
    """Rising and falling crossings of one node, with each pair of opposite crossings closer than GLITCH dropped."""
    events = sorted([(t, 1) for t in crossing_times(time, wave, threshold, 1)]
                    + [(t, -1) for t in crossing_times(time, wave, threshold, -1)])
    kept = []
    for event in events:
        if kept and event[0] - kept[-1][0] < GLITCH:
            kept.pop()
        else:
            kept.append(event)
    return ([t for t, direction in kept if direction == 1], [t for t, direction in kept if direction == -1])


def ring_crossings(time, nodes, threshold, tail=False):
    """Boundary times of a seven-stage ring and their continuous level numbers.

    Every crossing must be in ring order, or with tail set, the crossings after the last
    one out of order are returned, so a disordered start-up is left out.
    """
    stages = np.asarray(nodes, dtype=float)
    if stages.ndim != 2 or stages.shape[0] != STAGES:
        raise MeasureError("nodes must be seven waveforms")

    events = []
    for i in range(STAGES):
        rising = i if i % 2 == 0 else i + STAGES
        falling = i + STAGES if i % 2 == 0 else i
        rises, falls = node_crossings(time, stages[i], threshold)
        events += [(t, rising) for t in rises] + [(t, falling) for t in falls]
    events.sort()
    times = np.array([event[0] for event in events])
    kinds = np.array([event[1] for event in events])
    steps = np.mod(np.diff(kinds), LEVELS)
    bad = np.nonzero(steps != 1)[0]
    if bad.size and not tail:
        raise MeasureError(f"ring crossings out of order near {times[bad[0]]:.4g} s")
    if bad.size:
        first = bad[-1] + 1
        times, kinds, steps = times[first:], kinds[first:], steps[first:]
    if times.size < 2 * LEVELS:
        raise MeasureError(f"ring shows {times.size} ordered crossings, needs two periods")
    phase = kinds[0] + np.concatenate(([0], np.cumsum(steps)))
    return times, phase.astype(float)


def ring_phase(time, nodes, at_times, threshold):
    """Continuous ring phase in levels at the given times, from the ordered crossings of all seven nodes."""
    times, phase = ring_crossings(time, nodes, threshold, tail=True)
    when = _series(at_times, "at_times", minimum=1)
    if when.min() < times[0]:
        raise MeasureError(f"a requested time lies before the ring's ordered crossings start at {times[0]:.4g} s")
    if when.max() > times[-1]:
        raise MeasureError(f"a requested time lies after the ring's last crossing at {times[-1]:.4g} s")
    return np.interp(when, times, phase)


def leakage_fit(error, remainder_step, nuisance=(), minimum=8):
    """First-stage leakage: minus the slope of error (code less ring 1's own advance, a sample each) on the first
    difference of ring 1's own phase remainder, fitted with a constant and any nuisance regressors.
    A working noise-cancellation filter gives about 0, none about 1 and an inverted one about 2.
    Returns (leakage, its standard error)."""
    target = _series(error, "error", minimum=minimum)
    step = _series(remainder_step, "remainder step", minimum=minimum)
    if step.size != target.size:
        raise MeasureError("error and remainder step differ in length")
    columns = [np.ones_like(step), step]
    for number, column in enumerate(nuisance):
        values = _series(column, f"nuisance {number}", minimum=minimum)
        if values.size != target.size:
            raise MeasureError(f"nuisance {number} differs in length from the error")
        columns.append(values)
    design = np.column_stack(columns)
    if target.size < design.shape[1] + 4:
        raise MeasureError(f"{target.size} samples are too few to fit {design.shape[1]} terms")
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the remainder step does not vary apart from the other terms")
    coefficients, _, _, _ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ coefficients
    variance = np.sum(residual ** 2) / (target.size - design.shape[1])
    spread = np.linalg.inv(design.T @ design)[1, 1] * variance
    return float(-coefficients[1]), float(np.sqrt(spread))


def period_settle_time(edges, after, tolerance, name, span):
    times = _time_axis(edges, name)
    if int(span) != span or span < 1:
        raise MeasureError(f"{name} span must be a whole number of edges")
    span = int(span)
    if times.size < max(9, 2 * span + 1):
        raise MeasureError(f"{name} has too few edges to judge settling")
    periods = times[span:] - times[:-span]
    settled = np.median(periods[-max(4, periods.size // 4):])
    outside = np.abs(periods / settled - 1.0) > tolerance
    if outside[-1]:
        raise MeasureError(f"{name} has not settled by its last period")
    late = times[span:] > after
    if not np.any(late):
        raise MeasureError(f"{name} has no period that ends after {after:.4g} s")
    bad = np.nonzero(outside & late)[0]
    if bad.size == 0:
        first = int(np.argmax(late))
        return max(after, float(times[first]))
    return float(times[bad[-1] + 1])


def value_settle_time(times, values, after, tolerance, name, smoothing):
    """First time after `after` from which the mean of `smoothing` consecutive values stays within
    tolerance of the settled value (the median of the last quarter); each mean is stamped with its
    last value's time."""
    stamps = _time_axis(times, name)
    data = _series(values, name, minimum=stamps.size)
    if data.size != stamps.size:
        raise MeasureError(f"{name} times and values differ in length")
    if int(smoothing) != smoothing or smoothing < 1 or stamps.size < 2 * smoothing + 8:
        raise MeasureError(f"{name} has too few values to judge settling")
    smoothing = int(smoothing)
    means = np.convolve(data, np.ones(smoothing) / smoothing, mode="valid")
    stamps = stamps[smoothing - 1:]
    settled = np.median(means[-max(4, means.size // 4):])
    if not settled > 0:
        raise MeasureError(f"{name} settles at {settled:.4g}, not a positive value")
    outside = np.abs(means / settled - 1.0) > tolerance
    if outside[-1]:
        raise MeasureError(f"{name} has not settled by its last value")
    late = stamps > after
    if not np.any(late):
        raise MeasureError(f"{name} has no value after {after:.4g} s")
    bad = np.nonzero(outside & late)[0]
    if bad.size == 0:
        return max(after, float(stamps[int(np.argmax(late))]))
    return float(stamps[bad[-1] + 1])


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current is drawn from the supply."""
    axis = _time_axis(time)
    drawn = _series(current, "current")
    if drawn.size != axis.size:
        raise MeasureError("time and current differ in length")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError("vdd must be positive")
    if not (axis[0] <= start < stop <= axis[-1]):
        raise MeasureError("power interval lies outside the record")

    inside = (axis > start) & (axis < stop)
    grid = np.concatenate(([start], axis[inside], [stop]))
    values = np.interp(grid, axis, drawn)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    power = vdd * energy / (stop - start)
    if power <= 0:
        raise MeasureError("mean supply current is not drawn from the supply; check its sign")
    return float(power)


def pulse_widths(time, wave, threshold, clock_times, period):
    """Width of the pulse that starts after each clock edge, NaN where none does."""
    rises = crossing_times(time, wave, threshold, 1)
    falls = crossing_times(time, wave, threshold, -1)
    clocks = _series(clock_times, "clock_times", minimum=1)
    widths = np.full(clocks.size, np.nan)
    for n, edge in enumerate(clocks):
        rise = rises[(rises >= edge) & (rises < edge + period)]
        if rise.size == 0:
            continue
        fall = falls[falls > rise[0]]
        if fall.size:
            widths[n] = fall[0] - rise[0]
    return widths


def residue_check(advance2, width, dither, gain_floor, tolerance):
    """Fit ring 2's advance a sample to base + gain * width + step * dither.

    Returns (gain, step, rms residual); raises on a missing pulse, a gain below
    gain_floor or a residual above tolerance.
    """
    advance = np.asarray(advance2, dtype=float)
    pulse = np.asarray(width, dtype=float)
    bit = np.asarray(dither, dtype=float)
    if advance.ndim != 1 or advance.size < 4:
        raise MeasureError("too few ring-2 advances to fit")
    if pulse.shape != advance.shape or bit.shape != advance.shape:
        raise MeasureError("advance, width and dither differ in length")
    if not np.all(np.isfinite(advance)):
        raise MeasureError("a ring-2 advance is not finite")
    if not np.all(np.isfinite(pulse)) or np.any(pulse <= 0):
        raise MeasureError("a pulse is missing")
    if not np.all((bit == 0) | (bit == 1)):
        raise MeasureError("dither must be 0 or 1")

    design = np.column_stack((np.ones_like(pulse), pulse, bit))
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError("pulse width and dither do not vary enough to fit")
    coefficients, _, _, _ = np.linalg.lstsq(design, advance, rcond=None)
    residual = float(np.sqrt(np.mean((advance - design @ coefficients) ** 2)))
    gain = float(coefficients[1])
    if gain < gain_floor:
        raise MeasureError(f"ring-2 gain {gain:.4g} is below the floor {gain_floor:.4g}")
    if residual > tolerance:
        raise MeasureError(f"residual {residual:.4g} exceeds {tolerance:.4g}")
    return gain, float(coefficients[2]), residual


def read_logic_log(path):
    """Columns of logic.log as numpy arrays, keyed by LOG_COLUMNS."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(LOG_COLUMNS):
                raise MeasureError(f"{path}:{number} has {len(fields)} fields")
            try:
                rows.append([int(value, 16) if name in LOG_HEX
                             else float(value) if name in LOG_REAL
                             else int(value)
                             for name, value in zip(LOG_COLUMNS, fields)])
            except ValueError as error:
                raise MeasureError(f"{path}:{number} is garbled") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    table = {name: np.array([row[i] for row in rows], dtype=float if name in LOG_REAL else np.int64)
             for i, name in enumerate(LOG_COLUMNS)}
    if np.any(np.diff(table["sample"]) != 1):
        raise MeasureError(f"{path} skips or repeats a sample")
    if np.any(np.diff(table["time_ns"]) <= 0):
        raise MeasureError(f"{path} times do not increase")
    return table
