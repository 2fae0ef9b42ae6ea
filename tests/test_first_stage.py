import numpy as np
import pytest

from thirlo import first_stage, measure, rawfile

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


def record(word_shift=None, drop_pulse=None, extra_pulse=None, late_end=0.0, garble=None, late_ends=None,
           odd_early=False, advance=ADVANCE, start=3.4, samples=SAMPLES):
    late_ends = dict(late_ends or {})
    if late_end:
        late_ends[4] = late_end
    time = np.arange(0, (samples + 2) * PERIOD, STEP)
    phase = start + advance * time / PERIOD
    ring = [np.where(state, VDD, 0.0) for state in node_states(phase)]

    edges = PERIOD * (0.5 + np.arange(samples + 1))
    clka = np.zeros_like(time)
    pulse = np.zeros_like(time)
    words = [np.zeros_like(time) for _ in range(measure.LEVELS)]
    for n, edge in enumerate(edges):
        clka[(time >= edge) & (time < edge + 1.5e-9)] = VDD
        at_edge = start + advance * edge / PERIOD
        level = int(np.floor(at_edge))
        bits = [level % measure.LEVELS]
        if word_shift is not None and n == word_shift[0]:
            bits = [(level + word_shift[1]) % measure.LEVELS]
        if garble is not None and n == garble:
            bits = [level % measure.LEVELS, (level + 5) % measure.LEVELS]
        following = edge + PERIOD
        for bit in bits:
            words[bit][(time >= edge + 3e-9) & (time < following + 3e-9)] = VDD
        end_phase = level + 2 + (0 if odd_early else level % 2) + late_ends.get(n, 0.0)
        end = (end_phase - start) * PERIOD / advance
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
    with pytest.raises(first_stage.FirstStageError, match=f"{SAMPLES} missing pulses"):
        first_stage.check(time, clka, late, words, ring, VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)


def test_width_error_common_to_every_pulse_leaves_no_deviation():
    figures = run(late_ends={n: 0.3 for n in range(SAMPLES)})
    assert figures["width_error_max"] == pytest.approx(0.3, abs=0.01)
    assert figures["width_deviation_max"] < 0.01


def test_one_late_pulse_deviates_from_the_mean():
    # the mean takes a twelfth of the 0.5 level
    figures = run(late_end=0.5)
    assert figures["width_deviation_max"] == pytest.approx(0.5 * 11 / 12, abs=0.01)


def test_worst_deviation_in_either_order_and_sign():
    expected = 0.3 - 0.1 / 12
    assert run(late_ends={2: 0.3, 9: -0.2})["width_deviation_max"] == pytest.approx(expected, abs=0.01)
    assert run(late_ends={2: -0.2, 9: 0.3})["width_deviation_max"] == pytest.approx(expected, abs=0.01)
    assert run(late_ends={2: -0.3, 9: 0.2})["width_deviation_max"] == pytest.approx(expected, abs=0.01)


def test_odd_levels_ending_a_level_early_deviate_with_every_count_zero():
    # samples 0, 2, 5, 8 and 11 lie in odd levels (7, 21, 43, 65 and 87), so the mean is -5/12
    figures = run(odd_early=True)
    assert figures["words_bad"] == 0
    assert figures["pulses_missing"] == 0
    assert figures["pulses_spurious"] == 0
    assert figures["width_error_max"] == pytest.approx(1.0, abs=0.01)
    assert figures["width_deviation_max"] == pytest.approx(7 / 12, abs=0.01)


def boundaries(advance, samples=14):
    time, clka, pulse, words, ring, edges = record(advance=advance, start=14.95 - advance / 2, samples=samples)
    return first_stage.check(time, clka, pulse, words, ring, VDD / 2, edges[0] - 1e-9, edges[-1] + 1e-9)


def test_advance_just_off_a_number_prime_to_14_reaches_every_boundary():
    # CLKA lies at 14.95 + 5.01 n levels, 0.05 before to 0.08 after a boundary
    figures = boundaries(5.01)
    assert figures["samples"] == 14
    assert figures["boundaries_reached"] == 14
    assert figures["boundary_distance_max"] == pytest.approx(0.08, abs=0.005)


def test_advance_drifting_off_the_boundaries_reaches_few():
    # 0.95, 6.01 and 11.07 lie within 0.1 of a boundary, 16.13 no longer
    assert boundaries(5.06)["boundaries_reached"] == 3


def test_advance_of_seven_reaches_two_boundaries():
    # CLKA alternates between 0.95 and 7.95, so boundaries 4 and 11 stay 3.05 away
    figures = boundaries(7.0)
    assert figures["boundaries_reached"] == 2
    assert figures["boundary_distance_max"] == pytest.approx(3.05, abs=0.005)


def test_missing_vector_fails():
    with pytest.raises(first_stage.FirstStageError):
        first_stage.vector({"time": np.zeros(3)}, "v(clka)")


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("window 2e-6 5e-6\n")
    with pytest.raises(rawfile.RawFileError):
        first_stage.analyse(str(tmp_path), VDD)


def test_slow_ring_is_numbered_from_crossings_before_the_window():
    time, clka, pulse, words, ring, edges = record(advance=3.9, samples=8)
    figures = first_stage.check(time, clka, pulse, words, ring, VDD / 2, edges[4] - 1e-9, edges[8] + 1e-9)
    assert figures["samples"] == 4
    assert figures["words_bad"] == 0
    assert figures["pulses_missing"] == 0
