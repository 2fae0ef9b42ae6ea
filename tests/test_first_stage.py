import numpy as np
import pytest

from thirlo import first_stage, measure

VDD = 1.2
PERIOD = 1e-6
ADVANCE = 7.3
STEP = 0.25e-9
SAMPLES = 12
DELAY = 0.5e-9


def node_states(phase):
    level = np.mod(phase, measure.LEVELS)
    states = []
    for i in range(measure.STAGES):
        high = (level >= i) & (level < i + measure.STAGES)
        states.append(high if i % 2 == 0 else ~high)
    return states


def record(word_shift=None, drop_pulse=None, extra_pulse=None, late_end=0.0, garble=None):
    time = np.arange(0, (SAMPLES + 2) * PERIOD, STEP)
    phase = 3.4 + ADVANCE * time / PERIOD
    ring = [np.where(state, VDD, 0.0) for state in node_states(phase)]

    edges = PERIOD * (0.5 + np.arange(SAMPLES + 1))
    clka = np.zeros_like(time)
    pulse = np.zeros_like(time)
    words = [np.zeros_like(time) for _ in range(measure.LEVELS)]
    for n, edge in enumerate(edges):
        clka[(time >= edge) & (time < edge + 1.5e-9)] = VDD
        at_edge = 3.4 + ADVANCE * edge / PERIOD
        level = int(np.floor(at_edge))
        bits = [level % measure.LEVELS]
        if word_shift is not None and n == word_shift[0]:
            bits = [(level + word_shift[1]) % measure.LEVELS]
        if garble is not None and n == garble:
            bits = [level % measure.LEVELS, (level + 5) % measure.LEVELS]
        following = edge + PERIOD
        for bit in bits:
            words[bit][(time >= edge + 3e-9) & (time < following + 3e-9)] = VDD
        end_phase = level + 2 + level % 2 + (late_end if n == 4 else 0.0)
        end = (end_phase - 3.4) * PERIOD / ADVANCE
        if drop_pulse != n:
            pulse[(time >= edge + DELAY) & (time < end + DELAY)] = VDD
    if extra_pulse is not None:
        spike = edges[extra_pulse] + 0.6 * PERIOD
        pulse[(time >= spike) & (time < spike + 20e-9)] = VDD
    return time, clka, pulse, words, ring, edges


def run(**faults):
    time, clka, pulse, words, ring, edges = record(**faults)
    return first_stage.check(time, clka, pulse, words, ring, VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)


def test_clean_record_counts_nothing():
    figures = run()
    assert figures["samples"] == SAMPLES
    assert figures["words_bad"] == 0
    assert figures["pulses_missing"] == 0
    assert figures["pulses_spurious"] == 0
    assert figures["width_error_max"] < 0.01


def test_word_one_level_off_is_bad():
    assert run(word_shift=(5, 1))["words_bad"] == 1
    assert run(word_shift=(8, -1))["words_bad"] == 1


def test_two_distant_bits_are_bad():
    assert run(garble=6)["words_bad"] == 1


def test_missing_pulse_is_counted():
    figures = run(drop_pulse=5)
    assert figures["pulses_missing"] == 1
    assert figures["words_bad"] == 0


def test_pulse_long_after_clka_is_spurious():
    assert run(extra_pulse=7)["pulses_spurious"] == 1


def test_late_pulse_end_gives_its_width_error():
    figures = run(late_end=0.5)
    assert figures["width_error_max"] == pytest.approx(0.5, abs=0.01)


def test_decode_takes_the_later_of_two_adjacent_bits():
    assert first_stage.decode(0b11 << 4) == 5
    assert first_stage.decode((1 << 13) | 1) == 0
    assert first_stage.decode(0) is None
    assert first_stage.decode(0b101) is None
    assert first_stage.decode(0b111) is None


def test_too_few_edges_fail():
    time, clka, pulse, words, ring, edges = record()
    with pytest.raises(first_stage.FirstStageError):
        first_stage.check(time, clka, pulse, words, ring, VDD / 2, edges[0] - 1e-9, edges[1] + 1e-9)


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        first_stage.read_window(str(tmp_path / "run.log"))
    (tmp_path / "run.log").write_text("window 2e-6\n")
    with pytest.raises(measure.MeasureError):
        first_stage.read_window(str(tmp_path / "run.log"))
    (tmp_path / "run.log").write_text("window 5e-6 3e-6\n")
    with pytest.raises(measure.MeasureError):
        first_stage.read_window(str(tmp_path / "run.log"))


def test_late_word_within_tolerance_gives_its_slip():
    # sample 7 lies 0.15 into its level and sample 4 0.25, so a word one level back is late by that
    # much and still good; sample 5 lies 0.55 in, past the tolerance
    assert run()["level_slip_max"] == 0
    figures = run(word_shift=(7, -1))
    assert figures["words_bad"] == 0
    assert figures["level_slip_max"] == pytest.approx(0.15, abs=1e-3)
    assert run(word_shift=(4, -1))["level_slip_max"] == pytest.approx(0.25, abs=0.005)
    assert run(word_shift=(5, -1))["words_bad"] == 1


def test_late_start_after_clka_is_good():
    # the slow corner's pulse rises about 2 ns after CLKA, after the CLKA pulse has ended
    time, clka, pulse, words, ring, edges = record()
    late = np.zeros_like(pulse)
    shift = int(round(2e-9 / STEP))
    late[shift:] = pulse[:-shift]
    figures = first_stage.check(time, clka, late, words, ring, VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)
    assert figures["pulses_spurious"] == 0
    assert figures["pulses_missing"] == 0
    shift = int(round(7e-9 / STEP))
    late[shift:] = pulse[:-shift]
    late[:shift] = 0
    figures = first_stage.check(time, clka, late, words, ring, VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)
    assert figures["pulses_missing"] == SAMPLES
