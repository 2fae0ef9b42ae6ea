import pytest

from thirlo import costs

LOG = """Total elapsed time (seconds) = 130.2
Transient timepoints = 51234
Accepted timepoints = 51000
Total analysis time (seconds) = 125.5
Transient analysis time = 125.1
"""


def make_run(folder, name, log):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text("title\n.end\n")
    if log is not None:
        (run / "run.log").write_text(log)
    return run


def test_reads_analysis_time_and_timepoints(tmp_path):
    make_run(tmp_path, "spec/channel/tt_fast_1", LOG)
    make_run(tmp_path, "spec/tuning/tt_fast_0", LOG.replace("125.5", "12.25").replace("51234", "800"))
    runs = costs.collect(tmp_path)
    assert runs == [("spec/channel/tt_fast_1", 125.5, 51234), ("spec/tuning/tt_fast_0", 12.25, 800)]
    assert "| all 2 runs | 138 (2 min) | |" in costs.table(runs)


def test_missing_rusage_fails(tmp_path):
    make_run(tmp_path, "spec/tuning/tt_fast_0", "Total elapsed time (seconds) = 3\n")
    with pytest.raises(costs.CostError, match="rusage"):
        costs.collect(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "spec/tuning/tt_fast_0", None)
    with pytest.raises(costs.CostError, match="cannot read"):
        costs.collect(tmp_path)


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path, "spec/ring2/tt_fast_0", LOG.replace("125.5", "1.2.3"))
    with pytest.raises(costs.CostError, match="garbled"):
        costs.collect(tmp_path)


def test_repeated_figure_fails(tmp_path):
    make_run(tmp_path, "spec/ring2/tt_fast_0", LOG + LOG)
    with pytest.raises(costs.CostError, match="twice"):
        costs.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(costs.CostError, match="no run"):
        costs.collect(tmp_path)
