import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, spice  # noqa: E402
from model.blocks import (FORWARD, REVERSE, Blocks, Leakage, Line, Monitor, Pump, Replica,  # noqa: E402
                          TemperatureSet)
from model.controller import Controller  # noqa: E402
from model.loop import Cycle, Run, Stimulus, Switches, budget, simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPLICA_POINTS = bench.REPLICA_POINTS


# Synthetic loop with straight curves
# ln D/D0 = -0.12 x - 0.16 y puts the replica on 0.94 D0 where 0.12 x + 0.16 y = -ln 0.94, and
# the lines balance where x = y - 0.02, so the loop must lock at x = 0.2096, y = 0.2296.

def straight_blocks(temp_c=27.0, d0_ps=4000.0, coarse_mv=12.0, fine_mv=3.0, leak_is_a=1e-18):
    replica = Replica(d0_ps, -0.12, 0.0, -0.16, 0.0, 0.0)
    monitor = Monitor(Line(30.0, -4.0, 0.0, 0.0, 0.0), Line(30.0 * math.exp(0.08), -4.0, 0.0, 0.0, 0.0))
    pumps = {}
    for well in "pn":
        for direction in (FORWARD, REVERSE):
            pumps[(well, direction, False)] = Pump(coarse_mv, 0.0, 0.0)
            pumps[(well, direction, True)] = Pump(fine_mv, 0.0, 0.0)
    leakage = {well: Leakage(leak_is_a, 0.034, 100e-12, 0.0) for well in "pn"}
    return Blocks(temp_c, 1.8, replica, monitor, pumps, leakage, {"p": 0.45, "n": 0.45}, 0.0, 0.0)


def lock_point():
    y = (-math.log(0.94) - 0.12 * -0.02) / 0.28
    return y - 0.02, y


STIMULUS = Stimulus(capture_ps=0.94 * 4000.0, window_us=(12.0, 16.0), stop_us=16.1)


def test_loop_locks_at_the_known_point():
    run = simulate(straight_blocks(), STIMULUS)
    vpw, vnw = run.mean_wells()
    x, y = lock_point()
    assert run.locked
    assert vpw == pytest.approx(x, abs=0.004)
    assert vnw == pytest.approx(y, abs=0.004)
    assert abs(run.lock_error_pct()) < 0.15
    assert abs(run.monitor_balance_pct()) < 2.0


def test_capture_at_half_the_delay_does_not_lock():
    # a capture edge at 0.47 D0 asks for more than the wells can give
    stimulus = dataclasses.replace(STIMULUS, capture_ps=0.47 * 4000.0)
    run = simulate(straight_blocks(), stimulus)
    assert not run.locked
    assert run.cycles[-1].vpw == pytest.approx(0.45, abs=0.015)


def test_replica_offset_moves_the_lock_by_its_own_size():
    blocks = dataclasses.replace(straight_blocks(), replica_offset_ps=20.0)
    run = simulate(blocks, STIMULUS)
    # 20 ps late on 3760 ps is +0.53%; the sign says the arbiter waits for REP to be that late
    assert run.lock_error_pct() == pytest.approx(100 * 20.0 / 3760.0, abs=0.15)
    assert run.mean_wells()[0] < lock_point()[0]


def test_leakage_pulls_the_wells_back():
    blocks = straight_blocks(leak_is_a=5e-9)
    run = simulate(blocks, STIMULUS, Switches(leakage=True))
    still = simulate(blocks, STIMULUS, Switches(leakage=False))
    assert run.locked and still.locked
    # the loop holds both wells where it was, so the leakage shows as dither, not as a new point
    assert run.mean_wells()[0] == pytest.approx(still.mean_wells()[0], abs=0.006)


def test_budget_terms_on_straight_curves():
    blocks = dataclasses.replace(straight_blocks(), replica_offset_ps=20.0)
    terms = budget(blocks, STIMULUS)
    assert set(terms) == {"offset", "dither", "interaction", "mismatch", "leakage"}
    assert terms["offset"] == pytest.approx(100 * 20.0 / 3760.0, abs=0.15)
    # every pump leg is the same here, so mismatch is nothing
    assert terms["mismatch"] == pytest.approx(0.0, abs=1e-9)


def test_settle_takes_the_later_well_in_both_orders():
    stimulus = Stimulus(capture_ps=1000.0, en_us=1.0, window_us=(5.0, 6.0), stop_us=6.0)

    def run(p_rise_us, n_rise_us):
        cycles = []
        for k in range(60):
            time = 0.1 * k
            cycles.append(Cycle(time, 0.2 if time >= p_rise_us else 0.0,
                                0.3 if time >= n_rise_us else 0.0, 0.0, 1))
        return Run(stimulus, cycles, [])

    assert run(2.0, 3.5).settle_us() == pytest.approx(2.5)
    assert run(3.5, 2.0).settle_us() == pytest.approx(2.5)


def test_settle_without_crossing_fails():
    stimulus = Stimulus(capture_ps=1000.0, en_us=1.0, window_us=(5.0, 6.0), stop_us=6.0)
    cycles = [Cycle(0.1 * k, 0.2 if k >= 50 else 0.0, 0.1, 0.0, 1) for k in range(60)]
    cycles[-1].vpw = 0.3
    run = Run(stimulus, cycles, [])
    assert run.settle_us() == pytest.approx(4.0)
    empty = Run(stimulus, [], [])
    with pytest.raises(ValueError):
        empty.settle_us()
    with pytest.raises(ValueError):
        empty.monitor_balance_pct()


# Fits

def test_replica_fit_recovers_its_coefficients():
    truth = Replica(4500.0, -0.1, -0.02, -0.14, 0.015, -0.017)
    delays = [truth.delay_ps(x, y) for x, y in REPLICA_POINTS]
    fitted = Replica.fit(REPLICA_POINTS, delays)
    for name in ("d0_ps", "a1", "a2", "b1", "b2", "c"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-6, abs=1e-9)


def test_replica_fit_needs_enough_points():
    with pytest.raises(ValueError):
        Replica.fit(REPLICA_POINTS[:4], [4000.0] * 4)
    with pytest.raises(ValueError):
        Replica.fit(REPLICA_POINTS, [4000.0, 0.0, 4000.0, 4000.0, 4000.0, 4000.0])


def test_line_fit_and_its_own_well():
    truth = Line(80.0, -5.0, 2.0, -0.1, 0.0)
    points = bench.MONITOR_POINTS
    delays = [truth.delay_ns(x, y) for x, y in points]
    fitted = Line.fit([x for x, _ in points], [y for _, y in points], delays)
    assert fitted.own1 == pytest.approx(-5.0, rel=1e-6)
    assert fitted.other1 == pytest.approx(-0.1, rel=1e-6)
    # the P-line takes VDD - VNW as its own well
    monitor = Monitor(Line(30.0, -4.0, 0.0, 0.0, 0.0), Line(30.0, -2.0, 0.0, 0.0, 0.0))
    tn, tp = monitor.delays_ns(0.25, 0.0)
    assert tn == pytest.approx(30.0 * math.exp(-1.0))
    assert tp == pytest.approx(30.0)


def test_monitor_history_shift():
    monitor = Monitor(Line(30.0, 0.0, 0.0, 0.0, 0.0), Line(20.0, 0.0, 0.0, 0.0, 0.0),
                      (0.0, 4.0), (-0.2, -0.1), (0.0, 0.0))
    assert monitor.delays_ns(0.1, 0.1, 2.0)[0] == pytest.approx(30.0 * math.exp(-0.15))
    assert monitor.delays_ns(0.1, 0.1, 9.0)[0] == pytest.approx(30.0 * math.exp(-0.1))


def test_pump_fit_recovers_its_coefficients():
    volts = np.linspace(0.0, 0.44, 12)
    fitted = Pump.fit(volts, 18.0 - 10.0 * volts + 3.0 * volts ** 2)
    assert (fitted.s0, fitted.s1, fitted.s2) == pytest.approx((18.0, -10.0, 3.0), rel=1e-6)
    line = Pump.fit([0.1, 0.3], [3.0, 2.0])
    assert line.step_mv(0.2) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        Pump.fit([0.1], [3.0])


def test_leakage_fit_recovers_the_diode():
    volts = [0.05 * k for k in range(11)]
    currents = [1e-12 * math.expm1(v / 0.034) for v in volts]
    fitted = Leakage.fit(volts, currents, [0.0, 0.25, 0.5], [100e-12, 101e-12, 102e-12])
    assert fitted.is_a == pytest.approx(1e-12, rel=1e-3)
    assert fitted.vs_v == pytest.approx(0.034, rel=1e-4)
    assert fitted.capacitance_f(0.25) == pytest.approx(101e-12)
    assert fitted.ideality(27.0) == pytest.approx(0.034 / 0.025852, rel=1e-3)


def test_leakage_fit_refuses_a_flat_or_falling_current():
    volts = [0.05 * k for k in range(11)]
    with pytest.raises(ValueError):
        Leakage.fit(volts, [1e-12] * 11, [0.0, 0.5], [1e-10, 1e-10])
    with pytest.raises(ValueError):
        Leakage.fit(volts, [1e-6 * math.exp(-v / 0.03) for v in volts], [0.0, 0.5], [1e-10, 1e-10])


def test_temperature_blend():
    cold = straight_blocks(temp_c=0.0, d0_ps=4000.0)
    hot = straight_blocks(temp_c=70.0, d0_ps=4700.0)
    curves = TemperatureSet([hot, cold])
    assert curves.at(35.0).replica.delay_ps(0.0, 0.0) == pytest.approx(4350.0)
    assert curves.at(-10.0).replica.d0_ps == pytest.approx(4000.0)
    assert curves.at(80.0).replica.d0_ps == pytest.approx(4700.0)
    run = simulate(curves, STIMULUS, temperature=lambda time_us: 0.0)
    assert run.locked
    with pytest.raises(ValueError):
        simulate(curves, STIMULUS)


# Arbiter flip

def test_flip_in_both_orders():
    assert bench.flip([-4.0, 0.0, 4.0, 8.0], [0, 0, 1, 1]) == pytest.approx(2.0)
    assert bench.flip([8.0, 4.0, 0.0, -4.0], [1, 1, 0, 0]) == pytest.approx(2.0)


def test_flip_that_never_or_twice_turns_fails():
    with pytest.raises(ValueError):
        bench.flip([0.0, 1.0, 2.0], [0, 0, 0])
    with pytest.raises(ValueError):
        bench.flip([0.0, 1.0, 2.0], [1, 1, 1])
    with pytest.raises(ValueError):
        bench.flip([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1])
    with pytest.raises(ValueError):
        bench.flip([0.0, 1.0], [0])


# Controller

def edges(controller, cycles, rep_late, done=1, nslow=1, lim_p=0, lim_n=0):
    pulses = []
    for _ in range(cycles):
        controller.rising_edge()
        pulses.append(controller.pulses())
        controller.falling_edge(rep_late, done, nslow, lim_p, lim_n)
    return pulses


def test_controller_waits_three_rising_edges_and_steps_forward_when_late():
    controller = Controller()
    controller.set_en(1)
    pulses = edges(controller, 12, rep_late=1)
    # the reset is released on the third rising edge, the first decision falls half a cycle
    # later, and its pulse fills the next low phase
    assert not any(p.pw_up or p.nw_dn for p in pulses[:3])
    assert pulses[3].pw_up and pulses[3].nw_dn and pulses[3].common
    assert not any(p.pw_dn or p.nw_up for p in pulses if p.common)
    assert all(not p.fine for p in pulses)


def test_controller_steps_reverse_when_early_and_holds_at_the_limit():
    controller = Controller()
    controller.set_en(1)
    early = edges(controller, 12, rep_late=0)
    assert any(p.pw_dn and p.nw_up for p in early)
    limited = Controller()
    limited.set_en(1)
    held = edges(limited, 12, rep_late=1, lim_p=1)
    assert not any(p.pw_up for p in held if p.common)
    assert any(p.nw_dn for p in held if p.common)


def test_controller_locks_on_alternating_decisions():
    controller = Controller()
    controller.set_en(1)
    seen_lock = []
    for k in range(80):
        controller.rising_edge()
        controller.pulses()
        # the lines are done one cycle after MON_GO rises and reset while it is low
        done = controller.state.mon_go
        controller.falling_edge(k % 4 < 2, done, done and k % 16 < 8, 0, 0)
        seen_lock.append(controller.state.lock)
    assert controller.state.lock == 1
    # eight common and four balance decisions at the least, a balance every four cycles
    assert seen_lock.index(1) >= 16


# Runs and logs

def test_parse_known_log():
    figures = spice.parse_figures((CASES / "model_run_log_replica_tt.txt").read_text(),
                                  [f"d{k}_ps" for k in range(6)])
    assert figures["d1_ps"] == pytest.approx(4544.84)
    assert figures["d0_ps"] == pytest.approx(4303.47)
    # a measure line with its trigger and target is not a figure
    assert "d0" not in figures


def test_log_without_a_figure_fails():
    with pytest.raises(ValueError, match="d3_ps"):
        spice.parse_figures((CASES / "model_run_log_no_figure.txt").read_text(), ["d3_ps"])
    with pytest.raises(spice.SimulationError):
        spice.check_log((CASES / "model_run_log_no_figure.txt").read_text())


def test_garbled_log_fails():
    with pytest.raises(ValueError, match="d2_ps"):
        spice.parse_figures((CASES / "model_run_log_garbled.txt").read_text())
    with pytest.raises(ValueError):
        spice.parse_figures("vpw_lock_v = nan\n")


def test_missing_log_fails():
    with pytest.raises(OSError):
        (CASES / "model_run_log_missing.txt").read_text()


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.environment()


def test_expected_measure_failure_is_tolerated_and_no_other():
    text = "Error: measure  tgo  when(WHEN) : out of interval\n"
    spice.check_log(text, may_fail=("tgo",))
    with pytest.raises(spice.SimulationError):
        spice.check_log(text)
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: measure  dtk  (TRIG) : out of interval\n", may_fail=("tgo",))


# The controller against its RTL in Icarus, on fixed-seed random inputs

def test_controller_matches_the_rtl(tmp_path):
    import random
    import shutil
    import subprocess

    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    generator = random.Random(7)
    cycles = 400
    vectors = []
    for k in range(cycles):
        # EN drops once in the middle, so that the reset is checked twice
        en = int(3 <= k < 200 or k >= 206)
        lock_hunting = (k // 3) % 2 if k < 300 else generator.randint(0, 1)
        done = generator.random() < 0.7
        vectors.append((en, lock_hunting, int(done), int(done and generator.random() < 0.5),
                        int(generator.random() < 0.1), int(generator.random() < 0.1)))
    (tmp_path / "vectors.txt").write_text("".join("".join(map(str, v)) + "\n" for v in vectors))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(CASES / "ctrl_vectors_tb.sv"),
                    str(ROOT / "rtl" / "krebb_ctrl.sv")], check=True)
    printed = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True,
                             capture_output=True, text=True).stdout
    rtl = [line.split() for line in printed.splitlines() if line[:1].isdigit()]
    assert len(rtl) == cycles

    controller = Controller()
    previous = (0, 0, 0, 0, 0, 0)
    for k in range(cycles):
        en, rep_late, done, nslow, lim_p, lim_n = previous
        controller.set_en(en)
        controller.rising_edge()
        p = controller.pulses()
        controller.falling_edge(rep_late, done, nslow, lim_p, lim_n)
        s = controller.state
        rst = controller.rst_n
        model = (f"{p.pw_up}{p.pw_dn}{p.nw_up}{p.nw_dn}{p.fine}",
                 f"{s.mon_go if rst else 0}{s.lock if rst else 0}")
        assert tuple(rtl[k][1:]) == model, f"cycle {k}"
        previous = vectors[k]
    assert any(line[2][1] == "1" for line in rtl), "the vectors never reached lock"
    assert any(line[1][0] == "1" for line in rtl) and any(line[1][3] == "1" for line in rtl)


def test_replayed_edges_meet_at_their_middles_whatever_their_lead():
    import re
    from model import decks

    # the N-line 45 ns behind the P-line, as at fs, with its slower edge
    edge_n = [80.0 + 0.2 * k for k in range(9)]
    edge_p = [35.0 + 0.07 * k for k in range(9)]
    deck = decks.arbiters("header", "netlist", 1.6, [("m", edge_n, edge_p, 600.0, 0.2, 1.4, "2f", "7f")], copies=5)

    def middle(node):
        line = next(line for line in deck.splitlines() if line.startswith(f"V{node} "))
        points = [float(value) for value in re.findall(r"([-0-9.]+)n", line)]
        assert min(points) >= 0.0
        return points[1 + decks.LEVELS.index(0.5) + 1]

    assert middle("ma2") == pytest.approx(middle("mb"))
    assert middle("ma4") - middle("mb") == pytest.approx(0.6)
    assert middle("ma0") - middle("mb") == pytest.approx(-0.6)
