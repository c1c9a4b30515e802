import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import early_figures as ef  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BUDGETS = "tests/cases/budgets.toml"
CORNERS = ef.own_corners("signoff/corners.toml")


def resolved(bench, figure):
    return [row for row in ef.resolve() if (row.bench, row.figure) == (bench, figure)]


def five(values):
    return {corner["name"]: values.get(corner["name"], {}) for corner in CORNERS}


# Run logs

def test_parse_known_log():
    figures = ef.parse_run_log((CASES / "run_log_replica_ss.txt").read_text())
    assert figures["d0_ns"] == pytest.approx(10.47)
    assert figures["fbb_speedup_pct"] == pytest.approx(21.1)
    # a measure line with more fields is not a figure
    assert "dfbb" not in figures


def test_parse_known_reference_and_bias_logs():
    ref = ef.parse_run_log((CASES / "run_log_ref_tt.txt").read_text())
    assert ref["iout_na"] == pytest.approx(67.4293, rel=1e-6)
    assert ref["supply_pct"] == pytest.approx(1.75136, rel=1e-6)
    assert ref["start_us"] == pytest.approx(1.45792, rel=1e-6)
    assert "idrv_avg" not in ref
    bias = ef.parse_run_log((CASES / "run_log_bias_tt.txt").read_text())
    assert bias["shift_mv"] == pytest.approx(1.00263, rel=1e-6)
    assert bias["imon_na"] == pytest.approx(269.597, rel=1e-6)
    assert bias["kick_vbp1_mv"] == pytest.approx(38.9524, rel=1e-6)
    # the measure printed three times, once for each bias; the last counts
    assert bias["last"] == pytest.approx(1.482160e-05)


def test_parse_last_value_counts():
    figures = ef.parse_run_log("sel_n = 3.0\nsel_n = 4.5\n")
    assert figures["sel_n"] == pytest.approx(4.5)


def test_parse_garbled_value_fails():
    with pytest.raises(ValueError):
        ef.parse_run_log("d0_ns = abc\n")
    with pytest.raises(ValueError):
        ef.parse_run_log("d0_ns = nan\n")
    with pytest.raises(ValueError, match="start_us"):
        ef.parse_run_log((CASES / "run_log_ref_garbled.txt").read_text())


def test_parse_empty_log_fails():
    with pytest.raises(ValueError):
        ef.parse_run_log("Circuit: run at ss\nNo. of Data Rows : 100\n")
    with pytest.raises(ValueError, match="no figure"):
        ef.parse_run_log((CASES / "run_log_monitor_no_figure.txt").read_text())


def test_sim_output_done_and_failed():
    ef.check_sim_output("replica ss: d0_ns=10.47, fbb_speedup_pct=21.1\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("replica ss: ngspice: Error: singular matrix\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("replica tt: d0_ns=4.47\n", "replica", "ss")
    with pytest.raises(ValueError):
        ef.check_sim_output("", "replica", "ss")


def test_sim_output_with_many_figures_and_a_failed_measure_is_done():
    words = ", ".join(f"f{n}=1.5" for n in range(30))
    ef.check_sim_output(f"bias tt: edge=none, {words} and 4 more\nrow bias_settle, missed\n", "bias", "tt")


def test_sim_output_of_every_fault_fails():
    faults = ["the measure edge found nothing, and other figures rest on it; see build/x/run.log",
              "the deck ran no analysis; see build/x/run.log",
              "the deck ran at 27 C, not 0 C: take out its own temperature (a row can say at = {temp = 27})",
              "no line 'name = number' was printed"]
    for fault in faults:
        with pytest.raises(ValueError, match="monitor at ss"):
            ef.check_sim_output(f"monitor ss: {fault}\n", "monitor", "ss")


def test_sim_output_for_a_missing_bench_fails():
    with pytest.raises(ValueError, match="no bench ref"):
        ef.check_sim_output("SIGNOFF ERROR: there is no bench ref; there are: loop, replica\n", "ref", "tt")


def fake_signoff(monkeypatch, stdout, log=None):
    def run(command, **options):
        if log is not None:
            folder = Path(options["cwd"]) / command[command.index("--out") + 1] / "spec" / command[3] / command[5]
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(log)
        return subprocess.CompletedProcess(command, 0, stdout, "")

    monkeypatch.setattr(ef.subprocess, "run", run)


def test_run_reads_the_log_of_a_done_run(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "ref tt: iout_na=67.429\n", (CASES / "run_log_ref_tt.txt").read_text())
    figures = ef.run_corner("signoff/krebb.toml", "ref", "tt", Path("runs/ref/tt"), tmp_path)
    assert figures["iout_na"] == pytest.approx(67.4293, rel=1e-6)


def test_run_without_its_log_or_with_a_fault_is_an_error(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "ref tt: iout_na=67.429\n")
    assert isinstance(ef.run_corner("signoff/krebb.toml", "ref", "tt", Path("runs/ref/tt"), tmp_path), OSError)
    fake_signoff(monkeypatch, "ref tt: ngspice: timestep too small\n", (CASES / "run_log_ref_tt.txt").read_text())
    result = ef.run_corner("signoff/krebb.toml", "ref", "tt", Path("runs/ref/tt"), tmp_path)
    assert isinstance(result, ValueError) and "timestep" in str(result)


def test_run_without_signoff_is_an_error(monkeypatch, tmp_path):
    def missing(command, **options):
        raise FileNotFoundError("signoff")

    monkeypatch.setattr(ef.subprocess, "run", missing)
    assert isinstance(ef.run_corner("signoff/krebb.toml", "ref", "tt", Path("runs"), tmp_path), OSError)


# Checks

def test_meets_sides():
    assert ef.meets(10.0, ("min", 8.0))
    assert not ef.meets(7.9, ("min", 8.0))
    assert ef.meets(300.0, ("max", 400.0))
    assert not ef.meets(401.0, ("max", 400.0))
    assert ef.meets(0.44, ("range", 0.40, 0.48))
    assert not ef.meets(0.39, ("range", 0.40, 0.48))
    assert not ef.meets(0.49, ("range", 0.40, 0.48))


def test_negative_value_under_a_lone_maximum_is_missed():
    assert not ef.meets(-1.0, ("max", 400.0))
    assert not ef.meets(-1.0, ("max", 0.0))
    assert ef.meets(0.0, ("max", 1.0))
    assert ef.meets(-12.0, ("max", -10.0))


def test_worst_picks_failing_side_in_both_orders():
    assert ef.worst({"tt": 12.0, "ss": 9.0}, ("min", 8.0)) == "ss"
    assert ef.worst({"ss": 9.0, "tt": 12.0}, ("min", 8.0)) == "ss"
    assert ef.worst({"tt": 30.0, "ss": 350.0}, ("max", 400.0)) == "ss"
    assert ef.worst({"ss": 350.0, "tt": 30.0}, ("max", 400.0)) == "ss"
    assert ef.worst({"tt": 12.0, "ff": 15.5}, ("range", 8.0, 16.0)) == "ff"
    assert ef.worst({"ff": 15.5, "tt": 12.0}, ("range", 8.0, 16.0)) == "ff"


def test_worst_of_an_off_centre_range_in_both_orders():
    # 0.05 V lies 0.15 V from the middle of 0 to 0.40 V, 0.33 V only 0.13 V
    assert ef.worst({"sf": 0.05, "fs": 0.33}, ("range", 0.0, 0.40)) == "sf"
    assert ef.worst({"fs": 0.33, "sf": 0.05}, ("range", 0.0, 0.40)) == "sf"
    assert ef.worst({"sf": -0.01, "fs": 0.43}, ("range", 0.0, 0.40)) == "fs"
    assert ef.worst({"fs": 0.43, "sf": -0.01}, ("range", 0.0, 0.40)) == "fs"
    assert ef.worst({"sf": -0.05, "fs": 0.42}, ("range", 0.0, 0.40)) == "sf"
    assert ef.worst({"fs": 0.42, "sf": -0.05}, ("range", 0.0, 0.40)) == "sf"


def test_worst_puts_a_negative_miss_before_a_pass_in_both_orders():
    assert ef.worst({"tt": 300.0, "ss": -1.0}, ("max", 400.0)) == "ss"
    assert ef.worst({"ss": -1.0, "tt": 300.0}, ("max", 400.0)) == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        ef.worst({}, ("min", 1.0))


# Budgets

def test_project_budgets_come_from_the_sign_off_rows():
    assert [(row.check, row.unit) for row in resolved("bias", "imon_na")] == [(("range", 216.0, 324.0), "nA")]
    assert [row.check for row in resolved("ref", "iout_na")] == [("range", 46.0, 92.0)]
    assert [row.check for row in resolved("monitor", "flip_vpw_v")] == [("range", 0.0, 0.40)]
    assert [row.check for row in resolved("monitor", "tn0_ns")] == [("max", 400.0)]
    assert [row.where for row in resolved("monitor", "t_bal_ns")] == [({"process": "tt", "vdd": 1.8, "temp": 27},)]
    speedups = resolved("replica", "fbb_speedup_pct")
    assert [(row.check, row.where) for row in speedups] == [
        (("min", 8.0), None), (("min", 10.0), ({"process": "ss", "vdd": 1.4, "temp": 0},))]


def test_every_own_row_on_a_recorded_bench_is_in_the_table():
    data = tomllib.loads((ROOT / "signoff/krebb.toml").read_text())
    figures = {spec["figure"] for spec in data["spec"] if spec["figure"].split(".")[0] in ef.BENCHES}
    assert figures <= {f"{row.bench}.{row.figure}" for row in ef.FIGURES if row.spec}


def test_every_figure_in_the_table_is_printed_by_its_bench():
    files = ef.chain("signoff/krebb.toml")
    decks = {bench["name"]: bench.get("deck") for data in files for bench in data.get("bench", [])}
    for row in ef.FIGURES:
        deck = (ROOT / decks[row.bench]).read_text()
        assert re.search(rf'(?m)^\s*echo "{row.figure} = ', deck), f"{row.bench} prints no {row.figure}"


def test_budget_look_up_in_a_small_configuration():
    rows = ef.resolve([ef.Row("monitor", "t_bal_ns", spec="line_delay"),
                       ef.Row("replica", "fbb_speedup_pct", spec="speedup"),
                       ef.Row("monitor", "tn0_ns", spec="unbiased"),
                       ef.Row("replica", "d0_ns", "ns", ("max", 40.0), where=("ss", {"process": "ff"}))], BUDGETS)
    assert [(row.unit, row.check) for row in rows] == [
        ("ns", ("range", 10.0, 40.0)), ("%", ("min", 10.0)), ("ns", ("max", 400.0)), ("ns", ("max", 40.0))]
    assert rows[0].where == ({"process": "tt", "vdd": 1.8, "temp": 27},)
    assert rows[1].where == ({"process": "ss", "vdd": 1.4, "temp": 0},)
    assert rows[2].where is None
    assert rows[3].where == ({"process": "ss", "vdd": 1.4, "temp": 0}, {"process": "ff"})
    assert ef.budget_text(rows[0]) == "10 to 40 ns at tt, 1.8 V, 27 C"
    assert ef.budget_text(rows[1]) == "10% or more at ss, 1.4 V, 0 C"
    assert ef.budget_text(rows[2]) == "under 400 ns"
    assert ef.budget_text(rows[3]) == "under 40 ns at ss, 1.4 V, 0 C or ff"


@pytest.mark.parametrize("row, message", [
    (ef.Row("monitor", "t_bal_ns", spec="no_such_row"), "no row no_such_row"),
    (ef.Row("monitor", "tp0_ns", spec="line_delay"), "judges monitor.t_bal_ns"),
    (ef.Row("monitor", "tp0_ns", spec="hot"), "no corner ff"),
    (ef.Row("balance", "err_pct", spec="sampled"), "samples"),
    (ef.Row("ctrl_flow", "power_uw", spec="unlimited"), "no limit"),
    (ef.Row("replica", "d0_ns", "ns", ("max", 40.0), where=("ff",)), "no corner ff"),
])
def test_budget_that_cannot_be_looked_up_fails(row, message):
    with pytest.raises(ValueError, match=message):
        ef.resolve([row], BUDGETS)


def test_budgets_without_their_configuration_fail():
    with pytest.raises(OSError):
        ef.resolve(config="tests/cases/no_such_file.toml")
    with pytest.raises(tomllib.TOMLDecodeError):
        ef.resolve(config="tests/cases/crossings_garbled.toml")


# The early record

def test_the_early_corners_are_the_five():
    assert [corner["name"] for corner in CORNERS] == ["tt", "ss", "ff", "sf", "fs"]
    assert {ef.RECORDS["early"].corners, ef.RECORDS["early"].config} == {"signoff/corners.toml", "signoff/krebb.toml"}


def test_typical_budget_is_held_at_typical_alone():
    row = resolved("monitor", "t_bal_ns")[0]
    results = five({"tt": {"t_bal_ns": 24.0}, "ss": {"t_bal_ns": 80.0}, "ff": {"t_bal_ns": 9.0},
                    "sf": {"t_bal_ns": 30.0}, "fs": {"t_bal_ns": 20.0}})
    cells, worst_cell, met, misses = ef.judge(row, results, CORNERS)
    assert cells == ["24", "80", "9", "30", "20"]
    assert (worst_cell, met, misses) == ("tt", "yes", [])
    results["tt"] = {"t_bal_ns": 48.0}
    assert ef.judge(row, results, CORNERS)[2:] == ("no", [("tt", 48.0)])


def test_reference_current_off_by_a_factor_of_two_or_in_sign_is_missed():
    row = resolved("ref", "iout_na")[0]
    known = ef.parse_run_log((CASES / "run_log_ref_tt.txt").read_text())
    results = five({name: {"iout_na": 60.0} for name in ("tt", "ss", "ff", "sf", "fs")})
    results["tt"] = known
    assert ef.judge(row, results, CORNERS)[2] == "yes"
    for wrong in (2 * known["iout_na"], known["iout_na"] / 2, -known["iout_na"]):
        results["ff"] = {"iout_na": wrong}
        cells, worst_cell, met, misses = ef.judge(row, results, CORNERS)
        assert (worst_cell, met, misses) == ("ff", "no", [("ff", wrong)])
        assert cells[2].endswith("(missed)")


def test_line_delay_with_its_sign_swapped_is_missed():
    row = resolved("monitor", "tn0_ns")[0]
    results = five({name: {"tn0_ns": 150.0} for name in ("tt", "ss", "ff", "sf", "fs")})
    results["ss"] = {"tn0_ns": -350.0}
    assert ef.judge(row, results, CORNERS)[1:] == ("ss", "no", [("ss", -350.0)])


def test_supply_shift_not_printed_is_never_met():
    rows = [row for row in ef.resolve() if row.bench == "bias"]
    known = ef.parse_run_log((CASES / "run_log_bias_tt.txt").read_text())
    no_flip = ef.parse_run_log((CASES / "run_log_bias_no_flip.txt").read_text())
    assert "shift_mv" not in no_flip
    body, misses, failed = ef.table(rows, {"bias": five({"tt": no_flip, "ss": known})}, CORNERS, ["bias"], {"bias"})
    shift = next(line for line in body.splitlines() if line.startswith("| bias.shift_mv"))
    assert shift.endswith("| no, not printed |")
    assert "| not printed | 1.003 |" in shift
    body, misses, failed = ef.table(rows, {"bias": five({"tt": known})}, CORNERS, ["bias"], {"bias"})
    shift = next(line for line in body.splitlines() if line.startswith("| bias.shift_mv"))
    assert shift.endswith("| tt | yes |")
    settle = next(line for line in body.splitlines() if line.startswith("| bias.settle_us"))
    assert "5.198 (missed)" in settle
    assert ("bias.settle_us (us)", "tt", 5.19814, "under 1 us") in misses
    assert not failed


def test_early_table_shows_both_replica_delay_budgets():
    rows = [row for row in ef.resolve() if row.bench == "replica"]
    results = {"replica": five({"tt": {"d0_ns": 4.4}, "ss": {"d0_ns": 10.5}, "ff": {"d0_ns": 2.5},
                                "sf": {"d0_ns": 5.0}, "fs": {"d0_ns": 5.0}})}
    body, misses, failed = ef.table(rows, results, CORNERS, ["replica"], {"replica"})
    delays = [line for line in body.splitlines() if line.startswith("| replica.d0_ns")]
    assert len(delays) == 2
    assert delays[0].startswith("| replica.d0_ns (ns) | 3 to 6 ns at tt, 1.8 V, 27 C | 4.4 | 10.5 | 2.5 | 5 | 5 |")
    assert delays[0].endswith("| tt | yes |")
    assert delays[1].endswith("| ss | yes |")


def test_command_line_refuses_an_unknown_record_or_bench():
    with pytest.raises(SystemExit):
        ef.main(["late"])
    with pytest.raises(SystemExit):
        ef.main(["early", "--benches", "loop"])
    with pytest.raises(SystemExit):
        ef.main(["crossings", "--workers", "4"])


def test_known_monitor_log_meets_its_budgets_and_a_swapped_well_sign_does_not():
    rows = [row for row in ef.resolve() if row.bench == "monitor"]
    known = ef.parse_run_log((CASES / "run_log_monitor_tt.txt").read_text())
    assert (known["flip_vpw_v"], known["flip_vnw_v"], known["pn_mv"]) == (0.243577, 0.263495, 10.4794)
    everywhere = {corner["name"]: known for corner in CORNERS}
    body, misses, failed = ef.table(rows, {"monitor": everywhere}, CORNERS, ["monitor"], {"monitor"})
    lines = {line.split(" | ")[0][2:]: line for line in body.splitlines()[2:]}
    assert all(line.endswith("| tt | yes |") for name, line in lines.items() if "pn_mv" not in name)
    assert lines["monitor.pn_mv (mV)"].endswith("| 10.48 | 10.48 | 10.48 | 10.48 | 10.48 |  | no budget |")
    swapped = dict(known, flip_vpw_v=-known["flip_vpw_v"], flip_vnw_v=2 * known["flip_vnw_v"])
    body, misses, failed = ef.table(rows, {"monitor": dict(everywhere, ff=swapped)}, CORNERS, ["monitor"], {"monitor"})
    assert [(name, corner) for name, corner, *_ in misses] == [("monitor.flip_vpw_v (V)", "ff"),
                                                             ("monitor.flip_vnw_v (V)", "ff")]


def test_monitor_without_a_flip_point_is_never_met():
    rows = [row for row in ef.resolve() if row.bench == "monitor"]
    no_flip = ef.parse_run_log((CASES / "run_log_monitor_no_flip.txt").read_text())
    body, misses, failed = ef.table(rows, {"monitor": five({"sf": no_flip})}, CORNERS, ["monitor"], {"monitor"})
    flip = next(line for line in body.splitlines() if line.startswith("| monitor.flip_vpw_v"))
    assert "| not printed |" in flip and flip.endswith("| no, not printed |")
    selectivity = next(line for line in body.splitlines() if line.startswith("| monitor.sel_n"))
    assert selectivity.endswith("| sf | no, not printed |")


def test_main_runs_every_bench_at_every_corner_and_writes_the_record(monkeypatch, tmp_path):
    calls = []

    def run(config, bench, corner, out):
        calls.append((config, bench, corner, out))
        if bench == "ref" and corner == "ss":
            return ValueError("ngspice: timestep too small")
        return ef.parse_run_log((CASES / f"run_log_{bench}_tt.txt").read_text())

    monkeypatch.setattr(ef, "run_corner", run)
    output = tmp_path / "early.md"
    assert ef.main(["early", "--benches", "ref", "bias", "--output", str(output)]) == 1
    assert sorted(calls) == sorted(("signoff/krebb.toml", bench, corner, Path("build/signoff/early") / bench / corner)
                                   for bench in ("ref", "bias") for corner in ("tt", "ss", "ff", "sf", "fs"))
    text = output.read_text()
    assert "| replica | | not run |" in text
    assert "- ref at ss: ngspice: timestep too small" in text
    assert "- bias.settle_us (us) at tt: 5.198 against under 1 us" in text
    power = next(line for line in text.splitlines() if line.startswith("| ref.ref_power_uw"))
    assert power.endswith("| 1.147 | run failed | 1.147 | 1.147 | 1.147 | tt | yes |")
