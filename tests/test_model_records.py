import dataclasses
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import model_records as records  # noqa: E402
from model.blocks import TemperatureSet  # noqa: E402
from model.loop import Cycle, Run, Stimulus, simulate  # noqa: E402
from model.record_bench import from_data, load, to_data  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STRAIGHT = CASES / "model_curves_straight.json"


# Straight curves: ln D/D0 = -0.12 x - 0.16 y and lines level at x = y - 0.02, so the loop
# locks at x = 0.2096, y = 0.2296 with the capture edge at 0.94 D0.

def lock_point():
    y = (-math.log(0.94) - 0.12 * -0.02) / 0.28
    return y - 0.02, y


def straight():
    return load(STRAIGHT)


# Curves file

def test_curves_file_locks_at_the_known_point():
    blocks, stimulus, points = straight()
    assert len(points) == 6
    assert stimulus.capture_ps == pytest.approx(0.94 * 4000.0)
    run = simulate(blocks, stimulus)
    x, y = lock_point()
    assert run.locked
    assert run.mean_wells()[0] == pytest.approx(x, abs=0.004)
    assert run.mean_wells()[1] == pytest.approx(y, abs=0.004)


def test_curves_round_trip():
    blocks, stimulus, points = straight()
    again = from_data(json.loads(json.dumps(to_data(blocks, stimulus, points))))
    assert again == (blocks, stimulus, points)


@pytest.mark.parametrize("name", ["model_curves_garbled.json", "model_curves_no_pump_leg.json"])
def test_broken_curves_fail(name):
    with pytest.raises(ValueError):
        load(CASES / name)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(OSError):
        load(tmp_path / "curves.json")
    with pytest.raises(ValueError):
        records.find_curves(tmp_path)


def test_curves_of_another_format_fail():
    data = json.loads(STRAIGHT.read_text())
    data["format"] = 2
    with pytest.raises(ValueError):
        from_data(data)


def test_find_curves_wants_exactly_one(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "model_curves" / corner
        folder.mkdir(parents=True)
        shutil.copy(STRAIGHT, folder / "curves.json")
    with pytest.raises(ValueError):
        records.find_curves(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "model_curves" / "ss")
    assert records.find_curves(tmp_path).parent.name == "tt"


def test_run_names_and_commands():
    assert records.CurvesRun("tt").name == "tt"
    run = records.CurvesRun("tt", 70.0)
    assert run.name == "tt_70C"
    assert run.command("out")[-2:] == ["--at", "temp=70"]
    assert "--at" not in records.CurvesRun("ss").command("out")


# Budget

def test_budget_flags_each_term_by_its_size():
    terms = {"offset": -0.9, "dither": 0.39, "interaction": 0.51, "mismatch": -0.7, "leakage": 0.7}
    rows = {row[0]: row for row in records.judge_budget(terms, 1.2)}
    assert rows["offset"][3] and not rows["dither"][3] and rows["interaction"][3]
    # opposite signs must not cancel in the margin
    assert rows["margin"][1] == pytest.approx(1.4)
    assert rows["margin"][3]
    assert rows["sum"][1] == pytest.approx(3.2)
    assert rows["sum"][3]
    assert not rows["full"][3]
    assert records.judge_budget(terms, -3.1)[-1][3]


def test_budget_without_figures_is_not_a_pass():
    rows = {row[0]: row for row in records.judge_budget({"offset": 0.1}, None)}
    assert rows["dither"][1] is None
    assert rows["sum"][1] is None


def test_worst_corner_in_both_orders():
    assert records.worst_corner({"tt": 0.2, "ss": -0.5}) == "ss"
    assert records.worst_corner({"tt": -0.5, "ss": 0.2}) == "tt"
    assert records.worst_corner({"tt": None, "ss": 0.1}) == "ss"
    assert records.worst_corner({"tt": None}) is None


def test_budget_document_lists_what_is_over_and_what_failed():
    terms = {"offset": 0.95, "dither": 0.1, "interaction": 0.1, "mismatch": 0.0, "leakage": 0.0}
    results = {
        "tt": {"terms": terms, "lock_pct": 1.0, "locked": 1, "error": None, "wells": (0.2, 0.2),
               "swing_pct": 0.1, "d0_ps": 4000.0, "capture_ps": 3760.0, "offset_ps": 3.0},
        "ss": ValueError("the curves run failed"),
    }
    text, failed = records.budget_document(results, "runs", ["tt", "ss"], "make model-budget")
    assert failed
    assert "+0.950 (over)" in text
    assert "at tt: +0.950% against 0.8%" in text
    assert "ss: the curves run failed" in text


def test_budget_of_the_straight_curves():
    blocks, stimulus, _ = straight()
    blocks = dataclasses.replace(blocks, replica_offset_ps=20.0)
    result = records.corner_budget(blocks, stimulus)
    # 20 ps late on 3760 ps is +0.53%
    assert result["terms"]["offset"] == pytest.approx(100 * 20.0 / 3760.0, abs=0.15)
    assert result["lock_pct"] == pytest.approx(100 * 20.0 / 3760.0, abs=0.2)


# Temperature

def test_ramp_profile():
    temperature, stop = records.ramp_profile(0.0, 70.0, 10.0, 100.0, 20.0)
    assert temperature(5.0) == 0.0
    assert temperature(60.0) == pytest.approx(35.0)
    assert temperature(115.0) == 70.0
    assert temperature(180.0) == pytest.approx(35.0)
    assert stop == pytest.approx(10.0 + 100.0 + 20.0 + 100.0 + 20.0)
    with pytest.raises(ValueError):
        records.ramp_profile(0.0, 70.0, 10.0, 0.0, 20.0)


def test_balance_sign_and_scale():
    assert records.balance_pct(21.0, 19.0) == pytest.approx(10.0)
    assert records.balance_pct(19.0, 21.0) == pytest.approx(-10.0)


def make_run(locks, start_us=1.0):
    stimulus = Stimulus(capture_ps=1000.0, en_us=0.5, window_us=(start_us, 10.0), stop_us=10.0)
    cycles = [Cycle(start_us + 0.1 * k, 0.2, 0.2, 10.0 * (k % 3 - 1), lock) for k, lock in enumerate(locks)]
    return Run(stimulus, cycles, [(start_us, 21.0, 19.0), (start_us + 1.0, 19.5, 20.5)])


def test_ramp_figures_find_the_first_loss():
    run = make_run([1] * 5 + [0, 0] + [1] * 5)
    figures = records.ramp_figures(run, 1.0, 1000.0, lambda t: 10.0 * t)
    assert not figures["holds"]
    assert figures["lost_us"] == pytest.approx(1.5)
    assert figures["lost_c"] == pytest.approx(15.0)
    assert figures["lost_cycles"] == 2
    assert abs(figures["error_max_pct"]) == pytest.approx(1.0)
    assert figures["balance_max_pct"] == pytest.approx(10.0)
    assert figures["balance_min_pct"] == pytest.approx(-5.0, abs=0.01)


def test_ramp_figures_need_a_locked_start():
    assert records.ramp_figures(make_run([1] * 6), 1.0, 1000.0, lambda t: 0.0)["holds"]
    with pytest.raises(ValueError):
        records.ramp_figures(make_run([0] + [1] * 5), 1.0, 1000.0, lambda t: 0.0)
    with pytest.raises(ValueError):
        records.ramp_figures(make_run([1] * 6), 50.0, 1000.0, lambda t: 0.0)


def test_search_brackets_the_slowest_breaking_ramp():
    calls = []

    def breaks(ramp_us):
        calls.append(ramp_us)
        return ramp_us < 123.0

    breaking, holding = records.slowest_breaking(breaks, 1000.0, 10.0, steps=10)
    assert breaking < 123.0 <= holding
    assert holding / breaking < 1.01
    assert len(calls) == 10
    with pytest.raises(ValueError):
        records.slowest_breaking(breaks, 10.0, 1000.0)


def test_limit_text_in_both_orders():
    limits = {"p": 0.45, "n": 0.46}
    assert records.limit_text(0.445, 0.30, limits) == "VPW"
    assert records.limit_text(0.30, 0.455, limits) == "VNW"
    assert records.limit_text(0.30, 0.30, limits) == ""


def warm(blocks, d0_ps):
    replica = dataclasses.replace(blocks.replica, d0_ps=d0_ps)
    return dataclasses.replace(blocks, temp_c=70.0, replica=replica)


def test_fast_ramp_breaks_and_slow_ramp_holds():
    blocks, stimulus, _ = straight()
    cold = dataclasses.replace(blocks, temp_c=0.0)
    # 4% slower hot moves the lock point by 0.14 V on both wells
    curves = TemperatureSet([cold, warm(blocks, 4160.0)])
    stimulus = records.fixed_capture(stimulus, curves, 0.0)
    statics = [records.static_lock(curves, stimulus, temp) for temp in (0.0, 70.0)]
    assert statics[1]["vpw"] - statics[0]["vpw"] == pytest.approx(0.14 / 1.0, abs=0.02)

    fast, temperature = records.run_ramp(curves, stimulus, 3.0)
    assert not records.ramp_figures(fast, records.SETTLE_US, stimulus.capture_ps, temperature)["holds"]
    slow, temperature = records.run_ramp(curves, stimulus, 300.0)
    figures = records.ramp_figures(slow, records.SETTLE_US, stimulus.capture_ps, temperature)
    assert figures["holds"]
    lag_p, lag_n = records.well_lag(slow, records.SETTLE_US, temperature, statics)
    assert lag_p < 15.0 and lag_n < 15.0


def test_capture_sweep_hits_the_limit_early():
    blocks, stimulus, _ = straight()
    rows = {row["ratio"]: row for row in records.capture_sweep(blocks, stimulus, [0.80, 0.94])}
    assert rows[0.94]["locked"]
    assert abs(rows[0.94]["error_pct"]) < 0.2
    # 20% of speed-up asks 0.80 V of the straight curves, past both limits
    assert not rows[0.80]["locked"]
    assert rows[0.80]["at_limit"] == "VPW and VNW"


# Noise

def test_noisy_arbiter_is_seeded_and_sized():
    blocks, _, _ = straight()
    draws = [records.NoisyArbiter(blocks, 5.0, seed=3).replica_offset_ps for _ in range(1)]
    noisy = records.NoisyArbiter(blocks, 5.0, seed=3)
    samples = np.array([noisy.replica_offset_ps for _ in range(4000)])
    assert samples[0] == draws[0]
    assert samples.std() == pytest.approx(5.0, rel=0.05)
    assert abs(samples.mean()) < 0.3
    assert noisy.limit_v == blocks.limit_v


def test_rms_known_answer():
    assert records.rms([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.0)
    assert records.rms([3.0, 5.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        records.rms([1.0])


def test_decision_noise_widens_the_locked_delay():
    blocks, stimulus, _ = straight()
    noise = records.locked_delay_noise(blocks, stimulus, 8.0, window_us=(20.0, 40.0))
    assert noise["decision_ps"] > noise["dither_ps"]
    assert noise["total_ps"] == pytest.approx(math.hypot(noise["decision_ps"], 8.0))


def test_jitter_from_the_noise_log():
    assert records.read_jitter(CASES / "noise_log_tt.txt") == pytest.approx(3.127)
    with pytest.raises(ValueError):
        records.read_jitter(CASES / "noise_log_no_jitter.txt")
    with pytest.raises(ValueError):
        records.read_jitter(CASES / "noise_log_garbled.txt")
    with pytest.raises(OSError):
        records.read_jitter(CASES / "noise_log_missing.txt")


# Datasheet

def test_transistor_points_take_each_corner_temperature():
    points = records.transistor_points(CASES / "loop_runs")
    assert points["ss"][0] == 0
    assert points["ff"][0] == 70
    assert points["tt"][0] == 27
    with pytest.raises(ValueError):
        records.transistor_points(CASES)


def test_ramp_phase():
    start, hold = records.SETTLE_US, records.HOLD_US
    assert records.ramp_phase(start - 1.0, 100.0) == "before the ramp"
    assert records.ramp_phase(start + 50.0, 100.0) == "rising"
    assert records.ramp_phase(start + 100.0 + hold / 2, 100.0) == "hot hold"
    assert records.ramp_phase(start + 150.0 + hold, 100.0) == "falling"
    assert records.ramp_phase(start + 200.0 + hold + 1.0, 100.0) == "cold hold"


def test_a_term_that_loses_lock_is_a_miss_not_a_zero():
    blocks, stimulus, _ = straight()
    leaky = {well: dataclasses.replace(leak, is_a=1e-9) for well, leak in blocks.leakage.items()}
    result = records.corner_budget(dataclasses.replace(blocks, leakage=leaky), stimulus)
    assert result["terms"]["leakage"] is None
    assert result["terms"]["offset"] is not None
    assert "well leakage" in result["error"]
    rows = {row[0]: row for row in records.judge_budget(result["terms"], result["lock_pct"])}
    assert rows["margin"][1] is None


def test_monitor_offset_lines_the_n_edge_up_on_the_p_edge(monkeypatch):
    from model import record_bench
    seen = {}

    def capture(env, edge_n, edge_p):
        seen["n"], seen["p"] = edge_n, edge_p
        return 0.0

    monkeypatch.setattr(record_bench, "MODEL_MONITOR_OFFSET", capture)
    levels = len(record_bench.decks.LEVELS)
    middle = record_bench.decks.LEVELS.index(0.5)
    edge_p = [19.0 + 0.1 * k for k in range(levels)]
    edge_n = [26.0 + 0.3 * k for k in range(levels)]
    record_bench.monitor_offset({}, edge_n, edge_p)
    assert seen["n"][middle] == pytest.approx(edge_p[middle])
    # the slope of the N edge is kept
    assert seen["n"][1] - seen["n"][0] == pytest.approx(0.3)
    assert seen["p"] == edge_p
