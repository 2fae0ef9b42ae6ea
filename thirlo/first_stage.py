import os
import sys

import numpy as np

from thirlo import measure, rawfile

RING1 = [f"v(n1{i})" for i in range(measure.STAGES)]
WORDS = [f"v(ph1_{k})" for k in range(measure.LEVELS)]

# the detector decides on the buffers' outputs, which lag the nodes' vdd/2 crossings by up to a quarter
# of a level in fast mode at tt, so a good word's level may lie this far behind the ring's own phase
LEVEL_TOLERANCE = 0.4


# a pulse starts 0.3 to 2 ns after CLKA rises over the corners; one that starts later was not set by CLKA
PULSE_DELAY = 5e-9

# CLKA this close to a boundary, in levels, counts as reaching it; latch_r can race CLKB only within about 1 ns
BOUNDARY_REACH = 0.1

# ring 1's phase is numbered from its crossings over this many clock periods before the first checked edge as well.
# The extracted ring at the fast corner makes 3.9 levels a sample at -FS in slow mode, so the 4 checked samples
# alone hold fewer than the two ring periods that an ordered record needs.
LEAD = 3


class FirstStageError(Exception):
    pass


def decode(word):
    """Level of a PH1 word, the later one of two adjacent bits; None for any other pattern."""
    bits = [k for k in range(measure.LEVELS) if (word >> k) & 1]
    if len(bits) == 1:
        return bits[0]
    if len(bits) == 2:
        first, second = bits
        if second == first + 1:
            return second
        if (first, second) == (0, measure.LEVELS - 1):
            return 0
    return None


def word_at(time, nodes, when, threshold):
    return sum(1 << k for k, node in enumerate(nodes) if np.interp(when, time, node) >= threshold)


def check(time, clka, pulse, words, ring, threshold, start, stop):
    """Sample-by-sample check of the first stage between start and stop.

    At each CLKA edge the PH1 word must decode to the level in which ring 1's own phase lies, and the pulse
    must start within PULSE_DELAY of the edge and end on the rising crossing that the level sets (two levels on from an
    even level, three from an odd one). Returns the counts, the worst pulse-width error in levels, the worst
    departure of a width error from the mean of all of them, the furthest that ring 1's phase lay outside a good
    word's level, and how many of the 14 boundaries CLKA came within BOUNDARY_REACH of.
    """
    axis = np.asarray(time, dtype=float)
    edges = measure.crossing_times(axis, clka, threshold, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise FirstStageError(f"only {edges.size} CLKA edges between {start:.4g} s and {stop:.4g} s")
    period = float(np.median(np.diff(edges)))

    inside = (axis >= start - LEAD * period) & (axis <= stop + period)
    crossings, phase = measure.ring_crossings(axis[inside], [np.asarray(node)[inside] for node in ring], threshold,
                                              tail=True)
    if crossings[0] > edges[0] or crossings[-1] < edges[-1]:
        raise FirstStageError("ring 1's crossings do not span the checked edges")

    rises = measure.crossing_times(axis, pulse, threshold, 1)
    falls = measure.crossing_times(axis, pulse, threshold, -1)
    checked = rises[(rises >= edges[0]) & (rises < edges[-1])]
    latest = edges[np.searchsorted(edges, checked, side="right") - 1]
    spurious = int(np.count_nonzero(checked - latest > PULSE_DELAY))

    bad = 0
    missing = 0
    slip = 0.0
    errors = []
    nearest = np.full(measure.LEVELS, np.inf)
    half = measure.LEVELS / 2
    for edge, following in zip(edges[:-1], edges[1:]):
        at_edge = float(np.interp(edge, crossings, phase))
        offsets = np.mod(at_edge - np.arange(measure.LEVELS) + half, measure.LEVELS) - half
        nearest = np.minimum(nearest, np.abs(offsets))
        level = decode(word_at(axis, words, following - 0.02 * period, threshold))
        if level is None:
            bad += 1
            continue
        boundary = level + measure.LEVELS * np.round((at_edge - 0.5 - level) / measure.LEVELS)
        outside = max(boundary - at_edge, at_edge - boundary - 1, 0.0)
        if outside > LEVEL_TOLERANCE:
            bad += 1
            continue
        slip = max(slip, outside)

        started = rises[(rises >= edge) & (rises < edge + PULSE_DELAY)]
        if started.size == 0:
            missing += 1
            continue
        ended = falls[(falls > started[0]) & (falls < following)]
        if ended.size == 0:
            missing += 1
            continue
        end_phase = boundary + 2 + int(boundary) % 2
        width = np.interp(ended[0], crossings, phase) - np.interp(started[0], crossings, phase)
        errors.append(width - (end_phase - at_edge))

    # a width error common to every pulse cancels in the noise-cancellation filter's difference
    errors = np.array(errors)
    if errors.size < 2:
        raise FirstStageError(f"{errors.size} pulse widths measured over {edges.size - 1} samples ({bad} bad words, "
                              f"{missing} missing pulses)")
    worst = float(np.max(np.abs(errors)))
    spread = float(np.max(np.abs(errors - errors.mean())))
    return {
        "samples": edges.size - 1,
        "words_bad": bad,
        "pulses_missing": missing,
        "pulses_spurious": spurious,
        "width_error_max": worst,
        "width_deviation_max": spread,
        "level_slip_max": slip,
        "boundaries_reached": int(np.count_nonzero(nearest <= BOUNDARY_REACH)),
        "boundary_distance_max": float(nearest.max()),
    }


def read_window(path):
    """Start and stop of the checked window, which the deck echoes on its 'window' line."""
    return tuple(measure.read_echo(path, "window", 2))


def vector(waves, name):
    if name not in waves:
        raise FirstStageError(f"the raw file has no vector {name}")
    return waves[name]


def analyse(folder, vdd):
    start, stop = read_window(os.path.join(folder, "run.log"))
    waves = rawfile.read(os.path.join(folder, "first_stage.raw"))
    time = vector(waves, "time")
    return check(time, vector(waves, "v(clka)"), vector(waves, "v(pulse)"),
                 [vector(waves, name) for name in WORDS], [vector(waves, name) for name in RING1],
                 vdd / 2, start, stop)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = (KeyError, ValueError, FirstStageError, measure.MeasureError, rawfile.RawFileError)
    return measure.print_figures("first_stage", lambda: analyse(folder, float(os.environ["SIGNOFF_VDD"])), errors)


if __name__ == "__main__":
    sys.exit(main())
