import numpy as np
import pytest

from thirlo import blocks, error_chain
from tests import rings
from tests.test_ring2 import write_raw

PERIOD = 0.8e-6
ADVANCE = 5.2
START = 0.9
EDGES = 3


def chain_waves(even_error=0.0, odd_error=0.0, advance=ADVANCE):
    """Ring 1 at a constant advance an edge, CLKA pulses, the latch of the level that CLKA finds, and a pulse from
    the edge to two or three levels on, late by the error of its level's parity, in levels."""
    rate = advance / PERIOD
    edges = PERIOD * (0.5 + np.arange(EDGES))
    stop = edges[-1] + 0.75 * PERIOD
    time = np.arange(0, stop + 0.5 * PERIOD, PERIOD / 4000)
    phase = START + rate * time
    waves = {"time": time, "v(clka)": np.zeros(time.size), "v(pulse)": np.zeros(time.size)}
    latches = np.zeros((14, time.size))
    for edge in edges:
        waves["v(clka)"][(time >= edge) & (time < edge + 2e-9)] = rings.VDD
        at_edge = START + rate * edge
        level = int(np.floor(at_edge)) % 14
        end_phase = np.floor(at_edge) + 2 + level % 2 + (odd_error if level % 2 else even_error)
        end = (end_phase - START) / rate
        waves["v(pulse)"][(time >= edge) & (time < end)] = rings.VDD
        latches[level][(time >= edge) & (time < end)] = rings.VDD
    waves.update({f"v(s{k})": latches[k] for k in range(14)})
    ring = rings.ring_from_phase(phase)
    waves.update({f"v(n1{i})": ring[i] for i in range(7)})
    return waves, edges[0] - 1e-9, stop


def write_chain(folder, log=None, **errors):
    waves, start, stop = chain_waves(**errors)
    write_raw(folder / "error_chain.raw", waves)
    if log is None:
        log = f"window {start:.6e} {stop:.6e}\nchain_period {PERIOD:.6e}\n"
    (folder / "run.log").write_text(log)
    return waves


def analyse(folder):
    return error_chain.analyse(str(folder), rings.VDD)


def test_clean_chain_reads_zero(tmp_path):
    write_chain(tmp_path)
    figures = analyse(tmp_path)
    assert figures["parity_error_levels"] == pytest.approx(0.0, abs=0.01)
    assert figures["samples_even"] >= 1 and figures["samples_odd"] >= 1
    assert figures["samples_even"] + figures["samples_odd"] == EDGES
    assert figures["advance_per_edge"] == pytest.approx(ADVANCE, rel=1e-3)


def test_odd_level_a_level_short_reads_one(tmp_path):
    write_chain(tmp_path, odd_error=-1.0)
    figures = analyse(tmp_path)
    assert figures["parity_error_levels"] == pytest.approx(1.0, abs=0.02)
    assert figures["end_offset_odd"] == pytest.approx(-1.0, abs=0.02)
    assert figures["end_offset_even"] == pytest.approx(0.0, abs=0.02)


def test_odd_level_half_a_level_short_reads_half(tmp_path):
    write_chain(tmp_path, odd_error=-0.5)
    assert analyse(tmp_path)["parity_error_levels"] == pytest.approx(0.5, abs=0.02)


def test_long_odd_level_reads_a_late_end(tmp_path):
    write_chain(tmp_path, odd_error=0.3)
    figures = analyse(tmp_path)
    assert figures["end_offset_odd"] == pytest.approx(0.3, abs=0.02)
    assert figures["parity_error_levels"] == pytest.approx(0.3, abs=0.02)


def test_either_parity_late_reads_the_same(tmp_path):
    even_late = tmp_path / "even"
    odd_late = tmp_path / "odd"
    even_late.mkdir()
    odd_late.mkdir()
    write_chain(even_late, even_error=0.4, odd_error=-0.2)
    write_chain(odd_late, even_error=-0.2, odd_error=0.4)
    assert analyse(even_late)["parity_error_levels"] == pytest.approx(0.6, abs=0.02)
    assert analyse(odd_late)["parity_error_levels"] == pytest.approx(0.6, abs=0.02)
    assert analyse(even_late)["end_offset_even"] == pytest.approx(0.4, abs=0.02)
    assert analyse(odd_late)["end_offset_even"] == pytest.approx(-0.2, abs=0.02)


def test_delay_common_to_both_parities_cancels(tmp_path):
    write_chain(tmp_path, even_error=0.15, odd_error=0.15)
    figures = analyse(tmp_path)
    assert figures["end_offset_even"] == pytest.approx(0.15, abs=0.02)
    assert figures["parity_error_levels"] == pytest.approx(0.0, abs=0.02)


def test_missing_raw_file_fails(tmp_path):
    write_chain(tmp_path)
    (tmp_path / "error_chain.raw").unlink()
    with pytest.raises(blocks.BlockError):
        analyse(tmp_path)


def test_missing_or_garbled_period_fails(tmp_path):
    waves, start, stop = chain_waves()
    for log in (f"window {start} {stop}\n", f"window {start} {stop}\nchain_period 8e-7x\n",
                f"window {start} {stop}\nchain_period -8e-7\n"):
        write_chain(tmp_path, log=log)
        with pytest.raises(blocks.BlockError):
            analyse(tmp_path)


def test_missing_vector_fails(tmp_path):
    waves = write_chain(tmp_path)
    del waves["v(s3)"]
    write_raw(tmp_path / "error_chain.raw", waves)
    with pytest.raises(blocks.BlockError, match="v\\(s3\\)"):
        analyse(tmp_path)


def test_truncated_raw_file_fails(tmp_path):
    waves = write_chain(tmp_path)
    write_raw(tmp_path / "error_chain.raw", waves, points=waves["time"].size + 10)
    with pytest.raises(blocks.BlockError):
        analyse(tmp_path)


def test_main_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert error_chain.main() == 1
    assert "=" not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_chain(tmp_path, odd_error=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert error_chain.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["parity_error_levels"]) == pytest.approx(1.0, abs=0.02)
