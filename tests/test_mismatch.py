import os

import pytest

from thirlo import mismatch


def deck(folder, text):
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)


MISMATCH_DECK = (".lib cornerMOSlv.lib mos_ss_mismatch\n.option seed=2 \n.temp -20\n.param vdd=1.08\n"
                 ".param fast=1.0\n")


def test_settings_from_folder_and_deck(tmp_path):
    folder = tmp_path / "slow_fast_1.0_sample_2"
    deck(folder, MISMATCH_DECK)
    assert mismatch.run_settings(str(folder)) == ("slow", 1, 2, 1.08)


def test_settings_refuse_a_nominal_run(tmp_path):
    folder = tmp_path / "slow_fast_1"
    deck(folder, MISMATCH_DECK)
    with pytest.raises(mismatch.MismatchError):
        mismatch.run_settings(str(folder))


def test_settings_refuse_a_deck_without_mismatch_models(tmp_path):
    folder = tmp_path / "tt_fast_0_sample_1"
    deck(folder, ".lib cornerMOSlv.lib mos_tt\n.option seed=1 \n.param vdd=1.2\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.run_settings(str(folder))


def test_failed_run_is_recorded_and_tabled(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "runs/spec/first_stage/tt_fast_0_sample_1"
    deck(folder, ".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed=1 \n.param vdd=1.2\n")
    mismatch.collect("first_stage", ["runs"])
    mismatch.table("mismatch.rst")
    text = (tmp_path / "mismatch.rst").read_text()
    assert "failed:" in text
    assert "Not run." in text


def test_no_runs_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect("tuning", ["runs"])


def test_usage():
    assert mismatch.main(["nothing"]) == 1
