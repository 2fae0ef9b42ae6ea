import os
import sys
from dataclasses import dataclass

import numpy as np

from thirlo import measure, rawfile

LEVELS = measure.LEVELS
STAGES = measure.STAGES
NODES = tuple(f"v(n{i})" for i in range(STAGES))

# share of the supply over which a node's voltage is read as phase
RAMP_WINDOW = (0.15, 0.85)
RAMP_ORDER = 3
CALIBRATION_POINTS = 4000
MINIMUM_PERIODS = 2
SETTLED = 1e-3


class Ring2Error(Exception):
    pass


@dataclass
class Setup:
    clock_rate: float
    supply: float
    quiet_start: float
    quiet_samples: int
    pulsed_samples: int

    @property
    def period(self):
        return 1.0 / self.clock_rate

    @property
    def pulse_start(self):
        return self.quiet_start + self.quiet_samples * self.period


def read_setup(path):
    try:
        values = measure.read_pairs(path)
    except measure.MeasureError as error:
        raise Ring2Error(str(error)) from error
    try:
        setup = Setup(float(values["clock_rate"]), float(values["supply"]), float(values["quiet_start"]),
                      int(float(values["quiet_samples"])), int(float(values["pulsed_samples"])))
    except (KeyError, ValueError) as error:
        raise Ring2Error(f"{path} is garbled: {error}") from error
    if not (setup.clock_rate > 0 and setup.supply > 0 and setup.quiet_start > 0):
        raise Ring2Error(f"{path} holds a value that is not positive")
    if setup.quiet_samples < 1 or setup.pulsed_samples < 6:
        raise Ring2Error(f"{path} asks for too few samples")
    return setup


def read_waves(path):
    try:
        waves = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise Ring2Error(str(error)) from error
    missing = [name for name in ("time", "v(pulse)", "v(dither_r)") + NODES if name not in waves]
    if missing:
        raise Ring2Error(f"{path} lacks {', '.join(missing)}")
    return waves


def interval_widths(times, phase):
    """Widths of the 14 windows in levels, window c running from crossing kind c to c+1, averaged
    over whole periods; also the crossing times that span those periods."""
    periods = (times.size - 1) // LEVELS
    if periods < MINIMUM_PERIODS:
        raise Ring2Error(f"the quiet stretch holds {periods} whole ring periods, needs {MINIMUM_PERIODS}")
    span = times[:periods * LEVELS + 1]
    lengths = span[LEVELS:] - span[:-LEVELS]
    drift = lengths[-1] / lengths[0] - 1
    if abs(drift) > SETTLED:
        raise Ring2Error(f"ring 2 has not settled: its period moves by {drift:.2%} across the quiet stretch")
    gaps = np.diff(span).reshape(periods, LEVELS).sum(axis=0)
    first = int(np.mod(phase[0], LEVELS))
    return np.roll(gaps / (span[-1] - span[0]) * LEVELS, first), span


class RingPhase:
    """Ring 2's phase in levels of equal time, read from the node voltages.

    Crossings fix the phase at every boundary; between them the voltage of each node that is on its ramp
    gives the phase, through ramp shapes taken from the quiet stretch. Linear interpolation between
    crossings is biased where the clock edge switches the pulse and dither in the middle of a level.
    """

    def __init__(self, time, nodes, supply, times, phase, widths):
        self.time = time
        self.nodes = nodes
        self.low = RAMP_WINDOW[0] * supply
        self.high = RAMP_WINDOW[1] * supply
        self.times = times
        kinds = np.mod(phase, LEVELS).astype(int)
        bounds = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
        self.kinds = kinds
        self.boundary = LEVELS * np.floor(phase / LEVELS) + bounds[kinds]
        self.node_of = np.where(kinds < STAGES, kinds, kinds - STAGES)
        self.shapes = None

    def _nearest(self, node, when):
        """Index of the crossing of node nearest to each time in when."""
        own = np.nonzero(self.node_of == node)[0]
        if own.size < 2:
            raise Ring2Error(f"node {node} crosses fewer than twice")
        position = np.clip(np.searchsorted(self.times[own], when), 1, own.size - 1)
        before = own[position - 1]
        after = own[position]
        closer = np.abs(self.times[after] - when) < np.abs(self.times[before] - when)
        return np.where(closer, after, before)

    def _on_ramp(self, when):
        for node in range(STAGES):
            voltage = np.interp(when, self.time, self.nodes[node])
            inside = (voltage > self.low) & (voltage < self.high)
            if np.any(inside):
                yield voltage[inside], self._nearest(node, when[inside]), inside

    def calibrate(self, start, stop):
        """Ramp shape of each crossing kind, from a stretch in which the ring runs at constant speed."""
        steady = (self.times >= start) & (self.times <= stop)
        line = np.polyfit(self.times[steady], self.boundary[steady], 1)
        when = np.linspace(self.times[steady][1], self.times[steady][-2], CALIBRATION_POINTS)
        voltages = [[] for _ in range(LEVELS)]
        offsets = [[] for _ in range(LEVELS)]
        for voltage, crossing, inside in self._on_ramp(when):
            offset = np.polyval(line, when[inside]) - self.boundary[crossing]
            for kind in range(LEVELS):
                mine = self.kinds[crossing] == kind
                voltages[kind].extend(voltage[mine])
                offsets[kind].extend(offset[mine])
        self.shapes = []
        for kind in range(LEVELS):
            if len(voltages[kind]) < 4 * (RAMP_ORDER + 1):
                raise Ring2Error(f"crossing kind {kind} has too few ramp points to calibrate")
            self.shapes.append(np.polyfit(voltages[kind], offsets[kind], RAMP_ORDER))

    def at(self, when):
        when = np.asarray(when, dtype=float)
        if self.shapes is None:
            raise Ring2Error("ring phase read before calibration")
        if when.min() < self.times[0] or when.max() > self.times[-1]:
            raise Ring2Error("a requested time lies outside the ring's crossings")
        rough = np.interp(when, self.times, self.boundary)
        total = np.zeros(when.size)
        count = np.zeros(when.size)
        for voltage, crossing, inside in self._on_ramp(when):
            estimate = self.boundary[crossing] + np.array(
                [np.polyval(self.shapes[kind], v) for kind, v in zip(self.kinds[crossing], voltage)])
            # a node read against the wrong crossing lands whole levels away from its neighbours
            if np.any(np.abs(estimate - rough[inside]) > 1.0):
                raise Ring2Error("a node's ramp disagrees with the crossings by more than a level")
            total[inside] += estimate
            count[inside] += 1
        if np.any(count == 0):
            raise Ring2Error("no ring node is on its ramp at a requested time")
        return total / count


def fit_with_spill(advance, width, dither):
    """advance = base + gain * width + step * dither + the previous sample's width and dither, each
    with its own coefficient; the sample before the first had neither."""
    previous_width = np.concatenate(([0.0], width[:-1]))
    previous_dither = np.concatenate(([0.0], dither[:-1]))
    design = np.column_stack((np.ones_like(width), width, dither, previous_width, previous_dither))
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise Ring2Error("pulse widths and dither do not vary enough to fit their spill")
    coefficients, _, _, _ = np.linalg.lstsq(design, advance, rcond=None)
    residual = float(np.sqrt(np.mean((advance - design @ coefficients) ** 2)))
    return float(coefficients[3]), float(coefficients[4]), residual


def analyse(setup, waves):
    period = setup.period
    threshold = setup.supply / 2
    time = waves["time"]
    edges = setup.pulse_start + period * np.arange(setup.pulsed_samples + 1)
    if time[-1] <= edges[-1] + 0.1 * period:
        raise Ring2Error("the record ends before the last pulsed sample")

    # start-up lies before the quiet stretch and is left out
    after = time >= setup.quiet_start
    time = time[after]
    nodes = np.array([waves[name][after] for name in NODES])
    pulse = waves["v(pulse)"][after]
    dither_wave = waves["v(dither_r)"][after]
    try:
        times, phase = measure.ring_crossings(time, nodes, threshold)
    except measure.MeasureError as error:
        raise Ring2Error(f"ring 2: {error}") from error

    quiet = time <= setup.pulse_start
    if np.max(pulse[quiet]) >= threshold or np.max(dither_wave[quiet]) >= threshold:
        raise Ring2Error("pulse or dither is high in the quiet stretch")
    in_quiet = times <= setup.pulse_start
    widths, span = interval_widths(times[in_quiet], phase[in_quiet])
    base = (span.size - 1) / ((span[-1] - span[0]) * setup.clock_rate)

    ring = RingPhase(time, nodes, setup.supply, times, phase, widths)
    ring.calibrate(span[0], span[-1])
    advance = np.diff(ring.at(edges))

    try:
        width = measure.pulse_widths(time, pulse, threshold, edges[:-1], period) / period
    except measure.MeasureError as error:
        raise Ring2Error(f"pulse: {error}") from error
    if np.any(np.isnan(width)):
        raise Ring2Error(f"{int(np.count_nonzero(np.isnan(width)))} pulsed samples have no pulse")
    dither = (np.interp(edges[:-1] + 0.5 * period, time, dither_wave) >= threshold).astype(float)

    # the residual is a figure here, so no tolerance stops the fit
    try:
        gain, step, residual = measure.residue_check(advance, width, dither, 0.0, np.inf)
    except measure.MeasureError as error:
        raise Ring2Error(f"fit: {error}") from error
    if not step > 0:
        raise Ring2Error(f"the dither slows ring 2 down (step {step:.4g} levels)")
    pulse_spill, dither_spill, spill_residual = fit_with_spill(advance, width, dither)

    figures = {f"width_{c}": float(value) for c, value in enumerate(widths)}
    figures.update({
        "width_spread": float(widths.max() - widths.min()),
        "advance_base": float(base),
        "advance_min": float(np.min(advance)),
        "advance_max": float(np.max(advance)),
        "pulse_gain": gain,
        "dither_step": step,
        "rho": gain / step,
        "fit_residual": residual,
        "pulse_spill": pulse_spill,
        "dither_spill": dither_spill,
        "spill_fit_residual": spill_residual,
    })
    return figures


def measure_folder(folder):
    setup = read_setup(os.path.join(folder, "ring2_setup.txt"))
    waves = read_waves(os.path.join(folder, "ring2.raw"))
    return analyse(setup, waves)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.print_figures("ring2", lambda: measure_folder(folder), Ring2Error)


if __name__ == "__main__":
    sys.exit(main())
