import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import early_figures as ef  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_parse_known_log():
    figures = ef.parse_run_log((CASES / "run_log_replica_ss.txt").read_text())
    assert figures["d0_ns"] == pytest.approx(10.47)
    assert figures["fbb_speedup_pct"] == pytest.approx(21.1)
    # a measure line with more fields is not a figure
    assert "dfbb" not in figures


def test_parse_last_value_counts():
    figures = ef.parse_run_log("sel_n = 3.0\nsel_n = 4.5\n")
    assert figures["sel_n"] == pytest.approx(4.5)


def test_parse_garbled_value_fails():
    with pytest.raises(ValueError):
        ef.parse_run_log("d0_ns = abc\n")
    with pytest.raises(ValueError):
        ef.parse_run_log("d0_ns = nan\n")


def test_parse_empty_log_fails():
    with pytest.raises(ValueError):
        ef.parse_run_log("Circuit: run at ss\nNo. of Data Rows : 100\n")


def test_sim_output_done_and_failed():
    ef.check_sim_output("replica ss: d0_ns=10.47, fbb_speedup_pct=21.1\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("replica ss: ngspice: Error: singular matrix\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("replica tt: d0_ns=4.47\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("", "replica", "ss")


def test_meets_sides():
    assert ef.meets(10.0, ("min", 8.0))
    assert not ef.meets(7.9, ("min", 8.0))
    assert ef.meets(300.0, ("max", 400.0))
    assert not ef.meets(401.0, ("max", 400.0))
    assert ef.meets(0.44, ("range", 0.40, 0.48))
    assert not ef.meets(0.39, ("range", 0.40, 0.48))
    assert not ef.meets(0.49, ("range", 0.40, 0.48))


def test_worst_picks_failing_side_in_both_orders():
    assert ef.worst({"tt": 12.0, "ss": 9.0}, ("min", 8.0)) == "ss"
    assert ef.worst({"ss": 9.0, "tt": 12.0}, ("min", 8.0)) == "ss"
    assert ef.worst({"tt": 30.0, "ss": 350.0}, ("max", 400.0)) == "ss"
    assert ef.worst({"ss": 350.0, "tt": 30.0}, ("max", 400.0)) == "ss"
    assert ef.worst({"tt": 12.0, "ff": 15.5}, ("range", 8.0, 16.0)) == "ff"
    assert ef.worst({"ff": 15.5, "tt": 12.0}, ("range", 8.0, 16.0)) == "ff"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        ef.worst({}, ("min", 1.0))


def test_sim_output_for_a_missing_bench_fails():
    with pytest.raises(ValueError, match="no bench ref"):
        ef.check_sim_output("SIGNOFF ERROR: there is no bench ref; there are: loop, replica\n", "ref", "tt")
