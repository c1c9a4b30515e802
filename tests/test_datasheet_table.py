import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LOCK_ERROR = {"name": "lock_error", "figure": "loop.lock_err_pct", "min": -3, "max": 3, "unit": "%",
              "about": "Lock error"}
STEP = {"name": "pump_step_p_mismatch", "figure": "wdrv.step_p_mv", "min": 8, "max": 16, "unit": "mV",
        "about": "Coarse step"}


def test_values_by_corner():
    values = datasheet_table.read_values(CASES / "values_small.csv")
    assert datasheet_table.at_corner(values, "lock_error", "ss") == [-1.25]
    assert datasheet_table.at_corner(values, "lock_error", "ff") == []
    assert sorted(datasheet_table.at_corner(values, "balance_mismatch", "tt")) == [-3.5, 4.25]


def test_span_in_either_order():
    assert datasheet_table.cell_text([12.0, 9.0]) == "9 to 12"
    assert datasheet_table.cell_text([9.0, 12.0]) == "9 to 12"
    assert datasheet_table.cell_text([-1.25]) == "-1.25"


def test_repeats_shown_once():
    values = datasheet_table.read_values(CASES / "values_small.csv")
    assert datasheet_table.cell_text(datasheet_table.at_corner(values, "pwell_range", "tt")) == "0.4551"


def test_table_places_values_by_corner_and_netlist():
    drawn = datasheet_table.read_values(CASES / "values_small.csv")
    schematic = {"lock_error": {"tt": [0.25]}}
    model = {"lock_error": {"ss": [-0.75], "fs": [datasheet_table.UNLOCKED]}}
    lines = datasheet_table.table([LOCK_ERROR, STEP], drawn, schematic, model)
    assert lines[2] == "| Lock error | -3 to 3 % | extracted | 0.5 | -1.25 |  |  |  |"
    assert lines[3] == "|  | -3 to 3 % | schematic | 0.25 |  |  |  |  |"
    assert lines[4] == "|  | -3 to 3 % | model |  | -0.75 |  |  | no lock |"
    assert lines[5] == "| Coarse step | 8 to 16 mV | schematic | 9 to 12 |  |  |  |  |"


def test_row_without_values_says_so():
    lines = datasheet_table.table([STEP], {}, {}, {})
    assert "not run" in lines[2]


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="about one"):
        datasheet_table.read_values(CASES / "values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_not_a_values_table_fails():
    with pytest.raises(ValueError, match="not a values table"):
        datasheet_table.read_values(CASES / "loop_cycles_short.txt")


def test_splice_replaces_between_markers():
    document = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    assert datasheet_table.splice(document, ["new"]) == f"head\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\ntail\n"


def test_splice_needs_markers_in_order():
    with pytest.raises(ValueError):
        datasheet_table.splice(f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n", ["new"])
    with pytest.raises(ValueError):
        datasheet_table.splice("no markers", ["new"])


def write_model_logs(folder, figures_at):
    for corner in datasheet_table.CORNERS:
        (folder / corner).mkdir(parents=True)
        text = figures_at.get(corner, "model_locked = 1\nmodel_lock_err_pct = 0.5\n"
                                      "model_mon_diff_pct = -1\nmodel_settle_us = 3\n")
        (folder / corner / "command.log").write_text(text)


def test_model_figures_by_corner(tmp_path):
    write_model_logs(tmp_path, {"ss": "model_locked = 1\nmodel_lock_err_pct = -0.25\n"
                                      "model_mon_diff_pct = 2\nmodel_settle_us = 7.5\n",
                                "fs": "model_locked = 0\n"})
    values = datasheet_table.model_values(tmp_path)
    assert values["settle"]["ss"] == [7.5]
    assert values["settle"]["tt"] == [3.0]
    assert values["lock_error"]["ss"] == [-0.25]
    assert values["monitor_balance"]["tt"] == [-1.0]
    assert values["lock_error"]["fs"] == [datasheet_table.UNLOCKED]


def test_model_locked_without_its_figure_fails(tmp_path):
    write_model_logs(tmp_path, {"ff": "model_locked = 1\nmodel_lock_err_pct = 0.5\n"})
    with pytest.raises(ValueError, match="no figure"):
        datasheet_table.model_values(tmp_path)


def test_model_log_missing_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_table.model_values(tmp_path)


def test_logic_rows_name_what_ran():
    spec = {"name": "ctrl_routing", "figure": "ctrl_flow.route_violations", "max": 0, "about": "Routing"}
    lines = datasheet_table.table([spec], {"ctrl_routing": {"tt": [0.0]}}, {}, {})
    assert lines[2] == "| Routing | at most 0 | routed | 0 |  |  |  |  |"


def test_restart_row_is_extracted_only():
    row = {"name": "restart_locks", "figure": "restart.locked", "min": 1, "about": "Locks again"}
    drawn = {"restart_locks": {"tt": [1.0], "ss": [0.0]}}
    schematic = {"restart_locks": {"tt": [0.0]}}
    lines = datasheet_table.table([row], drawn, schematic, {})
    assert lines[2:] == ["| Locks again | at least 1 | extracted | 1 | 0 |  |  |  |"]
