import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from thirlo import spectrum


SEGMENTS = 9


def post_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^(\w+) = (\S+)$", line.strip())
            if found:
                figures[found[1]] = float(found[2])
    return figures


def tuning_plot(spec, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    steps = np.linspace(-1, 1, SEGMENTS)
    for fast in (0, 1):
        path = os.path.join(spec, "tuning", f"tt_fast_{fast}", "post.log")
        figures = post_figures(path)
        advances = np.array([figures[f"advance_{k}"] for k in range(SEGMENTS)])
        slope, offset = np.polyfit(steps, advances, 1)
        residual = (advances - slope * steps - offset) / (advances[-1] - advances[0]) * 100
        label = "fast mode" if fast else "slow mode"
        upper.plot(steps, advances, "o-", label=label)
        lower.plot(steps, residual, "o-", label=label)
    upper.set_ylabel("advance (levels a sample)")
    upper.legend()
    lower.axhline(0.1, color="grey", linestyle=":")
    lower.axhline(-0.1, color="grey", linestyle=":")
    lower.set_ylabel("residual (% of span)")
    lower.set_xlabel("input (full scales)")
    upper.set_title("ring 1 tuning at tt, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def spectrum_plot(folders, output):
    """Output spectrum of a model run in each mode, in dB against the full-scale tone."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, folder in folders:
        codes = spectrum.read_codes(os.path.join(folder, "codes.txt"))
        window = np.hanning(codes.size)
        power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
        power /= power.max()
        bins = np.arange(power.size) / codes.size
        axes.semilogx(bins[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6, label=label)
    axes.axvline(1 / (2 * 32), color="grey", linestyle=":")
    axes.set_xlabel("frequency (fs)")
    axes.set_ylabel("power against the tone (dB)")
    axes.set_ylim(-120, 5)
    axes.legend()
    axes.set_title("model output at tt, -1 dBFS tone, band edge dotted")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def convergence_plot(folders, output):
    """The calibration's pulse gain against samples after reset, against the model's own."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, folder, pulse_gain in folders:
        data = np.loadtxt(os.path.join(folder, "convergence.txt"), ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 2:
            raise ValueError(f"{folder}/convergence.txt is garbled")
        error = 100 * ((1 << 30) / data[:, 1] / 1024 / pulse_gain - 1)
        axes.plot(data[:, 0], error, linewidth=0.8, label=label)
    axes.axhline(1, color="grey", linestyle=":")
    axes.axhline(-1, color="grey", linestyle=":")
    axes.set_ylim(-20, 20)
    axes.set_xlabel("samples after reset")
    axes.set_ylabel("Gd / G2 - 1 (%)")
    axes.legend()
    axes.set_title("pulse-gain calibration in the model at tt")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["model"]:
        # model FOLDER_SLOW GAIN_SLOW FOLDER_FAST GAIN_FAST: the model runs' own folders and pulse gains
        slow, slow_gain, fast, fast_gain = arguments[1:5]
        spectrum_plot([("slow mode", slow), ("fast mode", fast)], "doc/spectrum.png")
        convergence_plot([("slow mode", slow, float(slow_gain)), ("fast mode", fast, float(fast_gain))],
                         "doc/convergence.png")
        return 0
    spec = arguments[0] if arguments else "build/signoff/thirlo/spec"
    tuning_plot(spec, "doc/tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
