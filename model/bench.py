"""Command bench `model`: block runs, fitted curves and the model at one corner, and at tt the loop."""

import math
import os
import sys
from pathlib import Path

from . import decks, spice
from .blocks import FORWARD, REVERSE, Blocks, Leakage, Line, Monitor, Pump, Replica
from .loop import Stimulus, budget, simulate

MIDDLE = 0.225
REPLICA_POINTS = [(MIDDLE, MIDDLE), (0.0, 0.0), (0.0, MIDDLE), (0.45, MIDDLE), (MIDDLE, 0.0), (MIDDLE, 0.45)]
MONITOR_POINTS = [(MIDDLE, MIDDLE), (0.0, MIDDLE), (0.45, MIDDLE), (MIDDLE, 0.0), (MIDDLE, 0.45)]
ARBITER_SKEW_PS = 4.0
ARBITER_COPIES = 7
ARBITER_PASSES = 3
MONITOR_LAUNCHES = 4
LEAKAGE_VOLTS = [round(0.05 * index, 3) for index in range(11)]
CAP_VOLTS = [0.0, 0.25, 0.5]
PUMP_FIRST_US = 0.5          # first pulse after EN, once the drivers' gate lines have settled
# forward until both limits trip at the smallest steps (ss), then reverse to near zero
PUMP_FORWARD_CYCLES = 72
PUMP_REVERSE_CYCLES = 64
CORNER_FOR_LOOP = "tt"
SETTLED_EXTRA_US = 10.0
# The line runs are counted until MON_GO first rises after the window, which the deck presets,
# so that search ends on a failed measure.
LOOP_MAY_FAIL = ("tgo", "tn_k", "tp_k")


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; the bench runs under signoff") from None


def levels(figures, tag):
    return [figures[f"{tag}_{round(level * 100)}_ns"] for level in decks.LEVELS]


# Replica

def replica_curve(env):
    figures = spice.run(decks.replica(env["header"], env["netlist"], REPLICA_POINTS, env["vdd"]),
                        env["folder"], "replica", [f"d{k}_ps" for k in range(len(REPLICA_POINTS))])
    delays = [figures[f"d{k}_ps"] for k in range(len(REPLICA_POINTS))]
    return Replica.fit(REPLICA_POINTS, delays), delays[REPLICA_POINTS.index((0.0, 0.0))]


def flip(values, decisions):
    """Where a row of decisions, ordered by value, turns from 0 to 1: the midpoint of the pair."""
    if len(values) != len(decisions) or len(values) < 2:
        raise ValueError("a flip needs two decisions or more, one for each value")
    order = sorted(range(len(values)), key=lambda k: values[k])
    values = [values[k] for k in order]
    decisions = [int(decisions[k]) for k in order]
    turns = [k for k in range(1, len(values)) if decisions[k - 1] == 0 and decisions[k] == 1]
    if len(turns) != 1 or any(decisions[k] == 0 for k in range(turns[0], len(values))):
        raise ValueError(f"the decisions do not turn once from 0 to 1: {decisions}")
    return 0.5 * (values[turns[0] - 1] + values[turns[0]])


def replica_offset(env, middle_ps):
    """REP minus CAP at which the arbiter turns from early to late, in ps."""
    centre = middle_ps
    for attempt in range(ARBITER_PASSES):
        half = (ARBITER_COPIES - 1) / 2
        skews = [centre + ARBITER_SKEW_PS * (k - half) for k in range(ARBITER_COPIES)]
        figures = spice.run(
            decks.replica_arbiter(env["header"], env["netlist"], MIDDLE, MIDDLE, skews, env["vdd"]),
            env["folder"], f"replica_arbiter_{attempt}",
            [f"d{k}_ps" for k in range(len(skews))] + [f"late_{k}" for k in range(len(skews))])
        differences = [figures[f"d{k}_ps"] for k in range(len(skews))]
        late = [figures[f"late_{k}"] for k in range(len(skews))]
        if all(late):
            centre -= ARBITER_SKEW_PS * (ARBITER_COPIES - 1)
        elif not any(late):
            centre += ARBITER_SKEW_PS * (ARBITER_COPIES - 1)
        else:
            return flip(differences, late)
    raise spice.SimulationError("the replica arbiter did not turn within its skew range")


# Monitor

def monitor_curves(env, stimulus):
    names = [f"t{line}0_{round(level * 100)}_ns" for line in "np" for level in decks.LEVELS]
    names += [f"t{line}{k}_50_ns" for line in "np" for k in range(1, len(MONITOR_POINTS))]
    figures = spice.run(
        decks.monitor(env["header"], env["netlist"], MONITOR_POINTS, env["vdd"], MONITOR_LAUNCHES, 200.0),
        env["folder"], "monitor", names)
    tn = [figures["tn0_50_ns"]] + [figures[f"tn{k}_50_ns"] for k in range(1, len(MONITOR_POINTS))]
    tp = [figures["tp0_50_ns"]] + [figures[f"tp{k}_50_ns"] for k in range(1, len(MONITOR_POINTS))]
    x = [point[0] for point in MONITOR_POINTS]
    y = [point[1] for point in MONITOR_POINTS]
    n_line = Line.fit(x, y, tn)
    p_line = Line.fit(y, x, tp)

    # one copy from the supply ramp on, launched every 400 ns from just after EN to the window's end
    period_ns = 400.0
    first_ns = (stimulus.en_us + 0.35) * 1e3
    launches = int((stimulus.stop_us * 1e3 - first_ns) // period_ns) + 1
    history = spice.run(
        decks.monitor(env["header"], env["netlist"], [(MIDDLE, MIDDLE)], env["vdd"], launches, first_ns,
                      ramp_us=stimulus.ramp_us, every_launch=True),
        env["folder"], "monitor_history",
        [f"history_{line}_{j}_ns" for line in "np" for j in range(launches)])
    times_us = [(first_ns + j * period_ns) * 1e-3 - stimulus.en_us for j in range(launches)]
    shift_n = [_ln(history[f"history_n_{j}_ns"]) - _ln(tn[0]) for j in range(launches)]
    shift_p = [_ln(history[f"history_p_{j}_ns"]) - _ln(tp[0]) for j in range(launches)]
    monitor = Monitor(n_line, p_line, tuple(times_us), tuple(shift_n), tuple(shift_p))
    return monitor, levels(figures, "tn0"), levels(figures, "tp0")


def _ln(value):
    if value <= 0:
        raise ValueError("a line delay is not positive")
    return math.log(value)


def monitor_offset(env, edge_n, edge_p, span_ps=600.0, copies=25):
    """N minus P line delay at which the monitor arbiter turns to N slower, in ns.

    The core is drawn, so its arbiter can't be driven alone. The kit arbiter is driven here by
    the line edges of the monitor run, replayed at the middle wells.
    """
    loads = decks.wire_loads()
    group = ("m", edge_n, edge_p, span_ps, MIDDLE, env["vdd"] - MIDDLE, "2f",
             f"{(loads['MON_NSLOW'] * 1e15 + 2):g}f")
    figures = spice.run(decks.arbiters(env["header"], env["netlist"], env["vdd"], [group], copies),
                        env["folder"], "arbiters", [f"m_b_first_{k}" for k in range(copies)])
    skews_ns = [span_ps * 1e-3 * (2 * k / (copies - 1) - 1) for k in range(copies)]
    return flip(skews_ns, [figures[f"m_b_first_{k}"] for k in range(copies)])


# Pumps and leakage

def pump_curves(env, stimulus, leakage):
    first_cycle = round((stimulus.en_us + PUMP_FIRST_US) * 1e3 / stimulus.period_ns)
    schedule = decks.pump_schedule(first_cycle, PUMP_FORWARD_CYCLES, PUMP_REVERSE_CYCLES)
    names = [f"{well}_{when}_{index}" for well in "pn" for when in ("before", "after")
             for index in range(len(schedule))]
    figures = spice.run(
        decks.pump(env["header"], env["netlist"], env["vdd"], schedule, stimulus.ramp_us, stimulus.en_us),
        env["folder"], "pump", names + ["lim_p_v", "lim_n_v"])
    limits = {well: figures[f"lim_{well}_v"] for well in "pn"}

    # The well leaks for 56 ns of each measured step, which is put back to leave the pump alone.
    span_s = 56e-9
    pumps = {}
    for well in "pn":
        samples = {}
        for index, (_, direction, fine) in enumerate(schedule):
            before = figures[f"{well}_before_{index}"]
            after = figures[f"{well}_after_{index}"]
            if direction == FORWARD and after >= limits[well] - 0.005:
                continue
            if direction == REVERSE and after <= 0.02:
                continue
            leak = leakage[well]
            step = direction * (after - before) + direction * leak.current_a(before) * span_s / leak.capacitance_f(before)
            samples.setdefault((direction, fine), []).append((before, 1e3 * step))
        for (direction, fine), points in samples.items():
            volts, steps = zip(*points)
            pumps[(well, direction, fine)] = Pump.fit(volts, steps, order=2 if len(points) > 8 else 1)
        if len(samples) != 4:
            raise ValueError(f"the {well} pump run lacks a leg")
    return pumps, limits


def leakage_curves(env):
    names = [f"leak_{well}_{k}" for well in "pn" for k in range(len(LEAKAGE_VOLTS))]
    names += [f"cap_{well}_{k}" for well in "pn" for k in range(len(CAP_VOLTS))]
    figures = spice.run(decks.leakage(env["header"], env["netlist"], env["vdd"], LEAKAGE_VOLTS, CAP_VOLTS),
                        env["folder"], "leakage", names)
    return {well: Leakage.fit(LEAKAGE_VOLTS, [figures[f"leak_{well}_{k}"] for k in range(len(LEAKAGE_VOLTS))],
                              CAP_VOLTS, [figures[f"cap_{well}_{k}"] for k in range(len(CAP_VOLTS))])
            for well in "pn"}


# The whole bench

# Every parameter of the model comes from a block run at this corner, in this run:
#
#   replica delay against both wells, D0     replica: six copies of LAUNCH buffer, replica, arbiter
#   replica arbiter offset                   replica_arbiter: middle wells, CAPTURE moved in steps
#   line delays against both wells           monitor: five copies of krebb_ref and krebb_core
#   line delay shift with launch history     monitor_history: one copy from the supply ramp on
#   monitor arbiter offset                   arbiters: krebb_arbiter on the replayed line edges
#   pump steps and limit trips               pump: both drivers with krebb_ref and the domain
#   well leakage and capacitance             leakage: the domain load alone
def curves(env):
    replica, d0_ps = replica_curve(env)
    stimulus = Stimulus.for_replica(d0_ps)
    offset_ps = replica_offset(env, replica.delay_ps(MIDDLE, MIDDLE))
    monitor, edge_n, edge_p = monitor_curves(env, stimulus)
    offset_ns = monitor_offset(env, edge_n, edge_p)
    leakage = leakage_curves(env)
    pumps, limits = pump_curves(env, stimulus, leakage)
    blocks = Blocks(env["temp"], env["vdd"], replica, monitor, pumps, leakage, limits, offset_ps, offset_ns)
    return blocks, stimulus


def block_figures(blocks, stimulus):
    """Figures of the fitted blocks alone, printed even when the loop model does not lock."""
    result = {
        "d0_ps": blocks.replica.d0_ps,
        "capture_ps": stimulus.capture_ps,
        "replica_offset_ps": blocks.replica_offset_ps,
        "monitor_offset_ns": blocks.monitor_offset_ns,
    }
    for well in "pn":
        for fine, leg in ((False, "coarse"), (True, "fine")):
            result[f"step_{leg}_{well}_mv"] = blocks.pump_step_mv(well, FORWARD, fine, 0.25)
            result[f"step_{leg}_{well}_rev_mv"] = blocks.pump_step_mv(well, REVERSE, fine, 0.25)
        result[f"fine_ratio_{well}"] = result[f"step_fine_{well}_mv"] / result[f"step_coarse_{well}_mv"]
        result[f"limit_{well}_v"] = blocks.limit_v[well]
    return result


def figures(blocks, stimulus):
    """The model's figures over a window 10 us later than the loop run's; only `locked` without lock.

    The lines keep speeding up for several microseconds after EN, and at fs the model locks
    only about 10 us after EN, so its own figures come from the later window at every corner.
    """
    stimulus = stimulus.later(SETTLED_EXTRA_US)
    run = simulate(blocks, stimulus)
    if not run.locked:
        return {"locked": 0}
    vpw, vnw = run.mean_wells()
    result = {
        "locked": 1,
        "vpw_v": vpw,
        "vnw_v": vnw,
        "lock_err_pct": run.lock_error_pct(),
        "mon_diff_pct": run.monitor_balance_pct(),
        "settle_us": run.settle_us(),
    }
    # A budget run that does not lock leaves its terms unprinted; the committed budget table
    # (make model-budget) records such runs.
    try:
        terms = budget(blocks, stimulus, extra_us=SETTLED_EXTRA_US)
    except ValueError as error:
        print(f"note: {error}, so the budget is not printed")
        terms = {}
    for term, value in terms.items():
        result[f"budget_{term}_pct"] = value
    return result


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    try:
        blocks, stimulus = curves(env)
        for name, value in block_figures(blocks, stimulus).items():
            print(f"model_{name} = {value:.6g}")
        model = figures(blocks, stimulus)
        for name, value in model.items():
            print(f"model_{name} = {value:.6g}")
        if env["corner"] == CORNER_FOR_LOOP:
            loop = spice.run(decks.loop(env["header"], env["netlist"], env["vdd"], stimulus),
                             env["folder"], "loop",
                             ["d0_ps", "capture_ps", "locked", "vpw_lock_v", "vnw_lock_v", "lock_err_pct",
                              "mon_diff_pct", "settle_us"],
                             may_fail=LOOP_MAY_FAIL)
            for name in ("d0_ps", "capture_ps", "locked", "vpw_lock_v", "vnw_lock_v", "lock_err_pct",
                         "mon_diff_pct", "settle_us", "vpw_d0_v", "vnw_drop_d0_v"):
                if name in loop:
                    print(f"loop_{name} = {loop[name]:.6g}")
            if loop["locked"] != 1:
                raise ValueError("the transistor loop does not hold lock over the window")

            # the model over the transistor run's own window, for the comparison
            short = simulate(blocks, stimulus)
            print(f"model_loop_window_locked = {int(short.locked)}")
            if short.locked:
                vpw, vnw = short.mean_wells()
                print(f"model_loop_window_vpw_v = {vpw:.6g}")
                print(f"model_loop_window_vnw_v = {vnw:.6g}")
                print(f"model_loop_window_lock_err_pct = {short.lock_error_pct():.6g}")
                print(f"vpw_err_mv = {1e3 * (vpw - loop['vpw_lock_v']):.4g}")
            else:
                print("note: the model does not hold lock over the loop run's window, so vpw_err_mv is not printed")
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
