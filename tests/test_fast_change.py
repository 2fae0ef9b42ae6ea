import numpy as np
import pytest

from thirlo import fast_change, measure
from thirlo.measure import MeasureError

from rings import VDD, ring_from_phase

UP = 20e-6
DOWN = 26e-6
STOP = 40e-6


def record(delay1, delay2, slow=1e6, fast=4e6):
    """Both rings at 7 levels a clock, each stepping to the new mode's speed a fixed delay after each switch."""
    time = np.linspace(0, STOP, 400001)
    rings = {}
    for name, delay in (("ring1", delay1), ("ring2", delay2)):
        fast_now = (time >= UP + delay) & (time < DOWN + delay)
        rate = np.where(fast_now, fast, slow) * 7
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
        rings[name] = ring_from_phase(phase)
    return time, rings


def test_settle_known_answer():
    time, rings = record(1e-6, 2e-6)
    figures = fast_change.settle_times(time, rings, (UP, DOWN), VDD / 2)
    # settled from the first crossing after the step, within a level's time of the new mode
    assert figures["ring1_to_fast_us"] == pytest.approx(1.0, abs=0.04)
    assert figures["ring2_to_fast_us"] == pytest.approx(2.0, abs=0.04)
    assert figures["ring1_to_slow_us"] == pytest.approx(1.0, abs=0.15)
    assert figures["ring2_to_slow_us"] == pytest.approx(2.0, abs=0.15)


def test_settle_each_ring_its_own():
    time, rings = record(2e-6, 1e-6)
    figures = fast_change.settle_times(time, rings, (UP, DOWN), VDD / 2)
    assert figures["ring1_to_fast_us"] == pytest.approx(2.0, abs=0.04)
    assert figures["ring2_to_fast_us"] == pytest.approx(1.0, abs=0.04)


def test_unsettled_ring_fails():
    time, rings = record(1e-6, 15e-6)
    with pytest.raises(MeasureError):
        fast_change.settle_times(time, rings, (UP, DOWN), VDD / 2)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(Exception):
        fast_change.analyse(str(tmp_path), VDD)
