import os
import sys
from dataclasses import dataclass

import numpy as np

from thirlo.measure import LEVELS, STAGES, MeasureError, interval_widths, print_figures, read_pairs, ring_crossings

NODES = STAGES
SEGMENTS = 9
MINIMUM_PERIODS = 20
SETTLE_CLOCKS = 3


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


def ordered_crossings(time, nodes, threshold):
    """Crossings in ring order over whole periods, starting at a rising N0; c even rises, c odd falls."""
    try:
        times, phase = ring_crossings(time, nodes.T, threshold)
    except MeasureError as error:
        raise TuningError(f"ring 1: {error}") from error
    first = int(np.argmax(np.mod(phase, LEVELS) == 0))
    whole = (times.size - first) // LEVELS * LEVELS
    return times[first:first + whole]


def segment_crossings(time, nodes, mark, setup):
    result = []
    for segment in range(SEGMENTS):
        inside = np.nonzero(np.abs(mark - segment) < 1e-3)[0]
        if inside.size < 2:
            raise TuningError(f"segment {segment} is missing")
        start = time[inside[0]] + SETTLE_CLOCKS / setup.clock_rate
        keep = inside[time[inside] >= start]
        if keep.size < 2:
            raise TuningError(f"segment {segment} is too short")
        try:
            times = ordered_crossings(time[keep], nodes[keep], setup.supply / 2)
        except TuningError as error:
            raise TuningError(f"segment {segment}: {error}") from error
        if len(times) < LEVELS * MINIMUM_PERIODS + 1:
            raise TuningError(f"segment {segment} holds {len(times) // LEVELS} periods, fewer than {MINIMUM_PERIODS}")
        result.append(times)
    return result


def advance(times, clock_rate):
    """Levels a clock period, from whole periods of crossing 0."""
    starts = times[::LEVELS]
    period = (starts[-1] - starts[0]) / (len(starts) - 1)
    return LEVELS / (period * clock_rate)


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
    advances = np.array([advance(times, setup.clock_rate) for times in per_segment])

    # u is the input over the ring bias, which is three full scales
    relative = steps / 3
    figures = {
        "advance_lo": advances[0],
        "advance_hi": advances[-1],
        "inl_pct": linearity(steps * setup.full_scale, advances),
        "eps": curvature(relative, advances),
        "advance_zero": advances[SEGMENTS // 2],
    }
    middle = per_segment[SEGMENTS // 2]
    periods = (middle.size - 1) // LEVELS
    try:
        widths = interval_widths(middle[:periods * LEVELS + 1])
    except MeasureError as error:
        raise TuningError(f"segment {SEGMENTS // 2}: {error}") from error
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
