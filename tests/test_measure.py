import numpy as np
import pytest

from thirlo import measure
from thirlo.measure import MeasureError

from rings import VDD, ring_from_phase


def smooth_ring(time, frequency):
    """Rings with finite edges at a constant frequency."""
    return ring_from_phase(time * frequency * measure.LEVELS)


# crossing times

def test_crossing_rising_and_falling():
    time = np.linspace(0.0, 4.0, 4001)
    wave = np.sin(2 * np.pi * 0.5 * time)
    rising = measure.crossing_times(time, wave, 0.5, 1)
    falling = measure.crossing_times(time, wave, 0.5, -1)
    assert rising == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-4)
    assert falling == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-4)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 0.0])
    assert measure.crossing_times(time, wave, 0.25, 1) == pytest.approx([0.25])
    assert measure.crossing_times(time, wave, 0.25, -1) == pytest.approx([1.75])


@pytest.mark.parametrize("time, wave", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_crossing_rejects_bad_input(time, wave):
    with pytest.raises(MeasureError):
        measure.crossing_times(time, wave, 0.5, 1)


def test_crossing_rejects_bad_direction():
    with pytest.raises(MeasureError):
        measure.crossing_times([0.0, 1.0], [0.0, 1.0], 0.5, 0)


# ring phase

def test_ring_phase_counts_levels():
    frequency = 1e6
    time = np.linspace(0.0, 5e-6, 200001)
    nodes = smooth_ring(time, frequency)
    when = np.array([1.0e-6, 2.5e-6, 4.0e-6])
    phase = measure.ring_phase(time, nodes, when, VDD / 2)
    advance = np.diff(phase)
    assert advance == pytest.approx([21.0, 21.0], abs=0.01)
    assert phase[0] % 14 == pytest.approx(14.0 * 1.0 % 14, abs=0.01)


def test_ring_phase_follows_frequency():
    time = np.linspace(0.0, 6e-6, 240001)
    slow = measure.ring_phase(time, smooth_ring(time, 0.5e6), [2e-6, 5e-6], VDD / 2)
    fast = measure.ring_phase(time, smooth_ring(time, 1e6), [2e-6, 5e-6], VDD / 2)
    assert np.diff(slow)[0] == pytest.approx(21.0, abs=0.01)
    assert np.diff(fast)[0] == pytest.approx(42.0, abs=0.01)


def test_ring_phase_rejects_reversed_ring():
    time = np.linspace(0.0, 5e-6, 200001)
    nodes = smooth_ring(time, 1e6)[::-1]
    with pytest.raises(MeasureError):
        measure.ring_phase(time, nodes, [2e-6], VDD / 2)


def test_ring_phase_rejects_missing_node_and_range():
    time = np.linspace(0.0, 5e-6, 200001)
    nodes = smooth_ring(time, 1e6)
    with pytest.raises(MeasureError):
        measure.ring_phase(time, nodes[:6], [2e-6], VDD / 2)
    with pytest.raises(MeasureError):
        measure.ring_phase(time, nodes, [6e-6], VDD / 2)
    flat = nodes.copy()
    flat[3] = 0.0
    with pytest.raises(MeasureError):
        measure.ring_phase(time, flat, [2e-6], VDD / 2)


# start time

def settling_edges(settle_time, period=1e-6, count=60):
    times = [0.0]
    while len(times) < count:
        stretch = 1.5 if times[-1] < settle_time else 1.0
        times.append(times[-1] + period * stretch)
    return np.array(times)


@pytest.mark.parametrize("settle", [10e-6, 20e-6])
def test_settle_time_after_slow_stretch(settle):
    start = measure.period_settle_time(settling_edges(settle), 0.0, 0.05, "ring", 1)
    assert settle <= start <= settle + 2e-6


def test_settle_time_respects_after():
    edges = settling_edges(5e-6)
    assert measure.period_settle_time(edges, 30e-6, 0.05, "ring", 1) == pytest.approx(30e-6)


def test_settle_time_rejects_unsettled_and_short():
    drifting = np.cumsum(np.linspace(1e-6, 2e-6, 40))
    with pytest.raises(MeasureError):
        measure.period_settle_time(drifting, 0.0, 0.05, "ring", 1)
    with pytest.raises(MeasureError):
        measure.period_settle_time(settling_edges(1e-6)[:5], 0.0, 0.05, "ring", 1)
    with pytest.raises(MeasureError):
        measure.period_settle_time(settling_edges(1e-6), 1.0, 0.05, "ring", 1)


def test_settle_time_over_ring_crossings():
    ring2 = settling_edges(12e-6, period=0.25e-6, count=400)
    start = measure.period_settle_time(ring2, 0.0, 0.05, "ring 2", 4 * measure.LEVELS)
    # a window of 56 edges is 14 us settled and one third of its slow stretch longer, so the first
    # window within 5% starts less than 2.1 us before the change, on a 0.375 us edge
    assert 12e-6 - 2.1e-6 <= start <= 12e-6 - 2.1e-6 + 0.375e-6
    with pytest.raises(MeasureError):
        measure.period_settle_time(ring2[:100], 0.0, 0.05, "ring 2", 4 * measure.LEVELS)
    with pytest.raises(MeasureError):
        measure.period_settle_time(ring2, 0.0, 0.05, "ring 2", 2.5)


# power

def test_mean_power_known_answer():
    time = np.linspace(0.0, 10e-6, 1001)
    current = np.where(time < 5e-6, 10e-6, 30e-6)
    assert measure.mean_power(time, current, 1.2, 0.0, 10e-6) == pytest.approx(24e-6, rel=1e-3)
    assert measure.mean_power(time, current, 1.2, 6e-6, 10e-6) == pytest.approx(36e-6, rel=1e-6)


def test_mean_power_rejects_wrong_sign_and_interval():
    time = np.linspace(0.0, 10e-6, 101)
    current = np.full(time.size, 10e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, -current, 1.2, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 1.2, 5e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current[:-1], 1.2, 0.0, 10e-6)


# pulses and residue

def test_pulse_widths_and_missing_pulse():
    time = np.linspace(0.0, 4e-6, 40001)
    wave = np.zeros(time.size)
    wave[(time > 0.01e-6) & (time < 0.31e-6)] = 1.0
    wave[(time > 2.01e-6) & (time < 2.11e-6)] = 1.0
    widths = measure.pulse_widths(time, wave, 0.5, [0.0, 1e-6, 2e-6], 1e-6)
    assert widths[0] == pytest.approx(0.3e-6, abs=2e-10)
    assert np.isnan(widths[1])
    assert widths[2] == pytest.approx(0.1e-6, abs=2e-10)


def residue_record(gain=0.7, step=2.0, noise=0.0, count=200):
    rng = np.random.default_rng(11)
    width = rng.uniform(1.0, 3.0, count)
    dither = rng.integers(0, 2, count)
    advance = 3.0 + gain * width + step * dither + noise * rng.standard_normal(count)
    return advance, width, dither


def test_residue_recovers_gain_and_step():
    advance, width, dither = residue_record()
    gain, step, residual = measure.residue_check(advance, width, dither, 0.3, 0.01)
    assert gain == pytest.approx(0.7)
    assert step == pytest.approx(2.0)
    assert residual < 1e-9


def test_residue_rejects_low_gain_inverted_pulse_and_noise():
    advance, width, dither = residue_record(gain=0.2)
    with pytest.raises(MeasureError):
        measure.residue_check(advance, width, dither, 0.3, 0.01)
    advance, width, dither = residue_record(gain=-0.7)
    with pytest.raises(MeasureError):
        measure.residue_check(advance, width, dither, 0.3, 0.01)
    advance, width, dither = residue_record(noise=0.1)
    with pytest.raises(MeasureError):
        measure.residue_check(advance, width, dither, 0.3, 0.01)


def test_residue_rejects_missing_pulse():
    advance, width, dither = residue_record()
    width[17] = np.nan
    with pytest.raises(MeasureError):
        measure.residue_check(advance, width, dither, 0.3, 0.01)


# logic.log reader

LOG_LINES = [
    "42 40000.701 0080 2b 7 7 5 4 0 2.500000 1024 0",
    "43 41000.701 1000 35 12 11 5 4 1 3.500000 -1024 1",
]


def test_read_logic_log(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("\n".join(LOG_LINES) + "\n")
    table = measure.read_logic_log(str(path))
    assert list(table["sample"]) == [42, 43]
    assert list(table["ph1"]) == [0x80, 0x1000]
    assert list(table["code"]) == [1024, -1024]
    assert table["error_estimate"][1] == pytest.approx(3.5)
    assert list(table["overrange"]) == [0, 1]


@pytest.mark.parametrize("text", [
    "",
    LOG_LINES[0] + "\n",
    LOG_LINES[0] + "\n" + LOG_LINES[1] + " 7\n",
    LOG_LINES[0] + "\n" + LOG_LINES[1].replace("1000", "zz00") + "\n",
    LOG_LINES[1] + "\n" + LOG_LINES[0] + "\n",
])
def test_read_logic_log_rejects_garbled(tmp_path, text):
    path = tmp_path / "logic.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_logic_log(str(path))


def test_read_logic_log_rejects_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_logic_log(str(tmp_path / "logic.log"))


def test_ring_crossings_drop_a_kicked_crossing():
    time = np.linspace(0, 20e-6, 200001)
    nodes = smooth_ring(time, 1e6)
    clean, phase = measure.ring_crossings(time, nodes, VDD / 2)
    # node 0 falls slowly through the threshold and is kicked back over it for 0.3 ns
    when = clean[phase % measure.LEVELS == measure.STAGES][3]
    kicked = nodes.copy()
    kicked[0, (time > when + 0.1e-9) & (time < when + 0.4e-9)] = VDD / 2 + 0.01
    times, kicked_phase = measure.ring_crossings(time, kicked, VDD / 2)
    assert np.array_equal(kicked_phase, phase)
    assert np.max(np.abs(times - clean)) < 0.5e-9


def test_node_crossings_keep_real_edges():
    time = np.linspace(0, 4e-6, 40001)
    wave = VDD * (np.sin(2 * np.pi * 1e6 * time) > 0)
    rises, falls = measure.node_crossings(time, wave, VDD / 2)
    assert len(rises) == 4 and len(falls) == 4


# first-stage leakage

def mash(leak, samples, seed, ring2_scale=1.5):
    """A 1-1 MASH a sample at a time: ring 1's own phase, its remainder, and a code whose filter passes
    1 - leak of the first stage's error, with ring 2 quantizing that error's estimate."""
    rng = np.random.default_rng(seed)
    phase1 = np.cumsum(np.concatenate(([0.3], 7.0 + 2.0 * np.sin(np.arange(samples) / 5.0))))
    phase2 = np.cumsum(rng.uniform(2.0, 4.0, samples + 1))
    remainder1 = phase1 - np.floor(phase1)
    remainder2 = phase2 - np.floor(phase2)
    estimate = remainder1 + ring2_scale * np.concatenate(([0.0], np.diff(remainder2)))
    code = np.diff(np.floor(phase1)) + (1 - leak) * np.diff(estimate)
    nuisance = ring2_scale * np.diff(np.concatenate(([0.0], np.diff(remainder2))))
    return code - np.diff(phase1), np.diff(remainder1), nuisance


@pytest.mark.parametrize("leak", [0.0, 1.0, 2.0, -0.35, 0.17])
def test_leakage_known_answer(leak):
    error, step, nuisance = mash(leak, 20, 1)
    value, spread = measure.leakage_fit(error + 0.3, step, [nuisance])
    assert value == pytest.approx(leak, abs=1e-9) and spread < 1e-6
    # without the ring-2 term the fit is noisier but still tells none and inverted from working
    error, step, _ = mash(leak, 2000, 2)
    value, spread = measure.leakage_fit(error, step)
    assert value == pytest.approx(leak, abs=0.3) and spread < 0.1


def test_leakage_sign():
    _, step, _ = mash(0.0, 30, 4)
    assert measure.leakage_fit(step, step)[0] == pytest.approx(-1.0)
    assert measure.leakage_fit(-2 * step, step)[0] == pytest.approx(2.0)


def test_leakage_rejects_bad_input():
    error, step, nuisance = mash(1.0, 20, 5)
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(error[:-1], step)
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(error, np.full_like(step, 0.2))
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(error[:6], step[:6])
    broken = error.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(broken, step)
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(error, step, [nuisance[:-2]])
    with pytest.raises(measure.MeasureError):
        measure.leakage_fit(error, step, [step])
