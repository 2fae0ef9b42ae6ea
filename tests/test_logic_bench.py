import os
import re
import shutil
import subprocess

import pytest

from thirlo import logic_bench

ROOT = logic_bench.ROOT


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def rtl_parameter(name):
    with open(os.path.join(ROOT, "rtl", "thirlo_logic.sv")) as handle:
        found = re.search(rf"parameter int {name} = (\d+)", handle.read())
    assert found, f"{name} is not a parameter of the logic"
    return int(found.group(1))


def run_measure_bench(tmp_path, count):
    need_icarus()
    program = str(tmp_path / "measure.vvp")
    sources = [os.path.join(ROOT, "tb", name) for name in ("logic_measure.sv", "logic_measure_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-s", "logic_measure_tb", "-o", program, *sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", program, f"+count={count}"], capture_output=True, text=True, timeout=120)


def test_band_noise_known_answers(tmp_path):
    done = run_measure_bench(tmp_path, 4096)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "measure failures = 0" in done.stdout, done.stdout
    # the in-band tone of amplitude 0.3 reads 0.212, not half or twice that
    found = re.search(r"in-band tone of amplitude 0.3: (\S+)", done.stdout)
    assert found and float(found.group(1)) == pytest.approx(0.3 / 2 ** 0.5, rel=0.01)


def test_band_noise_refuses_a_short_record(tmp_path):
    done = run_measure_bench(tmp_path, 64)
    assert done.returncode != 0
    assert "needs 128 values" in done.stdout + done.stderr


def test_figures_read_once_each():
    assert logic_bench.figures("x\nfailures = 3\nreset_unknowns = 0\n") == {"failures": 3, "reset_unknowns": 0}


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "failures = 0\nreset_unknowns = 0\nfailures = 0\n",
    "failures = x\nreset_unknowns = 0\n",
    "failures = -1\nreset_unknowns = 0\n",
    "",
])
def test_figures_refuse_missing_or_garbled_output(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(output)


def test_bench_that_does_not_compile_fails(tmp_path):
    need_icarus()
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_bench; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(str(tmp_path), sources=[str(broken)])


def test_bench_passes_with_the_ip_that_the_logic_expects(tmp_path):
    """A stand-in whose ring 2 has the logic's own a2, g_d and pulse gain: every check passes."""
    need_icarus()
    advance_ring2, gain_dither, gain_pulse = (rtl_parameter(name) / 1024
                                              for name in ("ADVANCE_RING2", "GAIN_DITHER", "GAIN_PULSE"))
    parameters = f".ADVANCE_RING2({advance_ring2!r}),.GAIN_DITHER({gain_dither!r}),.GAIN_PULSE({gain_pulse!r})"
    output, figures = logic_bench.run(str(tmp_path), defines=[f"IP_PARAMETERS={parameters}"])
    assert figures == {"failures": 0, "reset_unknowns": 0}, output
    assert "FAIL" not in output
    assert re.search(r"pulse gain at sample 65536: \S+ ring-2 levels a clock period", output)
