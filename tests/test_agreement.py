import numpy as np
import pytest

from thirlo import agreement
from thirlo.blocks import BlockError

CLOCK = 1e6


def first_stage(advance, samples, start=0.3, delay=0.0):
    """Levels and pulse widths of an ideal first stage at a constant advance: each pulse runs from the edge to
    the boundary two levels on from an even level and three from an odd one."""
    phase = start + advance * np.arange(samples + 1)
    levels = np.floor(phase).astype(int) % 14
    ends = np.floor(phase) + 2 + levels % 2
    return levels, (ends - phase) / (advance * CLOCK) + delay


@pytest.mark.parametrize("advance", [4.37, 6.0, 8.91])
@pytest.mark.parametrize("samples", [1, 2, 7])
def test_mean_is_the_advance(advance, samples):
    levels, widths = first_stage(advance, samples)
    assert agreement.first_stage_mean(levels, widths, CLOCK) == pytest.approx(advance, abs=1e-9)


def test_common_delay_leaves_a_small_error():
    levels, widths = first_stage(6.4, 2, delay=5e-9)
    assert agreement.first_stage_mean(levels, widths, CLOCK) == pytest.approx(6.4, abs=0.01)


def test_level_count_alone_is_not_the_mean():
    # the remainders at the ends matter: a count of whole levels over one sample is 6 or 7, not 6.7
    levels, widths = first_stage(6.7, 1, start=0.5)
    counted = (levels[1] - levels[0]) % 14
    assert counted != pytest.approx(6.7, abs=0.1)
    assert agreement.first_stage_mean(levels, widths, CLOCK) == pytest.approx(6.7, abs=1e-9)


def test_garbled_first_stage_fails():
    levels, widths = first_stage(6.4, 2)
    with pytest.raises(BlockError):
        agreement.first_stage_mean(levels[:1], widths[:1], CLOCK)
    with pytest.raises(BlockError):
        agreement.first_stage_mean(np.append(levels[:-1], 14), widths, CLOCK)
    broken = widths.copy()
    broken[1] = np.nan
    with pytest.raises(BlockError):
        agreement.first_stage_mean(levels, broken, CLOCK)
    with pytest.raises(BlockError):
        agreement.first_stage_mean(levels, -widths, CLOCK)


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(BlockError):
        agreement.read_model_first_stage(tmp_path / "first_stage.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("3 1e-7\nx 2e-7\n")
    with pytest.raises(BlockError):
        agreement.read_model_first_stage(garbled, 0)


def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(BlockError):
        agreement.transistor_first_stage(str(tmp_path), 1.2)
