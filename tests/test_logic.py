import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from thirlo import logic, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 0x2B47


def build_logic():
    for tool in ("iverilog", "vvp", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["make", "-C", ROOT, "logic"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def lfsr_bits(count):
    state = SEED
    bits = []
    for _ in range(count):
        bits.append(state >> 14 & 1)
        state = ((state << 1) & 0x7FFF) | ((state >> 14 ^ state >> 13) & 1)
    return bits


def ring2_word(state):
    nodes = [0, 1, 0, 1, 0, 1, 0]
    for c in range(state + 1):
        nodes[c % 7] ^= 1
    return sum((1 - node) << i for i, node in enumerate(nodes))


def rtl_parameter(name):
    with open(os.path.join(logic.ROOT, "rtl", "thirlo_logic.sv")) as handle:
        found = re.search(rf"parameter int {name} = (\d+)", handle.read())
    assert found, f"{name} is not a parameter of the logic"
    return int(found.group(1))


def test_replay(tmp_path):
    build_logic()
    # ring 1 advances 5 levels and ring 2 four levels a sample; words change 3 ns after each rising edge
    events = [(0.0, 0, 0, 0, 0)]
    for n in range(64):
        rise = n * 1e-6 + 0.5e-9
        reset = int(rise > 2.2e-6)
        words = (1 << ((3 + 5 * n) % 14), ring2_word((1 + 4 * n) % 14))
        previous = events[-1][3:]
        events.append((rise, 1, reset, *previous))
        events.append((rise + 3e-9, 1, reset, *words))
        events.append((rise + 500e-9, 0, int(rise + 500e-9 > 2.2e-6), *words))
    log_path, changes = logic.replay(str(tmp_path), events)

    log = measure.read_logic_log(log_path)
    sample = log["sample"]
    assert np.allclose(log["time_ns"], 1000.0 * sample + 0.5, atol=2.0)
    settled = sample >= 8
    assert settled.sum() > 40
    assert np.array_equal(log["level"][settled], (3 + 5 * sample[settled]) % 14)
    assert np.array_equal(log["state"][settled], (1 + 4 * sample[settled]) % 14)
    assert np.all(log["advance1"][settled] == 5)
    assert np.all(log["advance2"][settled] == 4)
    assert np.all(log["overrange"][settled] == 0)

    # first falling edge after reset is 2.5 us, so bit j launches at 2.5 + j us and acts from 3 + j us
    dither = log["dither"]
    expected = lfsr_bits(80)
    for row, n in enumerate(sample):
        if n >= 5:
            assert dither[row] == expected[n - 3], f"dither at sample {n}"
    first_one = expected.index(1)
    rises = [when for when, bit in changes if bit == 1]
    assert rises and rises[0] == pytest.approx(2.5005e-6 + first_one * 1e-6, abs=5e-9)

    # ring 2 ignores the dither here, so the estimate is c_k - (4 - a2 - g_d R) * 5 / G, until the calibration
    # starts to move a2, g_d and G
    gain_pulse, gain_dither, advance_ring2 = (rtl_parameter(name) / 1024
                                              for name in ("GAIN_PULSE", "GAIN_DITHER", "ADVANCE_RING2"))
    fixed = settled & (sample < rtl_parameter("CALIBRATION_START") - 4)
    assert fixed.sum() > 40
    level = log["level"][fixed]
    residue = 4 - advance_ring2 - gain_dither * dither[fixed]
    estimate = np.where(level % 2 == 1, 3.0, 2.0) - residue * 5 / gain_pulse
    assert np.allclose(log["error_estimate"][fixed], estimate, atol=3e-3)

    # logged sample n is sample n - 1 after reset here: the offset window holds 6 to 20, CODE starts at 21
    code = log["code"]
    ready = np.nonzero(code != 0)[0]
    assert ready.size > 10
    first = ready[0]
    assert sample[first] == 21
    assert np.all(code[:first] == 0)
    estimate = np.round(1024 * log["error_estimate"]).astype(int)
    cancelled = 1024 * log["advance1"][1:] + np.diff(estimate)
    weights = np.concatenate((np.arange(1, 9), np.arange(7, 0, -1)))
    offset = (int(np.dot(weights, cancelled[5:20])) + 32) >> 6
    assert offset != 5 * 1024
    assert np.array_equal(code[first:], cancelled[first - 1:] - offset)


def test_replay_refuses_bad_stimulus(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.write_stimulus(str(tmp_path / "stimulus.txt"), [])
    with pytest.raises(logic.LogicError):
        logic.write_stimulus(str(tmp_path / "stimulus.txt"), [(2e-6, 0, 0, 0, 0), (1e-6, 1, 0, 0, 0)])


def test_dither_source_follows_the_logic():
    changes = [(1e-6, 0), (2e-6, 1), (3e-6, 1), (4e-6, 0)]
    points = logic.dither_pwl(changes, 1.2)
    assert points[0] == "0 0"
    assert len(points) == 5
    assert points[1].split() == ["2e-06", "0"]
    assert points[2].split() == [f"{2e-6 + logic.EDGE:.12g}", "1.2"]
    assert points[4].split() == [f"{4e-6 + logic.EDGE:.12g}", "0"]


def varied_events(count):
    """Rising edges each microsecond; ring 1 advances 4 to 8 levels and ring 2 three or four a sample."""
    rng = np.random.default_rng(11)
    level, state = 3, 1
    events = [(0.0, 0, 0, 0, 0)]
    for n in range(count):
        rise = n * 1e-6 + 0.5e-9
        level = (level + int(rng.integers(4, 9))) % 14
        state = (state + int(rng.integers(3, 5))) % 14
        words = (1 << level, ring2_word(state))
        events.append((rise, 1, int(rise > 2.2e-6), *events[-1][3:]))
        events.append((rise + 3e-9, 1, int(rise > 2.2e-6), *words))
        events.append((rise + 500e-9, 0, int(rise + 500e-9 > 2.2e-6), *words))
    return events


def test_held_edges_reach_the_last_samples(tmp_path):
    build_logic()
    (tmp_path / "full").mkdir()
    (tmp_path / "cut").mkdir()
    full = measure.read_logic_log(logic.replay(str(tmp_path / "full"), varied_events(48))[0])
    events = varied_events(40)
    held = logic.held_events(events, 1e-6)
    assert len(held) == len(events) + logic.HOLD_EDGES
    assert [event[1] for event in held[-4:]] == [1, 0, 1, 0] and held[-1][3:] == events[-1][3:]
    cut = measure.read_logic_log(logic.replay(str(tmp_path / "cut"), held)[0])
    # the last real rising edge is at 39.0005 us; every sample logged before it matches the longer run
    good = cut["time_ns"] < 39000.0
    assert np.count_nonzero(good) > 30 and cut["time_ns"][good][-1] == pytest.approx(38000.5, abs=1.0)
    assert np.array_equal(cut["code"][good], full["code"][:np.count_nonzero(good)])
    assert np.any(full["code"][:np.count_nonzero(good)] != 0)
    with pytest.raises(logic.LogicError):
        logic.held_events(events[:1], 1e-6)
