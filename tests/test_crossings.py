import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import early_figures as ef  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

SS_HIGH = {"name": "ss_1v8_0c", "process": "ss", "vdd": 1.8, "temp": 0, "cap": "high"}
SS_LOW = {"name": "ss_cap_low", "process": "ss", "vdd": 1.4, "temp": 0, "cap": "low"}
LIMIT = ef.Row("wdrv", "lim_p_v", "V", ("range", 0.40, 0.48))
CROSSINGS = ef.own_corners("tools/crossings.toml")


def test_own_corners_leave_out_the_included_ones():
    corners = ef.own_corners(CASES / "crossings_two.toml")
    assert [corner["name"] for corner in corners] == ["ss_1v8_0c", "ss_cap_low"]
    assert corners[0]["vdd"] == pytest.approx(1.8)
    assert corners[1]["vdd"] == pytest.approx(1.4)
    assert corners[1]["cap"] == "low"


def test_bench_names_through_include():
    names = ef.bench_names(Path("tests/cases/crossings_two.toml"), ROOT)
    assert names == ["replica", "wdrv"]


def test_corner_without_supply_fails():
    with pytest.raises(ValueError, match="vdd"):
        ef.own_corners(CASES / "crossings_no_supply.toml")


def test_configuration_without_own_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        ef.own_corners(CASES / "crossings_no_corner.toml")


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        ef.own_corners(CASES / "crossings_garbled.toml")


def test_the_project_crossings_parse():
    names = {corner["name"] for corner in CROSSINGS}
    assert {"ss_1v8_0c", "ff_1v4_70c", "tt_1v4_27c", "ss_cap_low", "ff_cap_high"} <= names
    assert len(names) == 9
    low = next(corner for corner in CROSSINGS if corner["name"] == "ss_cap_low")
    assert (low["process"], low["cap"], low["res"]) == ("ss", "low", "low")
    assert ef.RECORDS["crossings"].corners == ef.RECORDS["crossings"].config == "tools/crossings.toml"


def test_condition_matches_only_its_crossing():
    slow_cold_low = {"process": "ss", "vdd": 1.4, "temp": 0}
    assert ef.applies(slow_cold_low, SS_LOW)
    assert not ef.applies(slow_cold_low, SS_HIGH)
    assert not ef.applies({"process": "ff"}, SS_LOW)
    assert ef.applies(None, SS_HIGH)


def test_row_holds_at_any_of_its_conditions_and_never_without_a_check():
    row = ef.Row("replica", "d0_ns", "ns", ("max", 40.0), where=({"process": "ff"}, {"vdd": 1.4}))
    assert ef.holds(row, SS_LOW)
    assert not ef.holds(row, SS_HIGH)
    assert not ef.holds(ef.Row("wdrv", "ref_p_v", "V"), SS_LOW)


def test_known_log_is_judged():
    figures = ef.parse_run_log((CASES / "run_log_wdrv_sf_1v4_0c.txt").read_text())
    assert figures["lim_p_v"] == pytest.approx(0.42526)
    assert figures["held_p_max_v"] == pytest.approx(0.421827)
    # a measure line with more fields is not a figure
    assert "train_p_max" not in figures
    cells, worst_cell, met, misses = ef.judge(LIMIT, {"sf_1v4_0c": figures},
                                              [{"name": "sf_1v4_0c", "process": "sf", "vdd": 1.4, "temp": 0}])
    assert cells == ["0.4253"]
    assert (worst_cell, met, misses) == ("sf_1v4_0c", "yes", [])


def test_limit_off_by_a_factor_of_two_or_in_sign_is_missed():
    corners = [SS_HIGH, SS_LOW]
    for wrong in (0.85, 0.21, -0.42):
        cells, worst_cell, met, misses = ef.judge(LIMIT, {"ss_1v8_0c": {"lim_p_v": 0.44},
                                                          "ss_cap_low": {"lim_p_v": wrong}}, corners)
        assert met == "no"
        assert misses == [("ss_cap_low", wrong)]
        assert cells[1].endswith("(missed)")
        assert worst_cell == "ss_cap_low"


def test_worst_in_both_orders():
    row = ef.Row("wdrv", "step_p_mv", "mV", ("range", 8.0, 16.0))
    results = {"ss_1v8_0c": {"step_p_mv": 9.0}, "ss_cap_low": {"step_p_mv": 15.5}}
    assert ef.judge(row, results, [SS_HIGH, SS_LOW])[1] == "ss_cap_low"
    assert ef.judge(row, results, [SS_LOW, SS_HIGH])[1] == "ss_cap_low"
    results = {"ss_1v8_0c": {"step_p_mv": 15.5}, "ss_cap_low": {"step_p_mv": 9.0}}
    assert ef.judge(row, results, [SS_HIGH, SS_LOW])[1] == "ss_1v8_0c"
    assert ef.judge(row, results, [SS_LOW, SS_HIGH])[1] == "ss_1v8_0c"


def test_worst_of_a_minimum_in_both_orders():
    row = ef.Row("monitor", "sel_n", "", ("min", 4.0))
    for first, second in ((4.5, 7.0), (7.0, 4.5)):
        results = {"ss_1v8_0c": {"sel_n": first}, "ss_cap_low": {"sel_n": second}}
        expected = "ss_1v8_0c" if first < second else "ss_cap_low"
        assert ef.judge(row, results, [SS_HIGH, SS_LOW])[1] == expected
        assert ef.judge(row, results, [SS_LOW, SS_HIGH])[1] == expected


def test_budget_held_only_where_it_applies():
    row = ef.Row("replica", "fbb_speedup_pct", "%", ("min", 10.0), where=({"process": "ss", "vdd": 1.4, "temp": 0},))
    results = {"ss_1v8_0c": {"fbb_speedup_pct": 9.0}, "ss_cap_low": {"fbb_speedup_pct": 21.0}}
    cells, worst_cell, met, misses = ef.judge(row, results, [SS_HIGH, SS_LOW])
    assert (cells, worst_cell, met, misses) == (["9", "21"], "ss_cap_low", "yes", [])


def test_the_project_speed_up_budgets_at_the_crossings():
    rows = [row for row in ef.resolve() if row.figure == "fbb_speedup_pct"]
    results = {corner["name"]: {"fbb_speedup_pct": 9.0} for corner in CROSSINGS}
    results["ss_cap_low"] = {"fbb_speedup_pct": 9.5}
    everywhere, slow = (ef.judge(row, results, CROSSINGS) for row in rows)
    assert everywhere[2] == "yes"
    # the 10% budget holds at ss, 1.4 V and 0 C, which only ss_cap_low has
    assert slow[1:] == ("ss_cap_low", "no", [("ss_cap_low", 9.5)])


def test_failed_run_is_never_a_pass():
    results = {"ss_1v8_0c": {"lim_p_v": 0.44}, "ss_cap_low": ValueError("ngspice: singular matrix")}
    cells, _, met, _ = ef.judge(LIMIT, results, [SS_HIGH, SS_LOW])
    assert cells == ["0.44", "run failed"]
    assert met == "no, run failed"
    results = {"ss_1v8_0c": {"lim_p_v": 0.44}, "ss_cap_low": {"step_p_mv": 9.0}}
    cells, _, met, _ = ef.judge(LIMIT, results, [SS_HIGH, SS_LOW])
    assert cells == ["0.44", "not printed"]
    assert met == "no, not printed"


def test_failed_run_of_a_recorded_figure_is_shown():
    row = ef.Row("wdrv", "ref_p_v", "V", note="limit reference, idle")
    cells, _, met, _ = ef.judge(row, {"ss_1v8_0c": ValueError("no figure"), "ss_cap_low": {"ref_p_v": 0.42}},
                                [SS_HIGH, SS_LOW])
    assert cells == ["run failed", "0.42"]
    assert met == "no budget"


def test_table_lists_missing_bench_and_failed_run():
    results = {"wdrv": {"ss_1v8_0c": ValueError("no figure"), "ss_cap_low": {"lim_p_v": 0.44}}}
    body, misses, failed = ef.table(ef.resolve(), results, [SS_HIGH, SS_LOW], ["ref", "wdrv"], {"wdrv"})
    assert failed
    ref_row = next(line for line in body.splitlines() if line.startswith("| ref |"))
    assert "no bench" in ref_row and "no, the configuration has no such bench" in ref_row
    limit_row = next(line for line in body.splitlines() if line.startswith("| wdrv.lim_p_v"))
    assert "run failed" in limit_row and limit_row.endswith("no, run failed |")


def test_table_marks_a_bench_left_out_as_not_run():
    body, misses, failed = ef.table(ef.resolve(), {}, [SS_HIGH, SS_LOW], ["monitor"], {"monitor"})
    assert body.splitlines()[2] == "| monitor | | not run | not run | | no, not run |"
    assert not failed


def test_typical_budgets_give_way_at_the_crossings():
    rows = ef.resolve()
    results = {"replica": {corner["name"]: {"d0_ns": 5.0} for corner in CROSSINGS},
               "monitor": {corner["name"]: {"t_bal_ns": 25.0} for corner in CROSSINGS}}
    body, misses, failed = ef.table(rows, results, CROSSINGS, ["replica", "monitor"], {"replica", "monitor"})
    lines = body.splitlines()
    # 3 to 6 ns holds at tt, 1.8 V, 27 C alone, so the ss budget is the only row of D0 here
    delays = [line for line in lines if line.startswith("| replica.d0_ns")]
    assert len(delays) == 1 and delays[0].startswith("| replica.d0_ns (ns) | under 40 ns at ss |")
    balanced = next(line for line in lines if line.startswith("| monitor.t_bal_ns"))
    assert balanced.endswith("| 25 |  | not held here |")
    assert not misses and not failed


def test_document_says_how_it_was_made():
    record = ef.RECORDS["crossings"]
    text = ef.document(record, "| table |", [("wdrv.lim_p_v (V)", "ss_cap_low", 0.49, "0.4 to 0.48 V")],
                       {"wdrv": {"ss_cap_low": ValueError("timed out")}}, [SS_LOW])
    assert text.startswith("# Crossings\n")
    assert "Generated by tools/early_figures.py (`make crossings`)" in text
    assert "`signoff sim tools/crossings.toml`" in text
    assert "| ss_cap_low | ss, 1.4 V, 0 C, res and cap low |" in text
    assert "- wdrv.lim_p_v (V) at ss_cap_low: 0.49 against 0.4 to 0.48 V" in text
    assert "- wdrv at ss_cap_low: timed out" in text


def test_early_document_names_its_own_target():
    text = ef.document(ef.RECORDS["early"], "| table |", [], {}, ef.own_corners("signoff/corners.toml"))
    assert text.startswith("# Early block figures\n")
    assert "(`make early`)" in text and "`signoff sim signoff/krebb.toml`" in text
    assert "| ss | ss, 1.4 V, 0 C, res and cap high |" in text
    assert "Budgets missed" not in text and "Runs that failed" not in text
