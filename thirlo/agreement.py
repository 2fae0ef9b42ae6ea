import os
import sys

import numpy as np

from thirlo import blocks, measure, model, rawfile, spectrum
from thirlo.blocks import BlockError
from thirlo.first_stage import decode
from thirlo.spectrum import SpectrumError

LEVELS = measure.LEVELS
# dc inputs as shares of full scale
INPUTS = (-0.6, 0.0, 0.6)
MODEL_SAMPLES = 1024
WORDS = [f"v(ph1_{k})" for k in range(LEVELS)]


def first_stage_mean(levels, widths, clock_rate):
    """Mean first-stage code in levels over the samples between the first and the last clock edge.

    The sum of d1 is the level count, and the pulse gives each end's remainder e1 = c - w a1 fs, c being 2 from
    an even level and 3 from an odd one. With a1 the mean itself, M a1 = sum d1 + e1[M] - e1[0] gives
    a1 = (sum d1 + c[M] - c[0]) / (M + (w[M] - w[0]) fs).
    """
    levels = np.asarray(levels)
    widths = np.asarray(widths, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or widths.shape != levels.shape:
        raise BlockError("a mean code needs a level and a pulse width at two clock edges or more")
    if np.any((levels < 0) | (levels >= LEVELS)) or np.any(levels != np.round(levels)):
        raise BlockError("a level lies outside 0 to 13")
    if not (np.all(np.isfinite(widths)) and np.all(widths > 0)):
        raise BlockError("a pulse width is missing or not positive")
    levels = levels.astype(int)
    counted = np.mod(np.diff(levels), LEVELS).sum()
    fixed = 2 + levels % 2
    samples = levels.size - 1
    return float((counted + fixed[-1] - fixed[0]) / (samples + (widths[-1] - widths[0]) * clock_rate))


def read_model_first_stage(path, skip):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] <= skip + 1:
        raise BlockError(f"{path} holds too few edges")
    return data[skip:, 0], data[skip:, 1]


def transistor_first_stage(folder, vdd):
    """Decoded PH1 level and pulse width at every CLKA edge of a dc run."""
    try:
        start, stop = measure.read_echo(os.path.join(folder, "run.log"), "window", 2)
        waves = rawfile.read(os.path.join(folder, "first_stage_dc.raw"))
        missing = [name for name in ["time", "v(clka)", "v(pulse)"] + WORDS if name not in waves]
        if missing:
            raise BlockError(f"{folder}: the raw file lacks {', '.join(missing)}")
        time = waves["time"]
        threshold = vdd / 2
        edges = measure.crossing_times(time, waves["v(clka)"], threshold, 1)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size < 2:
            raise BlockError(f"{folder}: {edges.size} CLKA edges in the window")
        period = float(np.median(np.diff(edges)))
        rises = measure.crossing_times(time, waves["v(pulse)"], threshold, 1)
        falls = measure.crossing_times(time, waves["v(pulse)"], threshold, -1)
    except (measure.MeasureError, rawfile.RawFileError) as error:
        raise BlockError(f"{folder}: {error}") from error
    levels = []
    widths = []
    for edge, following in zip(edges, np.append(edges[1:], stop)):
        read = min(following, edge + period) - 0.02 * period
        word = sum(1 << k for k, name in enumerate(WORDS) if np.interp(read, time, waves[name]) >= threshold)
        level = decode(word)
        if level is None:
            raise BlockError(f"{folder}: PH1 word {word:04x} after the edge at {edge:.4g} s is not a level")
        started = rises[(rises >= edge - 0.02 * period) & (rises < following)]
        ended = falls[falls > started[0]] if started.size else falls[:0]
        ended = ended[ended < following]
        if ended.size == 0:
            raise BlockError(f"{folder}: no whole pulse after the edge at {edge:.4g} s")
        levels.append(level)
        widths.append(ended[0] - started[0])
    return np.array(levels), np.array(widths), 1 / period


def measure_corner(corner):
    jobs = [("tuning", "benches/tuning.sp", corner, None, ("tuning_nodes.txt", "tuning_setup.txt"))]
    jobs += [(f"first_stage_{k}", "benches/first_stage_dc.sp", corner, {"level": level}, ("first_stage_dc.raw",))
             for k, level in enumerate(INPUTS)]
    folders = blocks.run_decks(jobs)
    inputs, advances, widths = blocks.read_tuning(folders[0], corner)
    full_scale_levels = (advances[-1] - advances[0]) / 2
    if not full_scale_levels > 0:
        raise BlockError("ring 1's advance does not rise over the input range")

    values = model.ideal_parameters(clock_rate=corner.clock_rate, full_scale=corner.full_scale)
    values.update({"TUNING_POINTS": len(inputs), "TUNING_INPUT": list(inputs), "TUNING_ADVANCE": list(advances),
                   "RING1_WIDTHS": list(widths), "FAST": corner.fast})
    figures = {}
    errors = []
    for k, (level, folder) in enumerate(zip(INPUTS, folders[1:])):
        levels, pulse_widths, clock_rate = transistor_first_stage(folder, corner.vdd)
        transistors = first_stage_mean(levels, pulse_widths, clock_rate)
        run = os.path.join(corner.folder, f"model_{k}")
        values.update(model.schedule(corner.full_scale, dc=level, amplitude=0.0, calibration=1, record=MODEL_SAMPLES))
        blocks.run_model(run, values, first_stage=True)
        model_levels, model_widths = read_model_first_stage(os.path.join(run, "first_stage.txt"),
                                                            model.RESET_PERIODS)
        modelled = first_stage_mean(model_levels, model_widths, corner.clock_rate)
        error = 100 * (transistors - modelled) / full_scale_levels
        errors.append(error)
        figures[f"code_transistors_{k}"] = transistors
        figures[f"code_model_{k}"] = modelled
        figures[f"code_error_signed_pct_{k}"] = error
    figures["code_error_pct"] = abs(spectrum.worst(errors, lowest=False))
    figures["full_scale_levels"] = float(full_scale_levels)
    for name, folder in zip(["tuning"] + [f"first_stage_{k}" for k in range(len(INPUTS))], folders):
        seconds, points = blocks.cost(folder)
        figures[f"{name}_cpu_s"] = seconds
        figures[f"{name}_timepoints"] = points
    return figures


def main():
    return measure.print_figures("agreement", lambda: measure_corner(blocks.corner_from_environment()),
                                 (BlockError, SpectrumError, OSError))


if __name__ == "__main__":
    sys.exit(main())
