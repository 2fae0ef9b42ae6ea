import os
import struct

import numpy as np
import pytest

from thirlo import blocks, model, spectrum
from tests import rings

CLOCK = 1e6


def run_ideal(tmp_path, **changes):
    values = model.ideal_parameters()
    values.update(changes)
    values.update(model.schedule(1e-6, calibration=4096))
    blocks.run_model(str(tmp_path), values)
    return model.figures_of_run(str(tmp_path), values["PULSE_GAIN"])


def test_ideal_model_meets_textbook_shaping(tmp_path):
    # linear rings, uniform intervals, no noise and Gd = G2: second-order shaping of one ring-2 level, which
    # the filter refers to ring 1 as a1 / G2 levels
    values = model.ideal_parameters()
    figures = run_ideal(tmp_path)
    amplitude = model.TONE_LEVEL * (values["TUNING_ADVANCE"][1] - values["TUNING_ADVANCE"][0]) / 2
    step = 7.0 / values["PULSE_GAIN"]
    textbook = spectrum.shaped_sndr_db(amplitude, step, model.OSR)
    assert figures["sndr_db"] == pytest.approx(textbook, abs=3)
    assert figures["gd_error_pct"] < 0.1


def test_gain_read_before_the_calibration_ends_is_the_reset_value(tmp_path):
    # at sample 4,096 the logic still shows its reset pulse gain, a fifth under this ring 2's
    figures = run_ideal(tmp_path, PULSE_GAIN=1.2 * 4691 / 1024)
    assert figures["gd_error_pct"] == pytest.approx(100 / 6, abs=0.1)


def test_calibration_finds_a_fifth_faster_ring2(tmp_path):
    values = model.ideal_parameters()
    values.update(PULSE_GAIN=1.2 * 4691 / 1024, RING1_NOISE=0.005, RING2_NOISE=0.005)
    values.update(model.schedule(1e-6))
    blocks.run_model(str(tmp_path), values)
    figures = model.figures_of_run(str(tmp_path), values["PULSE_GAIN"])
    assert figures["gd_error_pct"] < 1
    amplitude = model.TONE_LEVEL * (values["TUNING_ADVANCE"][1] - values["TUNING_ADVANCE"][0]) / 2
    textbook = spectrum.shaped_sndr_db(amplitude, 7.0 / values["PULSE_GAIN"], model.OSR)
    # ring 1's phase steps reach the output unshaped, RING1_NOISE^2 / OSR in the band
    jitter = 10 * np.log10(amplitude ** 2 / 2 / (values["RING1_NOISE"] ** 2 / model.OSR))
    expected = -10 * np.log10(10 ** (-textbook / 10) + 10 ** (-jitter / 10))
    assert figures["sndr_db"] == pytest.approx(expected, abs=3)


def test_real_table_order():
    text = blocks.real_table([1.0, 2.0])
    words = [int(word.split("h")[1], 16) for word in text.strip("{}").split(", ")]
    assert struct.unpack("<d", struct.pack("<Q", words[1]))[0] == 1.0
    assert struct.unpack("<d", struct.pack("<Q", words[0]))[0] == 2.0


def test_parameters_refuse_nan(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(tmp_path / "parameters.svh", {"RING1_NOISE": float("nan")})


def test_ring2_response_recovers_its_terms():
    rng = np.random.default_rng(4)
    width = rng.uniform(0.1, 0.6, 48)
    dither = rng.integers(0, 2, 48).astype(float)
    previous_width = np.concatenate(([0.0], width[:-1]))
    previous_dither = np.concatenate(([0.0], dither[:-1]))
    advance = 3.1 + 5.3 * width + 1.9 * dither - 0.6 * previous_width + 0.15 * previous_dither
    response = blocks.ring2_response(advance, width, dither)
    assert response["advance"] == pytest.approx(3.1)
    assert response["pulse_gain"] == pytest.approx(5.3)
    assert response["dither_step"] == pytest.approx(1.9)
    assert response["pulse_spill"] == pytest.approx(-0.6)
    assert response["dither_spill"] == pytest.approx(0.15)
    with pytest.raises(blocks.BlockError):
        blocks.ring2_response(3.1 - 5.3 * width, width, dither)
    with pytest.raises(blocks.BlockError):
        blocks.ring2_response(advance[:4], width[:4], dither[:4])


def test_phase_step():
    # 1e-22 A^2/Hz over a 1 us period is 7.07 pA rms of mean current
    assert blocks.phase_step(1e6, 1e-22, CLOCK) == pytest.approx(7.071e-3, rel=1e-3)
    assert blocks.phase_step(-1e6, 4e-22, CLOCK) == pytest.approx(1.4142e-2, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.phase_step(1e6, float("nan"), CLOCK)


def test_band_density():
    frequency = np.logspace(2, 7, 51)
    flat = np.full(frequency.size, 3e-12)
    assert blocks.band_density(frequency, flat, 15.6e3) == pytest.approx(9e-24, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.band_density(frequency, flat, 10.0)


def test_chain_period():
    inputs = np.linspace(-1e-6, 1e-6, 9)
    advances = 6.25 + 2.1 * inputs / 1e-6
    assert blocks.chain_period(inputs, advances, CLOCK) == pytest.approx(0.8e-6)
    with pytest.raises(blocks.BlockError):
        blocks.chain_period(inputs, advances[::-1], CLOCK)


def test_missing_tuning_input_fails(tmp_path):
    corner = blocks.Corner(str(tmp_path), "", "", 1.2, 0, 0)
    with pytest.raises(blocks.BlockError):
        blocks.read_tuning(str(tmp_path), corner)


def test_garbled_tuning_input_fails(tmp_path):
    (tmp_path / "tuning_setup.txt").write_text("clock_rate 1e6 full_scale 1e-6 supply 1.2\n")
    (tmp_path / "tuning_nodes.txt").write_text("time v(n0)\n0 x\n")
    corner = blocks.Corner(str(tmp_path), "", "", 1.2, 0, 0)
    with pytest.raises(blocks.BlockError):
        blocks.read_tuning(str(tmp_path), corner)


def chain_record(width_errors, advance=7.3, samples=6):
    """Ring 1 at a constant advance, CLKA pulses, the latch of the level that CLKA finds, and a pulse that ends
    two or three levels on, late by the given width error of its parity (even, odd), in levels."""
    period = 1 / CLOCK
    time = np.arange(0, (samples + 1.5) * period, period / 2000)
    phase = 0.4 + advance * CLOCK * time
    start = 0.5 * period
    edges = start + period * np.arange(samples + 1)
    clka = np.zeros(time.size)
    pulse = np.zeros(time.size)
    latches = np.zeros((14, time.size))
    for edge in edges:
        clka[(time >= edge) & (time < edge + 2e-9)] = rings.VDD
        at_edge = 0.4 + advance * CLOCK * edge
        level = int(np.floor(at_edge)) % 14
        end_phase = np.floor(at_edge) + 2 + level % 2 + width_errors[level % 2]
        end = (end_phase - 0.4) / (advance * CLOCK)
        pulse[(time >= edge) & (time < end)] = rings.VDD
        latches[level][(time >= edge) & (time < end)] = rings.VDD
    return time, clka, pulse, latches, rings.ring_from_phase(phase), edges


def test_chain_timing_by_parity():
    time, clka, pulse, latches, ring, edges = chain_record((0.05, -0.2))
    even, odd, evens, odds, rate = blocks.chain_timing(time, clka, pulse, latches, ring, rings.VDD / 2,
                                                      edges[0] - 1e-9, edges[-1])
    assert even == pytest.approx(0.05, abs=0.01)
    assert odd == pytest.approx(-0.2, abs=0.01)
    assert evens + odds == 6
    assert rate == pytest.approx(7.3 * CLOCK, rel=1e-3)


def test_chain_pulse_past_stop_fails():
    time, clka, pulse, latches, ring, edges = chain_record((0.0, 0.0))
    with pytest.raises(blocks.BlockError):
        blocks.chain_timing(time, clka, pulse, latches, ring, rings.VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)


def test_chain_without_one_parity_fails():
    # a whole period a sample finds the same even level every time
    time, clka, pulse, latches, ring, edges = chain_record((0.0, 0.0), advance=14.0, samples=4)
    with pytest.raises(blocks.BlockError, match="odd"):
        blocks.chain_timing(time, clka, pulse, latches, ring, rings.VDD / 2, edges[0] - 1e-9, edges[-1])
