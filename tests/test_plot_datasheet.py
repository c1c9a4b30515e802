import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_balance_samples_in_sample_order():
    samples = plot_datasheet.balance_samples(CASES / "balance_runs")
    assert list(samples) == [1.0, 3.0, -1.0]


def test_three_sigma_known_answer():
    # mean 1, sample deviation 2
    low, high = plot_datasheet.three_sigma_bounds(np.array([1.0, 3.0, -1.0]))
    assert low == pytest.approx(-5.0)
    assert high == pytest.approx(7.0)


def test_three_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        plot_datasheet.three_sigma_bounds(np.array([1.0]))


def test_locked_wells_per_corner():
    wells = plot_datasheet.locked_wells(CASES / "loop_runs")
    assert list(wells) == ["tt", "ss", "ff", "sf", "fs"]
    assert wells["tt"] == (pytest.approx(0.21), pytest.approx(0.11))
    assert wells["fs"] == (pytest.approx(0.25), pytest.approx(0.15))


def test_unlocked_corner_fails(tmp_path):
    shutil.copytree(CASES / "loop_runs", tmp_path / "loop")
    shutil.copy(CASES / "loop_runs" / "ss" / "run.log.unlocked", tmp_path / "loop" / "ss" / "run.log")
    with pytest.raises(ValueError, match="did not lock"):
        plot_datasheet.locked_wells(tmp_path / "loop")


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASES / "loop_runs", tmp_path / "loop")
    shutil.rmtree(tmp_path / "loop" / "ff")
    with pytest.raises(OSError):
        plot_datasheet.locked_wells(tmp_path / "loop")


def test_missing_figure_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("tmon_ns = 30\n")
    with pytest.raises(ValueError, match="err_pct"):
        plot_datasheet.balance_samples(tmp_path)


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("err_pct = 1.2.3\n")
    with pytest.raises(ValueError):
        plot_datasheet.balance_samples(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample"):
        plot_datasheet.balance_samples(tmp_path)
