import numpy as np
import pytest

from thirlo import channel, measure, rawfile

VDD = 1.2


def write_raw(path, names, table, points=None):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0] if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.column_stack((np.arange(5.0), np.arange(5.0) * 2, -np.arange(5.0)))
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(vsupply)"], table)
    waves = rawfile.read(tmp_path / "a.raw")
    assert np.array_equal(waves["v(a)"], table[:, 1])
    assert np.array_equal(waves["i(vsupply)"], table[:, 2])


def test_raw_short_fails(tmp_path):
    table = np.zeros((4, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table, points=5)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "b.raw").write_text("Title: x\nNo. Points: 3\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")


def test_schedule(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nschedule 1e-5 3e-5 4.6e-5 5.8e-5\n")
    schedule = channel.read_schedule(log)
    assert schedule["reset"] == 1e-5 and schedule["level"] == 3e-5 and schedule["stop"] == 5.8e-5


@pytest.mark.parametrize("text", ["", "schedule 1 2 3\n", "schedule 1 2 3 4 5\n", "schedule 1 x 3 4\n",
                                  "schedule 1 3 2 4\n", "schedule 1 2 3 4\nschedule 1 2 3 4\n"])
def test_schedule_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        channel.read_schedule(log)


def test_schedule_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        channel.read_schedule(tmp_path / "run.log")


def test_sample_means_known_answer():
    time = np.linspace(0.0, 4.0, 401)
    values = 3.0 * time
    edges = np.array([0.0, 1.0, 3.0])
    assert np.allclose(channel.sample_means(time, values, edges), [1.5, 6.0])
    assert np.allclose(channel.sample_means(time, np.full_like(time, -2.0), edges), [-2.0, -2.0])


def test_analyse_missing_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("schedule 1e-5 3e-5 4.6e-5 5.8e-5\n")
    with pytest.raises(rawfile.RawFileError):
        channel.analyse(str(tmp_path), 1.2, 0)


# start-up

def ring_nodes(phase):
    """Seven nodes crossing half supply at whole levels of phase, in ring order."""
    nodes = []
    for i in range(measure.STAGES):
        rising = i if i % 2 == 0 else i + measure.STAGES
        position = np.mod(phase - rising + 3.5, measure.LEVELS)
        nodes.append(VDD * np.clip(np.minimum(position, measure.LEVELS - position) - 3.0, 0.0, 1.0))
    return np.array(nodes)


def disordered(time, start, nodes, seed):
    """Nodes that toggle at unrelated rates until start, then the given clean ring."""
    rng = np.random.default_rng(seed)
    early = [VDD * np.clip(0.5 + 2 * np.sin(2 * np.pi * rng.uniform(1e6, 4e6) * time + rng.uniform(0, 6)), 0, 1)
             for _ in range(measure.STAGES)]
    return np.where(time < start, np.array(early), nodes)


def start_up_record(ring1_start, ring2_start):
    """Ring 1 at 500 kHz, and ring 2 at 3 levels a sample with 2.5 more in the first tenth of each."""
    time = np.arange(0.0, 40e-6, 2e-9)
    supply = VDD * np.clip(time / 1e-6, 0.0, 1.0)
    phase1 = 0.5 + measure.LEVELS * 0.5e6 * (time - ring1_start)
    samples = (time - 0.5e-6) / 1e-6
    pulses = np.floor(samples) + np.clip((samples - np.floor(samples)) / 0.1, 0.0, 1.0)
    phase2 = 3.0 * samples + 2.5 * pulses
    phase2 += 0.5 - np.interp(ring2_start, time, phase2)
    ring1 = disordered(time, ring1_start, ring_nodes(phase1), 1)
    ring2 = disordered(time, ring2_start, ring_nodes(phase2), 2)
    return time, supply, ring1, ring2


def test_ring_phase_skips_disordered_start_up():
    time, _, ring1, _ = start_up_record(3e-6, 5e-6)
    when = np.array([4e-6, 9.3e-6, 35e-6])
    phase = measure.ring_phase(time, ring1, when, VDD / 2)
    expected = 0.5 + measure.LEVELS * 0.5e6 * (when - 3e-6)
    assert np.diff(phase) == pytest.approx(np.diff(expected), abs=1e-6)
    assert np.mod(phase, measure.LEVELS) == pytest.approx(np.mod(expected, measure.LEVELS), abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.ring_crossings(time, ring1, VDD / 2)
    for outside in (2.8e-6, 40e-6):
        with pytest.raises(measure.MeasureError):
            measure.ring_phase(time, ring1, [10e-6, outside], VDD / 2)


def ring2_record(settled_from):
    """Ring 2's advance a sample with its pulse and dither taken off: 2 levels, then 3 from sample settled_from."""
    times = 0.5e-6 + 1e-6 * np.arange(1, 40)
    base = np.where(np.arange(1, 40) >= settled_from, 3.0, 2.0)
    base = base + 0.05 * np.where(np.arange(1, 40) % 2, 1.0, -1.0)
    return times, base


@pytest.mark.parametrize("ring1_start, ring2_from, later", [(3e-6, 9, 2), (6e-6, 1, 1)])
def test_start_up_known_answer(ring1_start, ring2_from, later):
    time, supply, ring1, _ = start_up_record(ring1_start, 3e-6)
    times, base = ring2_record(ring2_from)
    start = channel.start_up(time, ring1, supply, VDD, 40e-6, times, base)
    # ring 1's ordered crossings begin half a level after its switch; ring 2's first good mean of four
    # ends on the fourth settled sample
    ring1_settled = ring1_start + 0.5 / (measure.LEVELS * 0.5e6)
    ring2_settled = times[ring2_from - 1 + 3]
    expected = ring2_settled if later == 2 else ring1_settled
    assert start == pytest.approx(expected - 0.9e-6, abs=5e-9)
    assert expected == max(ring1_settled, ring2_settled)


def slowing_ring1(time, slow_from):
    """Ring 1 at 500 kHz from 3 us and at 300 kHz from slow_from, its phase continuous."""
    fast = np.minimum(time, slow_from) - 3e-6
    slow = np.maximum(time - slow_from, 0.0)
    return disordered(time, 3e-6, ring_nodes(0.5 + measure.LEVELS * (0.5e6 * fast + 0.3e6 * slow)), 1)


def test_start_up_waits_for_settled_frequency():
    time, supply, _, _ = start_up_record(3e-6, 6e-6)
    times, base = ring2_record(3)
    start = channel.start_up(time, slowing_ring1(time, 30e-6), supply, VDD, 40e-6, times, base)
    # the first period within 5% of 3.33 us is the first to start less than 0.25 us before the change,
    # and crossings come every 1/7 us before it
    assert 30e-6 - 0.25e-6 - 0.9e-6 <= start <= 30e-6 - 0.25e-6 + 1e-6 / 7 - 0.9e-6


def test_ring2_judged_on_four_samples():
    times, base = ring2_record(3)
    noisy = base + 0.25 * np.where(np.arange(base.size) % 2, 1.0, -1.0)
    assert np.max(np.abs(noisy[5:] / 3.0 - 1)) > 0.05
    assert measure.value_settle_time(times, noisy, 0.9e-6, 0.05, "ring 2", 4) == pytest.approx(times[5])
    with pytest.raises(measure.MeasureError):
        measure.value_settle_time(times, np.where(times > 36e-6, 4.0, 3.0), 0.9e-6, 0.05, "ring 2", 4)
    with pytest.raises(measure.MeasureError):
        measure.value_settle_time(times[:8], base[:8], 0.9e-6, 0.05, "ring 2", 4)


def test_start_up_rejects_bad_records():
    time, supply, ring1, _ = start_up_record(3e-6, 6e-6)
    times, base = ring2_record(3)
    with pytest.raises(channel.ChannelError):
        channel.start_up(time, ring1, 0.8 * supply, VDD, 40e-6, times, base)
    with pytest.raises(measure.MeasureError):
        channel.start_up(time, ring1[::-1], supply, VDD, 40e-6, times, base)
    with pytest.raises(measure.MeasureError):
        channel.start_up(time, slowing_ring1(time, 38.5e-6), supply, VDD, 40e-6, times, base)
    with pytest.raises(measure.MeasureError):
        channel.start_up(time, ring1, supply, VDD, 40e-6, times, base[::-1])


def logged_code(gain, offset, samples=30, seed=7):
    rng = np.random.default_rng(seed)
    decoded1 = rng.integers(4, 10, samples).astype(float)
    estimate_step = np.round(rng.uniform(-2.0, 2.0, samples) * 1024) / 1024
    return decoded1, estimate_step, decoded1 + gain * estimate_step - offset


@pytest.mark.parametrize("gain", [1.0, 0.0, -1.0, 0.5])
def test_filter_gain_known_answer(gain):
    decoded1, estimate_step, code = logged_code(gain, 6.42)
    coded = np.arange(code.size) >= 10
    code[:10] = 0.0
    assert channel.filter_gain(code, decoded1, estimate_step, coded) == pytest.approx((gain, 6.42))


def test_filter_gain_rejects_a_code_of_another_form():
    decoded1, estimate_step, code = logged_code(1.0, 6.42)
    coded = np.ones(code.size, dtype=bool)
    broken = code.copy()
    broken[12] += 0.25
    with pytest.raises(channel.ChannelError):
        channel.filter_gain(broken, decoded1, estimate_step, coded)
    with pytest.raises(channel.ChannelError):
        channel.filter_gain(code, decoded1, estimate_step, np.arange(code.size) < 3)
    with pytest.raises(channel.ChannelError):
        channel.filter_gain(code, decoded1, np.zeros_like(estimate_step), coded)


def test_leakage_terms_alignment():
    count = 12
    terms = {"smoothed1": np.full(count, 2.0), "remainder_step2": np.arange(count, dtype=float) ** 2,
             "dither": np.array([0, 1] * (count // 2), dtype=float)}
    samples = np.arange(2, count - 2)
    ring2, dither, scale = channel.leakage_terms(terms, samples)
    # ring 2's term one sample on: 2 ((k + 1)^2 - k^2), the dither's at the same sample
    assert ring2 == pytest.approx(2.0 * (2 * samples + 1))
    assert dither == pytest.approx(2.0 * np.where(samples % 2, 1.0, -1.0))
    assert scale == pytest.approx(np.zeros(samples.size))
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(np.ones(count), np.arange(count, dtype=float), channel.leakage_terms(terms, np.arange(count)))
