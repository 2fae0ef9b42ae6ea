import numpy as np
import pytest

from thirlo import measure, tuning

CLOCK = 1e6
FULL = 1e-6
SUPPLY = 1.2
# settle time before each window, in clocks, marked half a level less
SETTLE = 1


def ring_waves(time, period, widths=None):
    """Seven ideal ramps that cross half supply in ring order, one crossing per level."""
    if widths is None:
        widths = np.ones(tuning.LEVELS)
    # half a level of offset keeps every crossing off the period boundary
    edges = (np.concatenate([[0.0], np.cumsum(widths)]) / np.sum(widths) + 0.5 / tuning.LEVELS) * period
    nodes = np.zeros((time.size, tuning.NODES))
    phase = np.mod(time, period)
    for node in range(tuning.NODES):
        rise = edges[node] if node % 2 == 0 else edges[node + 7]
        fall = edges[node + 7] if node % 2 == 0 else edges[node]
        ramp = 0.02 * period
        high = np.where(rise < fall, (phase >= rise) & (phase < fall), (phase >= rise) | (phase < fall))
        nodes[:, node] = np.where(high, SUPPLY, 0.0)
        # finite edges so the crossing is interpolated
        for centre, sign in ((rise, 1), (fall, -1)):
            distance = phase - centre
            near = np.abs(distance) < ramp / 2
            nodes[near, node] = SUPPLY / 2 + sign * distance[near] / ramp * SUPPLY
    return nodes


def write_run(folder, advances, widths=None, clock=CLOCK, setup=True, periods=3, chirp=0.0):
    """A run of one segment per advance; chirp speeds the ring up by that fraction over a segment."""
    times, columns, marks = [], [], []
    start = 0.0
    for segment, advance in enumerate(advances):
        period = tuning.LEVELS / (advance * clock)
        length = SETTLE / clock + periods * period
        time = start + np.arange(0, length, period / 200)
        local = time - start
        times.append(time)
        columns.append(ring_waves(local * (1 + chirp * local / (2 * length)), period, widths))
        marks.append(np.where(local < SETTLE / clock, segment - 0.5, float(segment)))
        start = time[-1] + period / 200
    time = np.concatenate(times)
    data = np.column_stack([time, np.vstack(columns), np.concatenate(marks)])
    header = "time " + " ".join(f"v(n{k})" for k in range(tuning.NODES)) + " v(mark)"
    np.savetxt(folder / "tuning_nodes.txt", data, header=header, comments="")
    if setup:
        (folder / "tuning_setup.txt").write_text(f"clock_rate {clock} full_scale {FULL} supply {SUPPLY}\n")


def test_straight_line_gives_ends_and_no_residual(tmp_path):
    steps = np.linspace(-1, 1, 9)
    write_run(tmp_path, 7 + 2.3 * steps)
    figures = tuning.measure(tmp_path)
    assert figures["advance_lo"] == pytest.approx(4.7, abs=0.01)
    assert figures["advance_hi"] == pytest.approx(9.3, abs=0.01)
    assert figures["inl_pct"] < 0.02
    assert abs(figures["eps"]) < 0.002


def test_known_curvature_and_its_sign(tmp_path):
    u = np.linspace(-1, 1, 9) / 3
    write_run(tmp_path, 7 * (1 + 3 * 0.33 * u + 0.2 * u**2))
    figures = tuning.measure(tmp_path)
    assert figures["eps"] == pytest.approx(0.2, abs=0.01)
    # residual of a parabola against its line over nine points
    expected = np.polyfit(u, 7 * 0.2 * u**2, 1)
    residual = 7 * 0.2 * u**2 - np.polyval(expected, u)
    span = 7 * 3 * 0.33 * (2 / 3)
    assert figures["inl_pct"] == pytest.approx(np.max(np.abs(residual)) / span * 100, rel=0.02)


def test_falling_tuning_curve_keeps_its_ends(tmp_path):
    write_run(tmp_path, 9.3 - 2.3 * (np.linspace(-1, 1, 9) + 1))
    figures = tuning.measure(tmp_path)
    assert figures["advance_lo"] == pytest.approx(9.3, abs=0.01)
    assert figures["advance_hi"] == pytest.approx(4.7, abs=0.01)


def test_clock_rate_scales_the_advance(tmp_path):
    write_run(tmp_path, np.linspace(6, 8, 9), clock=4e6)
    assert tuning.measure(tmp_path)["advance_lo"] == pytest.approx(6, abs=0.01)
    (tmp_path / "tuning_setup.txt").write_text(f"clock_rate 2e6 full_scale {FULL} supply {SUPPLY}\n")
    assert tuning.measure(tmp_path)["advance_lo"] == pytest.approx(12, abs=0.02)


def test_fit_gives_the_level_time_with_unequal_intervals():
    widths = np.where(np.arange(tuning.LEVELS) % 2, 0.92, 1.08)
    level_time = 0.2e-6
    phase = np.arange(3, 3 + 2 * tuning.LEVELS + 5, dtype=float)
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    times = (np.floor(phase / tuning.LEVELS) * tuning.LEVELS + edges[np.mod(phase, tuning.LEVELS).astype(int)]) * level_time
    fitted, offsets = tuning.boundary_fit(times, phase)
    assert fitted == pytest.approx(level_time, rel=1e-9)
    assert tuning.advance(times, phase, CLOCK) == pytest.approx(5.0, rel=1e-9)
    assert tuning.widths_of(times, phase) == pytest.approx(widths, abs=1e-9)


def test_fit_refuses_too_few_or_disordered_crossings():
    phase = np.arange(tuning.LEVELS, dtype=float)
    with pytest.raises(tuning.TuningError):
        tuning.boundary_fit(phase * 1e-7, phase)
    phase = np.arange(3 * tuning.LEVELS, dtype=float)
    phase[5] = phase[6]
    with pytest.raises(tuning.TuningError):
        tuning.boundary_fit(np.arange(phase.size) * 1e-7, phase)


def test_interval_widths_in_both_orders(tmp_path):
    widths = np.ones(tuning.LEVELS)
    widths[3] = 1.3
    widths[10] = 0.7
    for order in (widths, widths[::-1]):
        write_run(tmp_path, np.linspace(5, 9, 9), widths=order)
        figures = tuning.measure(tmp_path)
        measured = np.array([figures[f"width_{c}"] for c in range(tuning.LEVELS)])
        assert measured == pytest.approx(order, abs=0.01)
        assert measured.sum() == pytest.approx(tuning.LEVELS, abs=1e-6)
        assert figures["width_spread"] == pytest.approx(0.6, abs=0.01)


def test_settled_ring_shows_no_drift(tmp_path):
    write_run(tmp_path, np.linspace(5, 9, 9))
    assert tuning.measure(tmp_path)["drift_max_pct"] < 0.002


def test_drift_has_its_sign_and_size(tmp_path):
    write_run(tmp_path, np.full(9, 7.0), chirp=0.01)
    time, nodes, mark = tuning.read_nodes(tmp_path / "tuning_nodes.txt")
    setup = tuning.read_setup(tmp_path / "tuning_setup.txt")
    times, phase = tuning.segment_crossings(time, nodes, mark, setup)[4]
    # the advance rises by 1% over the segment's length, in proportion to time
    length = SETTLE / CLOCK + 3 * tuning.LEVELS / (7 * CLOCK)
    first = times[phase <= phase[0] + tuning.LEVELS].mean()
    second = times[phase >= phase[-1] - tuning.LEVELS].mean()
    assert tuning.drift(times, phase, CLOCK) == pytest.approx(7 * 0.01 * (second - first) / length, rel=0.05)


def test_unsettled_segment_fails_rising_or_falling(tmp_path):
    for chirp in (0.02, -0.02):
        write_run(tmp_path, np.linspace(5, 9, 9), chirp=chirp)
        with pytest.raises(tuning.TuningError, match="not settled"):
            tuning.measure(tmp_path)


def test_linearity_picks_the_worst_residual_in_both_orders():
    inputs = np.linspace(-1, 1, 9)
    base = 7 + 2 * inputs
    for bump in ((2, 0.05, 6, -0.02), (2, -0.02, 6, 0.05)):
        advances = base.copy()
        advances[bump[0]] += bump[1]
        advances[bump[2]] += bump[3]
        slope, offset = np.polyfit(inputs, advances, 1)
        worst = np.max(np.abs(advances - slope * inputs - offset))
        assert tuning.linearity(inputs, advances) == pytest.approx(worst / 4 * 100, rel=1e-6)


def test_missing_files_fail(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)
    write_run(tmp_path, np.full(9, 7.0), setup=False)
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_garbled_setup_fails(tmp_path):
    write_run(tmp_path, np.full(9, 7.0))
    (tmp_path / "tuning_setup.txt").write_text("clock_rate fast full_scale 1e-6 supply 1.2\n")
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_garbled_nodes_fail(tmp_path):
    write_run(tmp_path, np.full(9, 7.0))
    text = (tmp_path / "tuning_nodes.txt").read_text().splitlines()
    text[50] = "1e-6 nan nan"
    (tmp_path / "tuning_nodes.txt").write_text("\n".join(text))
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_short_segment_fails(tmp_path):
    write_run(tmp_path, np.full(9, 7.0), periods=1.0)
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_missing_segment_fails(tmp_path):
    write_run(tmp_path, np.full(8, 7.0))
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_stopped_ring_fails(tmp_path):
    write_run(tmp_path, np.full(9, 7.0))
    data = np.loadtxt(tmp_path / "tuning_nodes.txt", skiprows=1)
    data[:, 1:8] = SUPPLY
    header = (tmp_path / "tuning_nodes.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "tuning_nodes.txt", data, header=header, comments="")
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_reversed_ring_fails(tmp_path):
    write_run(tmp_path, np.full(9, 7.0))
    data = np.loadtxt(tmp_path / "tuning_nodes.txt", skiprows=1)
    data[:, 1:8] = data[:, 7:0:-1]
    header = (tmp_path / "tuning_nodes.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "tuning_nodes.txt", data, header=header, comments="")
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)


def test_disordered_start_up_before_the_first_window_is_left_out(tmp_path):
    write_run(tmp_path, np.linspace(5, 9, 9))
    reference = tuning.measure(tmp_path)
    data = np.loadtxt(tmp_path / "tuning_nodes.txt", skiprows=1)
    header = (tmp_path / "tuning_nodes.txt").read_text().splitlines()[0]
    start_up = (data[:, 8] < 0) & (data[:, 0] < 0.3 / CLOCK)
    data[start_up, 1:8] = np.where(data[start_up, 1:2] > SUPPLY / 2, SUPPLY, 0.0)
    np.savetxt(tmp_path / "tuning_nodes.txt", data, header=header, comments="")
    assert tuning.measure(tmp_path)["advance_lo"] == pytest.approx(reference["advance_lo"], abs=1e-4)


def test_disorder_inside_a_window_fails(tmp_path):
    write_run(tmp_path, np.linspace(5, 9, 9))
    data = np.loadtxt(tmp_path / "tuning_nodes.txt", skiprows=1)
    header = (tmp_path / "tuning_nodes.txt").read_text().splitlines()[0]
    window = np.nonzero(data[:, 8] == 4)[0]
    middle = window[window.size // 3:window.size // 2]
    data[middle, 1:8] = data[middle, 7:0:-1]
    np.savetxt(tmp_path / "tuning_nodes.txt", data, header=header, comments="")
    with pytest.raises(tuning.TuningError, match="segment 4"):
        tuning.measure(tmp_path)


def test_window_marked_twice_fails(tmp_path):
    write_run(tmp_path, np.linspace(5, 9, 9))
    data = np.loadtxt(tmp_path / "tuning_nodes.txt", skiprows=1)
    header = (tmp_path / "tuning_nodes.txt").read_text().splitlines()[0]
    data[np.nonzero(data[:, 8] == 6)[0][:50], 8] = 3
    np.savetxt(tmp_path / "tuning_nodes.txt", data, header=header, comments="")
    with pytest.raises(tuning.TuningError):
        tuning.measure(tmp_path)
