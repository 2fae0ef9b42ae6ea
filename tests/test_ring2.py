import numpy as np
import pytest

from thirlo import measure, ring2

SUPPLY = 1.2
CLOCK = 1e6
PERIOD = 1 / CLOCK
QUIET_START = 3 * PERIOD
QUIET = 14
PULSED = 16
DELAY = 2e-9
LEVEL = PERIOD / 7.3
PULSE_LEVELS = np.array([2.5, 3.5, 2.5, 3.5, 2.5, 1.5, 1.5, 0.5, 0.5, 2.5, 3.5, 1.5, 3.5, 0.5, 0.5, 1.5])
DITHER = np.array([1, 1, 1, 0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1])
WIDTHS = np.array([1.1, 0.9, 1.1, 0.9, 1.3, 0.7, 1.1, 0.9, 1.1, 0.9, 1.0, 1.0, 1.0, 1.0])


def node_voltages(phase, widths):
    """Seven nodes as functions of the ring's phase: rails, with straight ramps one level either side
    of each crossing, the crossings placed at the given window widths."""
    bounds = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    position = np.mod(phase, 14)
    nodes = []
    for i in range(7):
        rise = bounds[i if i % 2 == 0 else i + 7]
        fall = bounds[i + 7 if i % 2 == 0 else i]
        since_rise = np.mod(position - rise, 14)
        high = since_rise < np.mod(fall - rise, 14)
        voltage = np.where(high, SUPPLY, 0.0)
        for centre, sign in ((rise, 1), (fall, -1)):
            distance = np.mod(position - centre + 7, 14) - 7
            near = np.abs(distance) < 1
            voltage[near] = SUPPLY / 2 * (1 + sign * distance[near])
        nodes.append(voltage)
    return np.array(nodes)


def trapezoid(time, start, stop, edge=1e-9):
    return SUPPLY * np.clip(np.minimum(time - start, stop - time) / edge + 0.5, 0, 1)


def record(base=3.0, gain=4.5, step=1.8, pulse_spill=0.0, dither_spill=0.0, widths=WIDTHS,
           pulses=PULSE_LEVELS, dither=DITHER, drift=0.0, quiet_pulse=False):
    """Ring 2 running at base levels a sample, speeded by gain levels per period of pulse and by step
    while the dither is high, and in the next sample by the spills; each spread over its interval."""
    pulse_start = QUIET_START + QUIET * PERIOD
    stop = pulse_start + (PULSED + 0.5) * PERIOD
    time = np.arange(0, stop, PERIOD / 500)
    edges = pulse_start + PERIOD * np.arange(PULSED)

    phase = 0.3 + base * time / PERIOD + drift * (time / PERIOD) ** 2
    pulse = np.zeros(time.size)
    dither_wave = np.zeros(time.size)
    for k, edge in enumerate(edges):
        start = edge + DELAY
        stop_pulse = start + pulses[k] * LEVEL
        pulse += trapezoid(time, start, stop_pulse)
        phase += gain * np.clip(time - start, 0, stop_pulse - start) / PERIOD
        phase += step * dither[k] * np.clip(time - edge, 0, PERIOD) / PERIOD
        spill = pulse_spill * pulses[k] * LEVEL / PERIOD + dither_spill * dither[k]
        phase += spill * np.clip(time - edge - PERIOD, 0, PERIOD) / PERIOD
        if dither[k]:
            dither_wave += trapezoid(time, edge + DELAY, edge + PERIOD + DELAY)
    if quiet_pulse:
        pulse += trapezoid(time, QUIET_START + 5.5 * PERIOD, QUIET_START + 5.6 * PERIOD)

    waves = {"time": time, "v(pulse)": pulse, "v(dither_r)": np.minimum(dither_wave, SUPPLY)}
    for i, voltage in enumerate(node_voltages(phase, widths)):
        waves[f"v(n{i})"] = voltage
    return waves


def setup():
    return ring2.Setup(CLOCK, SUPPLY, QUIET_START, QUIET, PULSED)


def expected_width(widths):
    return np.asarray(widths) / np.sum(widths) * 14


def write_raw(path, waves, points=None):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {table.shape[0] if points is None else points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())


def write_run(folder, waves, setup_text=None):
    write_raw(folder / "ring2.raw", waves)
    if setup_text is None:
        setup_text = (f"clock_rate {CLOCK} supply {SUPPLY} quiet_start {QUIET_START} "
                      f"quiet_samples {QUIET} pulsed_samples {PULSED}\n")
    (folder / "ring2_setup.txt").write_text(setup_text)


# known answers

def test_known_gain_step_and_widths():
    figures = ring2.analyse(setup(), record())
    measured = [figures[f"width_{c}"] for c in range(14)]
    assert measured == pytest.approx(expected_width(WIDTHS), abs=0.003)
    assert figures["width_spread"] == pytest.approx(0.6, abs=0.005)
    assert figures["advance_base"] == pytest.approx(3.0, abs=0.002)
    assert figures["pulse_gain"] == pytest.approx(4.5, rel=0.003)
    assert figures["dither_step"] == pytest.approx(1.8, rel=0.003)
    assert figures["rho"] == pytest.approx(2.5, rel=0.005)
    assert figures["fit_residual"] < 0.005
    assert abs(figures["pulse_spill"]) < 0.02 and abs(figures["dither_spill"]) < 0.01


def test_widths_in_both_orders():
    forward = ring2.analyse(setup(), record(widths=WIDTHS))
    backward = ring2.analyse(setup(), record(widths=WIDTHS[::-1]))
    assert [backward[f"width_{c}"] for c in range(14)] == pytest.approx(expected_width(WIDTHS[::-1]), abs=0.003)
    assert backward["width_spread"] == pytest.approx(forward["width_spread"], abs=0.002)


def test_other_gains_and_rates():
    figures = ring2.analyse(setup(), record(base=4.0, gain=2.2, step=0.8))
    assert figures["advance_base"] == pytest.approx(4.0, abs=0.002)
    assert figures["pulse_gain"] == pytest.approx(2.2, rel=0.003)
    assert figures["dither_step"] == pytest.approx(0.8, rel=0.003)
    assert figures["rho"] == pytest.approx(2.75, rel=0.005)


def test_spill_into_the_next_sample():
    figures = ring2.analyse(setup(), record(pulse_spill=0.6, dither_spill=0.5))
    assert figures["pulse_spill"] == pytest.approx(0.6, abs=0.01)
    assert figures["dither_spill"] == pytest.approx(0.5, abs=0.005)
    assert figures["spill_fit_residual"] < 0.005
    assert figures["fit_residual"] > 0.05


def test_linear_interpolation_would_be_biased():
    # the known answer above is met only because the phase is read from the ramps
    waves = record()
    edges = QUIET_START + QUIET * PERIOD + PERIOD * np.arange(PULSED + 1)
    nodes = [waves[f"v(n{i})"] for i in range(7)]
    advance = np.diff(measure.ring_phase(waves["time"], nodes, edges, SUPPLY / 2))
    width = PULSE_LEVELS / 7.3
    gain, step, residual = measure.residue_check(advance, width, DITHER.astype(float), 0.0, np.inf)
    assert residual > 0.02


# faults in the run

@pytest.mark.parametrize("gain, step", [(4.5, -1.8), (-4.5, 1.8)])
def test_pulse_or_dither_that_slows_the_ring_fails(gain, step):
    with pytest.raises(ring2.Ring2Error):
        ring2.analyse(setup(), record(gain=gain, step=step))


def test_missing_pulse_fails():
    pulses = PULSE_LEVELS.copy()
    waves = record(pulses=pulses)
    edge = QUIET_START + (QUIET + 6) * PERIOD
    waves["v(pulse)"][(waves["time"] > edge) & (waves["time"] < edge + PERIOD)] = 0.0
    with pytest.raises(ring2.Ring2Error):
        ring2.analyse(setup(), waves)


def test_pulse_in_quiet_stretch_fails():
    with pytest.raises(ring2.Ring2Error):
        ring2.analyse(setup(), record(quiet_pulse=True))


def test_unsettled_ring_fails():
    with pytest.raises(ring2.Ring2Error):
        ring2.analyse(setup(), record(drift=0.01))


def test_record_too_short_fails():
    waves = record()
    keep = waves["time"] < QUIET_START + (QUIET + PULSED) * PERIOD
    with pytest.raises(ring2.Ring2Error):
        ring2.analyse(setup(), {name: values[keep] for name, values in waves.items()})


# files

def test_files_and_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring2.main() == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["pulse_gain"]) == pytest.approx(4.5, rel=0.003)
    assert {f"width_{c}" for c in range(14)} <= set(printed)


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)
    write_run(tmp_path, record())
    (tmp_path / "ring2_setup.txt").unlink()
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring2.main() == 1


@pytest.mark.parametrize("text", [
    "",
    "clock_rate 1e6 supply 1.2 quiet_start 3e-6 quiet_samples 14\n",
    "clock_rate fast supply 1.2 quiet_start 3e-6 quiet_samples 14 pulsed_samples 16\n",
    "clock_rate -1e6 supply 1.2 quiet_start 3e-6 quiet_samples 14 pulsed_samples 16\n",
])
def test_garbled_setup_fails(tmp_path, text):
    write_run(tmp_path, record(), text)
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)


def test_garbled_raw_fails(tmp_path):
    waves = record()
    write_run(tmp_path, waves)
    write_raw(tmp_path / "ring2.raw", waves, points=waves["time"].size + 10)
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)
    (tmp_path / "ring2.raw").write_text("Title: x\nNo. Points: 3\n")
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)


def test_missing_vector_fails(tmp_path):
    waves = record()
    del waves["v(n3)"]
    write_run(tmp_path, waves)
    with pytest.raises(ring2.Ring2Error):
        ring2.measure_folder(tmp_path)
