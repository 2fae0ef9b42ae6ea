import os
import sys

import numpy as np

from thirlo import measure, rawfile

RINGS = {
    "ring1": [f"v(xdut.n1{i})" for i in range(measure.STAGES)],
    "ring2": [f"v(xdut.n2{i})" for i in range(measure.STAGES)],
}
TOLERANCE = 0.05
# ring 2's speed moves with the pulse width every sample, so its period is taken over two whole cycles
SPANS = {"ring1": measure.LEVELS, "ring2": 2 * measure.LEVELS}
SEGMENTS = ("fast", "slow")


class FastChangeError(Exception):
    pass


def settle_times(time, rings, switches, threshold):
    """Time from each switch of FAST until each ring's period stays within TOLERANCE of the period it keeps
    up to the next switch."""
    figures = {}
    time = np.asarray(time, dtype=float)
    bounds = list(switches) + [time[-1]]
    for mode, start, stop in zip(SEGMENTS, bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time <= stop)
        for name, nodes in rings.items():
            crossings, _ = measure.ring_crossings(time[inside], np.asarray(nodes)[:, inside], threshold)
            settled = measure.period_settle_time(crossings, start, TOLERANCE, f"{name} after the switch to {mode}",
                                                 SPANS[name])
            figures[f"{name}_to_{mode}_us"] = (settled - start) * 1e6
    return figures


def analyse(folder, vdd):
    waves = rawfile.read(os.path.join(folder, "fast_change.raw"))
    tup, tdown, _ = measure.read_echo(os.path.join(folder, "run.log"), "switches", 3)
    if "time" not in waves:
        raise FastChangeError("the raw file has no time vector")
    rings = {}
    for name, nodes in RINGS.items():
        missing = [node for node in nodes if node not in waves]
        if missing:
            raise FastChangeError(f"the raw file has no vector {missing[0]}")
        rings[name] = [waves[node] for node in nodes]
    figures = settle_times(waves["time"], rings, (tup, tdown), vdd / 2)
    figures["settle_us"] = max(figures.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = (KeyError, ValueError, FastChangeError, measure.MeasureError, rawfile.RawFileError)
    return measure.print_figures("fast_change", lambda: analyse(folder, float(os.environ["SIGNOFF_VDD"])), errors)


if __name__ == "__main__":
    sys.exit(main())
