import numpy as np

FRACTION_BITS = 10
# bins beside the tone and at dc that a Hann window spreads them over
TONE_SPREAD = 2
DC_BINS = 3


class SpectrumError(ValueError):
    pass


def read_codes(path):
    """Codes of a model run as levels, from the first column of codes.txt (q10 integers)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    values = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(int(fields[0]))
        except ValueError as error:
            raise SpectrumError(f"{path}:{number} is garbled") from error
    if not values:
        raise SpectrumError(f"{path} holds no codes")
    return np.array(values, dtype=float) / (1 << FRACTION_BITS)


def read_gain(path):
    """The logic's pulse gain in q10, the single number in gain.txt."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    if len(words) != 1:
        raise SpectrumError(f"{path} must hold one number")
    try:
        return int(words[0])
    except ValueError as error:
        raise SpectrumError(f"{path} is garbled") from error


def sndr_db(samples, osr, tone_bin):
    """Tone against everything else in the band, Hann window, the tone coherent at tone_bin."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 256:
        raise SpectrumError("a spectrum needs at least 256 samples")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sample is not a number")
    if not osr >= 1:
        raise SpectrumError("the oversampling ratio must be at least 1")
    band = values.size // (2 * osr)
    if not DC_BINS + TONE_SPREAD <= tone_bin <= band - TONE_SPREAD:
        raise SpectrumError(f"tone bin {tone_bin} lies outside the band of {band} bins")

    window = np.hanning(values.size)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    tone = slice(tone_bin - TONE_SPREAD, tone_bin + TONE_SPREAD + 1)
    signal = power[tone].sum()
    inside = np.zeros(power.size, dtype=bool)
    inside[DC_BINS:band + 1] = True
    inside[tone] = False
    noise = power[inside].sum()
    if not signal > 0:
        raise SpectrumError("no tone at its bin")
    if not noise > 0:
        raise SpectrumError("no noise in the band, so the record is not a converter's output")
    return float(10 * np.log10(signal / noise))


def gain_error_pct(gain_q10, reference):
    """100 |G/reference - 1| for a q10 gain."""
    if not (np.isfinite(reference) and reference > 0):
        raise SpectrumError("the reference gain must be positive")
    return float(100 * abs(gain_q10 / (1 << FRACTION_BITS) / reference - 1))


def shaped_sndr_db(amplitude, step, osr):
    """Second-order shaping of a uniform quantizer of the given step, against a sine of the given amplitude."""
    if not (amplitude > 0 and step > 0 and osr >= 1):
        raise SpectrumError("amplitude, step and oversampling ratio must be positive")
    noise = step ** 2 / 12 * np.pi ** 4 / (5 * osr ** 5)
    return float(10 * np.log10(amplitude ** 2 / 2 / noise))


def worst(values, lowest=True):
    """The worst of several figures: the lowest, or with lowest unset the largest magnitude."""
    figures = np.asarray(values, dtype=float)
    if figures.ndim != 1 or figures.size == 0 or not np.all(np.isfinite(figures)):
        raise SpectrumError("figures to compare must be finite numbers")
    if lowest:
        return float(figures.min())
    return float(figures[np.argmax(np.abs(figures))])
