import os
import sys
from dataclasses import dataclass

import numpy as np

from thirlo.measure import LEVELS, STAGES, MeasureError, print_figures, read_pairs, ring_crossings

NODES = STAGES
SEGMENTS = 9
# periods that a level's window must hold; the deck's mark opens the window after each settle time
MINIMUM_PERIODS = 1.2
# largest change of the advance from the first period of a window to its last, as a fraction of the
# advance. The settling that remains biases the window's advance by about half as much.
SETTLED = 0.003


class TuningError(Exception):
    pass


@dataclass
class Setup:
    clock_rate: float
    full_scale: float
    supply: float


def read_setup(path):
    try:
        values = read_pairs(path)
    except MeasureError as error:
        raise TuningError(str(error)) from error
    try:
        setup = Setup(float(values["clock_rate"]), float(values["full_scale"]), float(values["supply"]))
    except (KeyError, ValueError) as error:
        raise TuningError(f"{path} is garbled: {error}") from error
    if not (setup.clock_rate > 0 and setup.full_scale > 0 and setup.supply > 0):
        raise TuningError(f"{path} holds a value that is not positive")
    return setup


def read_nodes(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TuningError(f"cannot read {path}: {error}") from error
    if len(header) != NODES + 2 or data.shape[1] != NODES + 2:
        raise TuningError(f"{path} must hold time, {NODES} nodes and the segment mark")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise TuningError(f"{path} is short or holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TuningError(f"{path} has time that does not increase")
    return data[:, 0], data[:, 1:NODES + 1], data[:, NODES + 1]


def segment_crossings(time, nodes, mark, setup):
    """Ordered crossing times and level numbers within each segment's window.

    The crossings are ordered from the opening of the window before, so the ring must stay in order through
    each step; a disordered start-up before the first window is left out.
    """
    result = []
    opened, closed = 0, 0
    for segment in range(SEGMENTS):
        inside = np.nonzero(np.abs(mark - segment) < 1e-3)[0]
        if inside.size < 2:
            raise TuningError(f"segment {segment} is missing")
        if np.any(np.diff(inside) != 1) or inside[0] < closed:
            raise TuningError(f"segment {segment} is not one window after the one before")
        span = slice(opened, inside[-1] + 1)
        opened, closed = inside[0], inside[-1] + 1
        try:
            times, phase = ring_crossings(time[span], nodes[span].T, setup.supply / 2, tail=True)
        except MeasureError as error:
            raise TuningError(f"segment {segment}: ring 1: {error}") from error
        if times[0] >= time[inside[0]]:
            raise TuningError(f"segment {segment}: ring 1 is out of order at {times[0]:.4g} s, inside the window")
        keep = (times >= time[inside[0]]) & (times <= time[inside[-1]])
        times, phase = times[keep], phase[keep]
        if times.size < 2 or phase[-1] - phase[0] < LEVELS * MINIMUM_PERIODS:
            raise TuningError(f"segment {segment} holds {(phase[-1] - phase[0]) / LEVELS:.2f} periods, "
                              f"fewer than {MINIMUM_PERIODS}")
        result.append((times, phase))
    return result


def boundary_fit(times, phase):
    """Least-squares line through every crossing: crossing n of boundary c lies at d[c] + b n.

    Returns b, the time a level, and the offsets d. Each of the 14 boundaries keeps its own offset, so
    unequal intervals do not tilt the line. Needs at least one whole period.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.ndim != 1 or phase.shape != times.shape or times.size < LEVELS + 1:
        raise TuningError("a fit needs a whole period of crossings and one more")
    if not (np.all(np.isfinite(times)) and np.all(np.diff(phase) == 1)):
        raise TuningError("crossings to fit must be finite and in ring order")
    boundary = np.mod(phase, LEVELS).astype(int)
    design = np.zeros((times.size, LEVELS + 1))
    # level numbers and times from the first crossing keep the fit well conditioned
    design[:, 0] = phase - phase[0]
    design[np.arange(times.size), 1 + boundary] = 1
    coefficients = np.linalg.lstsq(design, times - times[0], rcond=None)[0]
    level_time = float(coefficients[0])
    if not level_time > 0:
        raise TuningError("ring crossings do not advance in time")
    offsets = coefficients[1:]
    # a boundary that the window never crossed has no offset
    seen = np.bincount(boundary, minlength=LEVELS) > 0
    offsets[~seen] = np.nan
    return level_time, offsets


def advance(times, phase, clock_rate):
    """Levels a clock period from the least-squares fit."""
    level_time, _ = boundary_fit(times, phase)
    return 1 / (level_time * clock_rate)


def drift(times, phase, clock_rate):
    """Advance over the last whole period of a window less that over its first, or over the second half of its
    periods less the first half where it holds four or more."""
    periods = int((phase[-1] - phase[0]) // LEVELS)
    half = max(1, periods // 2) * LEVELS
    first = phase <= phase[0] + half
    second = phase >= phase[-1] - half
    return advance(times[second], phase[second], clock_rate) - advance(times[first], phase[first], clock_rate)


def widths_of(times, phase):
    """Width of each window c, from boundary c to boundary c + 1, in levels."""
    level_time, offsets = boundary_fit(times, phase)
    if np.any(np.isnan(offsets)):
        raise TuningError("interval widths need every boundary")
    return (level_time + np.roll(offsets, -1) - offsets) / level_time


def linearity(inputs, advances):
    """Residual of the advance against its least-squares line, in % of the span."""
    inputs = np.asarray(inputs, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if inputs.shape != advances.shape or inputs.size < 3:
        raise TuningError("linearity needs at least three inputs with one advance each")
    slope, offset = np.polyfit(inputs, advances, 1)
    residual = advances - (slope * inputs + offset)
    span = advances[np.argmax(inputs)] - advances[np.argmin(inputs)]
    if span == 0:
        raise TuningError("the advance does not move with the input")
    return float(np.max(np.abs(residual)) / abs(span) * 100)


def curvature(relative_inputs, advances):
    """Quadratic coefficient of the advance against u, normalised to the advance at u = 0."""
    second, first, zero = np.polyfit(relative_inputs, advances, 2)
    return float(second / zero)


def measure(folder):
    setup = read_setup(os.path.join(folder, "tuning_setup.txt"))
    time, nodes, mark = read_nodes(os.path.join(folder, "tuning_nodes.txt"))
    per_segment = segment_crossings(time, nodes, mark, setup)
    steps = np.linspace(-1, 1, SEGMENTS)
    advances = np.array([advance(times, phase, setup.clock_rate) for times, phase in per_segment])
    drifts = np.array([drift(times, phase, setup.clock_rate) for times, phase in per_segment]) / advances
    worst = int(np.argmax(np.abs(drifts)))
    if abs(drifts[worst]) > SETTLED:
        raise TuningError(f"segment {worst} has not settled: its advance moved by {100 * drifts[worst]:+.3f}% "
                          f"from the first period of its window to the last")

    # u is the input over the ring bias, which is three full scales
    relative = steps / 3
    figures = {
        "advance_lo": advances[0],
        "advance_hi": advances[-1],
        "inl_pct": linearity(steps * setup.full_scale, advances),
        "eps": curvature(relative, advances),
        "advance_zero": advances[SEGMENTS // 2],
        "drift_max_pct": float(100 * np.max(np.abs(drifts))),
    }
    widths = widths_of(*per_segment[SEGMENTS // 2])
    for c, width in enumerate(widths):
        figures[f"width_{c}"] = width
    figures["width_spread"] = float(widths.max() - widths.min())
    for k, value in enumerate(advances):
        figures[f"advance_{k}"] = value
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return print_figures("tuning", lambda: measure(folder), TuningError)


if __name__ == "__main__":
    sys.exit(main())
