import numpy as np
import pytest

from thirlo import spectrum

RECORD = 16384
OSR = 32
BAND = RECORD // (2 * OSR)


def tone_with_noise(amplitude, noise, tone_bin, seed=3):
    samples = np.arange(RECORD)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone_bin * samples / RECORD + 0.3) + noise * rng.standard_normal(RECORD)


def expected_sndr(amplitude, noise):
    # white noise spreads over RECORD / 2 bins; the band keeps those it counts
    counted = BAND + 1 - spectrum.DC_BINS - (2 * spectrum.TONE_SPREAD + 1)
    return 10 * np.log10(amplitude ** 2 / 2 / (noise ** 2 * counted / (RECORD / 2)))


def test_known_tone():
    figure = spectrum.sndr_db(tone_with_noise(1.0, 1e-3, 51), OSR, 51)
    assert figure == pytest.approx(expected_sndr(1.0, 1e-3), abs=0.5)


def test_half_amplitude_is_caught():
    full = spectrum.sndr_db(tone_with_noise(1.0, 1e-3, 51), OSR, 51)
    half = spectrum.sndr_db(tone_with_noise(0.5, 1e-3, 51), OSR, 51)
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_tone_at_band_edge():
    edge = BAND - spectrum.TONE_SPREAD
    figure = spectrum.sndr_db(tone_with_noise(1.0, 1e-3, edge), OSR, edge)
    assert figure == pytest.approx(expected_sndr(1.0, 1e-3), abs=0.5)


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone_with_noise(1.0, 1e-3, BAND + 5), OSR, BAND + 5)


def test_noise_outside_band_is_left_out():
    samples = np.arange(RECORD)
    shaped = tone_with_noise(1.0, 1e-3, 51) + 0.1 * np.sin(2 * np.pi * 3000 * samples / RECORD)
    assert spectrum.sndr_db(shaped, OSR, 51) == pytest.approx(expected_sndr(1.0, 1e-3), abs=0.5)


def test_garbled_record_fails():
    values = tone_with_noise(1.0, 1e-3, 51)
    values[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(values, OSR, 51)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(values[:100], OSR, 5)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1024 0 1\n-512 0 0\n")
    assert list(spectrum.read_codes(path)) == [1.0, -0.5]


def test_missing_codes_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "codes.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(empty)


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1024 0 1\nx 0 0\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)


def test_gain_file(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("4691\n")
    assert spectrum.read_gain(path) == 4691
    path.write_text("4691 12\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_gain(path)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_gain(tmp_path / "missing.txt")


def test_gain_error():
    assert spectrum.gain_error_pct(2048, 2.0) == pytest.approx(0.0)
    assert spectrum.gain_error_pct(2048, 1.0) == pytest.approx(100.0)
    assert spectrum.gain_error_pct(1024, 2.0) == pytest.approx(50.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.gain_error_pct(1024, 0.0)


def test_worst_in_either_order():
    assert spectrum.worst([58.0, 53.5]) == 53.5
    assert spectrum.worst([53.5, 58.0]) == 53.5
    assert spectrum.worst([-1.5, 0.3], lowest=False) == -1.5
    assert spectrum.worst([0.3, -1.5], lowest=False) == -1.5
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([55.0, np.nan])


def test_shaped_sndr():
    # halving the step gains 6 dB; doubling the oversampling ratio gains 15 dB
    base = spectrum.shaped_sndr_db(2.0, 1.0, 32)
    assert spectrum.shaped_sndr_db(2.0, 0.5, 32) - base == pytest.approx(6.02, abs=0.01)
    assert spectrum.shaped_sndr_db(2.0, 1.0, 64) - base == pytest.approx(15.05, abs=0.01)
    assert base == pytest.approx(10 * np.log10(2.0 / (np.pi ** 4 / (60 * 32 ** 5))), abs=1e-9)
