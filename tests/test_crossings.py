import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings as cx  # noqa: E402
import early_figures as ef  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

SS_HIGH = {"name": "ss_1v8_0c", "process": "ss", "vdd": 1.8, "temp": 0, "cap": "high"}
SS_LOW = {"name": "ss_cap_low", "process": "ss", "vdd": 1.4, "temp": 0, "cap": "low"}
LIMIT = ("wdrv", "lim_p_v", "V", ("range", 0.40, 0.48), "0.40 to 0.48", None)


def test_own_corners_leave_out_the_included_ones():
    corners = cx.own_corners(CASES / "crossings_two.toml")
    assert [corner["name"] for corner in corners] == ["ss_1v8_0c", "ss_cap_low"]
    assert corners[0]["vdd"] == pytest.approx(1.8)
    assert corners[1]["vdd"] == pytest.approx(1.4)
    assert corners[1]["cap"] == "low"


def test_bench_names_through_include():
    names = cx.bench_names(Path("tests/cases/crossings_two.toml"), ROOT)
    assert names == ["replica", "wdrv"]


def test_corner_without_supply_fails():
    with pytest.raises(ValueError, match="vdd"):
        cx.own_corners(CASES / "crossings_no_supply.toml")


def test_configuration_without_own_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        cx.own_corners(CASES / "crossings_no_corner.toml")


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        cx.own_corners(CASES / "crossings_garbled.toml")


def test_the_project_crossings_parse():
    corners = cx.own_corners(ROOT / "tools" / "crossings.toml")
    names = {corner["name"] for corner in corners}
    assert {"ss_1v8_0c", "ff_1v4_70c", "tt_1v4_27c", "ss_cap_low", "ff_cap_high"} <= names
    assert len(names) == 9
    low = next(corner for corner in corners if corner["name"] == "ss_cap_low")
    assert (low["process"], low["cap"], low["res"]) == ("ss", "low", "low")


def test_condition_matches_only_its_crossing():
    slow_cold_low = {"process": "ss", "vdd": 1.4, "temp": 0}
    assert cx.applies(slow_cold_low, SS_LOW)
    assert not cx.applies(slow_cold_low, SS_HIGH)
    assert not cx.applies({"process": "ff"}, SS_LOW)
    assert cx.applies(None, SS_HIGH)


def test_known_log_is_judged():
    figures = ef.parse_run_log((CASES / "run_log_wdrv_sf_1v4_0c.txt").read_text())
    assert figures["lim_p_v"] == pytest.approx(0.42526)
    assert figures["held_p_max_v"] == pytest.approx(0.421827)
    # a measure line with more fields is not a figure
    assert "train_p_max" not in figures
    cells, worst_cell, met, misses = cx.judge(LIMIT, {"sf_1v4_0c": figures},
                                              [{"name": "sf_1v4_0c", "process": "sf", "vdd": 1.4, "temp": 0}])
    assert cells == ["0.4253"]
    assert (worst_cell, met, misses) == ("sf_1v4_0c", "yes", [])


def test_limit_off_by_a_factor_of_two_or_in_sign_is_missed():
    corners = [SS_HIGH, SS_LOW]
    for wrong in (0.85, 0.21, -0.42):
        cells, worst_cell, met, misses = cx.judge(LIMIT, {"ss_1v8_0c": {"lim_p_v": 0.44},
                                                          "ss_cap_low": {"lim_p_v": wrong}}, corners)
        assert met == "no"
        assert misses == [("ss_cap_low", wrong)]
        assert cells[1].endswith("(missed)")
        assert worst_cell == "ss_cap_low"


def test_worst_in_both_orders():
    row = ("wdrv", "step_p_mv", "mV", ("range", 8.0, 16.0), "8 to 16", None)
    results = {"ss_1v8_0c": {"step_p_mv": 9.0}, "ss_cap_low": {"step_p_mv": 15.5}}
    assert cx.judge(row, results, [SS_HIGH, SS_LOW])[1] == "ss_cap_low"
    assert cx.judge(row, results, [SS_LOW, SS_HIGH])[1] == "ss_cap_low"
    results = {"ss_1v8_0c": {"step_p_mv": 15.5}, "ss_cap_low": {"step_p_mv": 9.0}}
    assert cx.judge(row, results, [SS_HIGH, SS_LOW])[1] == "ss_1v8_0c"
    assert cx.judge(row, results, [SS_LOW, SS_HIGH])[1] == "ss_1v8_0c"


def test_budget_held_only_where_it_applies():
    row = ("replica", "fbb_speedup_pct", "%", ("min", 10.0), "10 or more at ss, 1.4 V, 0 C",
           {"process": "ss", "vdd": 1.4, "temp": 0})
    results = {"ss_1v8_0c": {"fbb_speedup_pct": 9.0}, "ss_cap_low": {"fbb_speedup_pct": 21.0}}
    cells, worst_cell, met, misses = cx.judge(row, results, [SS_HIGH, SS_LOW])
    assert (cells, worst_cell, met, misses) == (["9", "21"], "ss_cap_low", "yes", [])


def test_failed_run_is_never_a_pass():
    results = {"ss_1v8_0c": {"lim_p_v": 0.44}, "ss_cap_low": ValueError("ngspice: singular matrix")}
    cells, _, met, _ = cx.judge(LIMIT, results, [SS_HIGH, SS_LOW])
    assert cells == ["0.44", "run failed"]
    assert met == "no, run failed"
    results = {"ss_1v8_0c": {"lim_p_v": 0.44}, "ss_cap_low": {"step_p_mv": 9.0}}
    cells, _, met, _ = cx.judge(LIMIT, results, [SS_HIGH, SS_LOW])
    assert cells == ["0.44", "not printed"]
    assert met == "no, not printed"


def test_failed_run_of_a_recorded_figure_is_shown():
    row = ("wdrv", "ref_p_v", "V", None, "limit reference, idle", None)
    cells, _, met, _ = cx.judge(row, {"ss_1v8_0c": ValueError("no figure"), "ss_cap_low": {"ref_p_v": 0.42}},
                                [SS_HIGH, SS_LOW])
    assert cells == ["run failed", "0.42"]
    assert met == "no budget"


def test_table_lists_missing_bench_and_failed_run():
    results = {"wdrv": {"ss_1v8_0c": ValueError("no figure"), "ss_cap_low": {"lim_p_v": 0.44}}}
    body, misses, failed = cx.table(results, [SS_HIGH, SS_LOW], ["ref", "wdrv"], {"wdrv"})
    assert failed
    ref_row = next(line for line in body.splitlines() if line.startswith("| ref |"))
    assert "no bench" in ref_row and "no, the configuration has no such bench" in ref_row
    limit_row = next(line for line in body.splitlines() if line.startswith("| wdrv.lim_p_v"))
    assert "run failed" in limit_row and limit_row.endswith("no, run failed |")


def test_unlisted_bench_records_what_it_printed():
    rows = cx.rows_for("ref", {"tt": {"unit_na": 66.0}, "ss": {"unit_na": 50.0, "start_us": 1.2}})
    assert [row[1] for row in rows] == ["start_us", "unit_na"]
    assert all(row[3] is None for row in rows)


def test_document_says_how_it_was_made():
    text = cx.document("| table |", [("wdrv.lim_p_v (V)", "ss_cap_low", 0.49, "0.40 to 0.48")],
                       {"wdrv": {"ss_cap_low": ValueError("timed out")}}, [SS_LOW], "tools/crossings.toml")
    assert text.startswith("# Crossings\n")
    assert "Generated by tools/crossings.py (`make crossings`)" in text
    assert "- wdrv.lim_p_v (V) at ss_cap_low: 0.49 against 0.40 to 0.48" in text
    assert "- wdrv at ss_cap_low: timed out" in text
