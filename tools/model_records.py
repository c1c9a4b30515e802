#!/usr/bin/env python3
"""Records of the loop model outside CI: error budget, temperature ramps, long sweeps and datasheet curves."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from early_figures import parse_run_log  # noqa: E402
from model.blocks import TemperatureSet  # noqa: E402
from model.loop import TERMS, budget_errors, simulate  # noqa: E402
from model.record_bench import CURVES_FILE, load  # noqa: E402

CONFIG = "tools/records.toml"
BENCH = "model_curves"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
RUNS = Path("build/records/model")

# Lock error split of the krebb architecture (Budgets), in percent of the capture time
LOCK_LIMIT_PCT = 3.0
PLAN_PCT = {"offset": 0.8, "dither": 0.4, "interaction": 0.5}
MARGIN_PCT = 1.3
TERM_NAMES = {
    "offset": "arbiter offset and unlike edges",
    "dither": "step dither with the dead zone",
    "interaction": "monitor-balance interaction",
    "mismatch": "pump mismatch",
    "leakage": "well leakage",
}

# Static runs: settled well before the window at every corner
STATIC_WINDOW_US = (40.0, 44.0)
COLD_C, HOT_C = 0.0, 70.0
SETTLE_US = 25.0
HOLD_US = 25.0
RAMP_US = [0.3, 1.0, 3.0, 10.0, 100.0, 1000.0, 10000.0, 100000.0]
SEARCH_STEPS = 8
LAG_BLOCK = 40
PLOT_POINTS = 400


# Curves runs through signoff

@dataclasses.dataclass(frozen=True)
class CurvesRun:
    corner: str
    temp: float | None = None

    @property
    def name(self):
        return self.corner if self.temp is None else f"{self.corner}_{self.temp:g}C"

    def command(self, out):
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", self.corner, "--out", str(out), "-j", "1"]
        if self.temp is not None:
            command += ["--at", f"temp={self.temp:g}"]
        return command

    def describe(self, runs):
        return " ".join(self.command(Path(runs) / self.name))


def find_curves(folder):
    """The one curves.json that a model_curves run left under its folder."""
    found = sorted(Path(folder).glob(f"spec/{BENCH}/**/{CURVES_FILE}"))
    if len(found) != 1:
        raise ValueError(f"{folder}: expected one {CURVES_FILE} from {BENCH}, found {len(found)}")
    return found[0]


def run_curves(run, runs, reuse=False):
    """Blocks, stimulus and replica points of one run, simulated now unless reuse is set."""
    out = Path(runs) / run.name
    if not reuse:
        result = subprocess.run(run.command(out), capture_output=True, text=True, cwd=ROOT)
        (ROOT / Path(runs)).mkdir(parents=True, exist_ok=True)
        (ROOT / Path(runs) / f"{run.name}.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ValueError(f"{run.describe(runs)} exited with {result.returncode}")
    blocks, stimulus, points = load(find_curves(ROOT / out))
    if run.temp is not None and not math.isclose(blocks.temp_c, run.temp):
        raise ValueError(f"{out}: curves at {blocks.temp_c} C, asked for {run.temp} C")
    return blocks, stimulus, points


def run_all(runs_wanted, runs, reuse, workers=2):
    """Every curves run on one core each, two at a time; a failed run is kept as its error."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {run: pool.submit(run_curves, run, runs, reuse) for run in runs_wanted}
        for run, future in futures.items():
            try:
                results[run] = future.result()
            except (ValueError, OSError) as error:
                results[run] = error
    return results


# Error budget

def judge_budget(terms, lock_pct):
    """Rows (label, value, budget, over) for one corner; value None where a run failed."""
    rows = []
    for term in ("offset", "dither", "interaction"):
        value = terms.get(term)
        rows.append((term, value, PLAN_PCT[term], value is not None and abs(value) > PLAN_PCT[term]))
    for term in ("mismatch", "leakage"):
        rows.append((term, terms.get(term), None, False))
    rest = [terms.get(term) for term in ("mismatch", "leakage")]
    rest = None if None in rest else sum(abs(value) for value in rest)
    rows.append(("margin", rest, MARGIN_PCT, rest is not None and rest > MARGIN_PCT))
    total = None if any(terms.get(term) is None for term in TERMS) else sum(abs(terms[term]) for term in TERMS)
    rows.append(("sum", total, LOCK_LIMIT_PCT, total is not None and total > LOCK_LIMIT_PCT))
    rows.append(("full", lock_pct, LOCK_LIMIT_PCT, lock_pct is not None and abs(lock_pct) > LOCK_LIMIT_PCT))
    return rows


def worst_corner(values):
    """The corner whose value is largest in size; None values are left out."""
    known = {corner: value for corner, value in values.items() if value is not None}
    if not known:
        return None
    return max(known, key=lambda corner: abs(known[corner]))


def budget_terms(blocks, stimulus, extra_us=10.0):
    """The runs of model.loop.budget, each term on its own, with None for a run that loses lock.

    model.loop.budget stops at the first term whose run does not lock, which would leave the
    whole corner without figures, so the errors of its runs are taken one by one here.
    """
    errors = budget_errors(blocks, stimulus, extra_us)
    terms, misses = {}, []
    for term in TERMS:
        if errors[term] is None or errors["dither"] is None:
            terms[term] = None
            misses.append(term)
        else:
            terms[term] = errors[term] - (errors["dither"] if term != "dither" else 0.0)
    return terms, misses


def corner_budget(blocks, stimulus, extra_us=10.0):
    """The five terms, the full model's lock error and the locked wells at one corner.

    The full model is judged in the loop bench's window, and its figures come from the terms'
    later window so that the rows compare like with like.
    """
    bench = simulate(blocks, stimulus)
    first_lock = next((cycle.time_us for cycle in bench.cycles if cycle.lock), None)
    start, stop = stimulus.window_us
    later = dataclasses.replace(stimulus, window_us=(start + extra_us, stop + extra_us),
                                stop_us=stimulus.stop_us + extra_us)
    full = simulate(blocks, later)
    result = {"locked": bench.locked, "first_lock_us": first_lock, "lock_pct": None, "wells": None,
              "swing_pct": None, "terms": {}, "error": None, "window_us": stimulus.window_us,
              "stop_us": stimulus.stop_us}
    if full.locked:
        result["lock_pct"] = full.lock_error_pct()
        result["wells"] = full.mean_wells()
        errors = [cycle.error_ps for cycle in full.window()]
        result["swing_pct"] = 50.0 * (max(errors) - min(errors)) / stimulus.capture_ps
    result["terms"], misses = budget_terms(blocks, stimulus, extra_us)
    if misses:
        result["error"] = "the model does not hold lock with " + ", ".join(TERM_NAMES[term] for term in misses) \
            + " on its own (the base run for step dither counts for every term)"
    return result


BUDGET_LABELS = {
    "offset": f"{TERM_NAMES['offset']} (budget 0.8%)",
    "dither": f"{TERM_NAMES['dither']} (budget 0.4%)",
    "interaction": f"{TERM_NAMES['interaction']} (budget 0.5%)",
    "mismatch": TERM_NAMES["mismatch"],
    "leakage": TERM_NAMES["leakage"],
    "margin": "pump mismatch and leakage together (margin 1.3%)",
    "sum": "sum of the terms in size (limit 3%)",
    "full": "full model, every source on (limit 3%)",
}


def budget_document(results, runs, corners, command):
    judged = {corner: judge_budget(result["terms"], result["lock_pct"])
              for corner, result in results.items() if not isinstance(result, Exception)}
    labels = [row[0] for row in judge_budget({}, None)]
    lines = ["# Loop model error budget", "",
             "The loop holds the replica within 3% of its capture edge at every corner, and the budget of the "
             "krebb architecture (Budgets) splits that error among the arbiter offset with the unlike edges at its inputs (0.8%), step dither with "
             "the dead zone (0.4%) and the interaction of balance steps with the replica (0.5%), leaving 1.3% "
             "of margin. The table gives the model's figure for each source at each corner, as a signed "
             "lock error in percent of the capture time (positive means the replica is held late).", "",
             "Each term comes from the loop model with the other sources switched off. Step dither with the "
             "dead zone can't be switched off, so its run is the base (one pump step for every leg, no "
             "arbiter offsets, no leakage, and balance steps kept from the replica), and every other term is "
             "the base with that one source on, less the base. The base settles at other wells than the full "
             "model, because its balance steps do not reach the replica, so a source can act there a little "
             "differently than in the loop. A source smaller than the delay change of one fine step can leave "
             "the dither pattern exactly as it was, and then its term reads zero. Pump mismatch and leakage "
             "have no budget of "
             "their own, so together they are held to the margin. The last row is the model "
             "with every source on, which is the figure that the loop bench measures on transistors. The "
             "terms and the full model are averaged over a window 10 us later than the loop bench's, because "
             "some of the runs acquire more slowly than the loop.", "",
             f"This file was generated by `{command}` (tools/model_records.py) and should not be edited by "
             "hand. Every figure comes from the model, on curves fitted to block runs at the same corner "
             "(the blocks as schematics, krebb_core from its extracted layout). The runs are listed below.", "",
             "| source | " + " | ".join(corners) + " | worst |",
             "|---|" + "---|" * (len(corners) + 1)]
    overs = []
    for index, label in enumerate(labels):
        cells, values = [], {}
        for corner in corners:
            if corner not in judged:
                cells.append("no run")
                continue
            _, value, limit, over = judged[corner][index]
            values[corner] = value
            if value is None:
                cells.append("no figure")
                continue
            cells.append(f"{round(value, 3) + 0.0:+.3f}" + (" (over)" if over else ""))
            if over:
                overs.append(f"{BUDGET_LABELS[label]} at {corner}: {value:+.3f}% against {limit}%")
        worst = worst_corner(values) or ""
        lines.append(f"| {BUDGET_LABELS[label]} | " + " | ".join(cells) + f" | {worst} |")
    swings = {corner: result.get("swing_pct") for corner, result in results.items() if isinstance(result, dict)}
    lines.append("| swing of the locked delay, full model, half peak to peak (no budget) | "
                 + " | ".join(fmt(swings.get(corner), 3) or "no figure" for corner in corners)
                 + f" | {worst_corner(swings) or ''} |")
    lines.append("")
    if overs:
        lines += ["Over budget:", ""] + [f"- {item}" for item in overs] + [""]
    elif any(not isinstance(result, dict) or result["error"] or not result["locked"] for result in results.values()):
        lines += ["No term that has a figure is over its budget, but some runs have no figure (below).", ""]
    else:
        lines += ["Every term is within its budget at every corner.", ""]

    failures = []
    for corner in corners:
        result = results.get(corner)
        if isinstance(result, Exception):
            failures.append(f"- {corner}: the curves run failed ({result})")
        elif result is None:
            failures.append(f"- {corner}: not run")
        else:
            if not result["locked"]:
                start, stop = result["window_us"]
                when = (f"first locks at {result['first_lock_us']:.1f} us" if result["first_lock_us"] is not None
                        else f"has not locked by the end of the loop bench's run ({result['stop_us']:g} us)")
                failures.append(f"- {corner}: the full model {when}, so it does not hold lock over the loop "
                                f"bench's window ({start:g} to {stop:g} us)")
            if result["error"]:
                failures.append(f"- {corner}: {result['error']}")
    if failures:
        lines += ["Runs that failed:", ""] + failures + [""]

    lines += ["## Runs", "",
              "Each corner's curves come from one run of the command bench model_curves, which simulates the "
              "model's block decks through signoff and keeps the fitted curves as curves.json in its folder. It "
              "differs from the model bench in two ways. Its pump train has 64 pulses in place of 48, because "
              "the shorter train ends below the N-well limit trip at ss, and it lines the N-line edge up on the "
              "P-line edge before it writes the monitor arbiter deck, because that deck refuses the edges of "
              "fs, which are 7 ns apart.", "",
              "| corner | command | D0 (ps) | capture (ps) | replica arbiter offset (ps) | locked VPW (V) "
              "| locked VDD - VNW (V) |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        result = results.get(corner)
        run = CurvesRun(corner)
        if not isinstance(result, dict):
            lines.append(f"| {corner} | `{run.describe(runs)}` | | | | | |")
            continue
        wells = result["wells"] or (float("nan"), float("nan"))
        lines.append(f"| {corner} | `{run.describe(runs)}` | {result['d0_ps']:.1f} | {result['capture_ps']:.1f} "
                     f"| {result['offset_ps']:+.2f} | {wells[0]:.3f} | {wells[1]:.3f} |")
    lines.append("")
    return "\n".join(lines), bool(overs or failures)


def command_budget(arguments):
    runs = {corner: CurvesRun(corner) for corner in arguments.corners}
    curves = run_all(list(runs.values()), arguments.runs, arguments.reuse)
    results = {}
    for corner, run in runs.items():
        found = curves[run]
        if isinstance(found, Exception):
            results[corner] = found
            continue
        blocks, stimulus, _ = found
        result = corner_budget(blocks, stimulus)
        result.update(d0_ps=blocks.replica.d0_ps, capture_ps=stimulus.capture_ps,
                      offset_ps=blocks.replica_offset_ps)
        results[corner] = result
        print(f"{corner}: " + ", ".join(f"{term} " + (f"{value:+.3f}%" if value is not None else "unlocked")
                                         for term, value in result["terms"].items())
              + (f", full {result['lock_pct']:+.3f}%" if result["lock_pct"] is not None else ", full unlocked"))
    text, failed = budget_document(results, arguments.runs, arguments.corners, arguments.command)
    Path(arguments.output).write_text(text)
    return 1 if failed else 0


# Temperature

def fixed_capture(stimulus, curves, temp_c, ratio=0.94):
    """The stimulus with its capture edge at ratio times the unbiased delay at temp_c, held there."""
    return dataclasses.replace(stimulus, capture_ps=ratio * curves.at(temp_c).replica.d0_ps)


def static_lock(curves, stimulus, temp_c, window_us=STATIC_WINDOW_US):
    """Locked figures at one fixed temperature, from zero bias."""
    stimulus = dataclasses.replace(stimulus, window_us=window_us, stop_us=window_us[1] + 0.1)
    run = simulate(curves, stimulus, temperature=lambda _: temp_c)
    limits = curves.at(temp_c).limit_v
    first = next((cycle.time_us for cycle in run.cycles if cycle.lock), None)
    result = {"temp_c": temp_c, "locked": run.locked, "vpw": None, "vnw": None, "lock_pct": None,
              "balance_pct": None, "at_limit": "",
              "lock_after_en_us": None if first is None else first - stimulus.en_us}
    cycles = run.window()
    if cycles:
        result["vpw"], result["vnw"] = run.mean_wells()
        result["at_limit"] = limit_text(result["vpw"], result["vnw"], limits)
    if run.locked:
        result["lock_pct"] = run.lock_error_pct()
        result["balance_pct"] = run.monitor_balance_pct()
    return result


def limit_text(vpw, vnw, limits, tolerance=0.02):
    """Which wells sit within tolerance of their limit trip.

    The tolerance is wide because a pump's forward step falls to the leakage just below the trip,
    so a well can stall there without LIM.
    """
    wells = [name for name, value, limit in (("VPW", vpw, limits["p"]), ("VNW", vnw, limits["n"]))
             if value >= limit - tolerance]
    return " and ".join(wells)


def ramp_profile(cold_c, hot_c, start_us, ramp_us, hold_us):
    """Temperature against time: cold until start, up over ramp_us, held hot, down, held cold."""
    if ramp_us <= 0 or hold_us < 0:
        raise ValueError("a ramp needs a positive duration")
    marks = [start_us, start_us + ramp_us, start_us + ramp_us + hold_us, start_us + 2 * ramp_us + hold_us]

    def temperature(time_us):
        return float(np.interp(time_us, marks, [cold_c, hot_c, hot_c, cold_c]))

    return temperature, marks[-1] + hold_us


def ramp_phase(time_us, ramp_us, start_us=SETTLE_US, hold_us=HOLD_US):
    """Where in the ramp of ramp_profile a time falls."""
    marks = [start_us, start_us + ramp_us, start_us + ramp_us + hold_us, start_us + 2 * ramp_us + hold_us]
    names = ["before the ramp", "rising", "hot hold", "falling", "cold hold"]
    return names[sum(1 for mark in marks if time_us >= mark)]


def balance_pct(tn, tp):
    """N-line minus P-line delay in percent of their mean."""
    return 200.0 * (tn - tp) / (tn + tp)


def ramp_figures(run, start_us, capture_ps, temperature):
    """Lock over the ramp and the largest excursions after start_us."""
    cycles = [cycle for cycle in run.cycles if cycle.time_us >= start_us]
    if not cycles:
        raise ValueError("no cycle after the ramp's start")
    if not cycles[0].lock:
        raise ValueError(f"the loop is not locked when the ramp starts at {start_us} us")
    lost = next((cycle for cycle in cycles if not cycle.lock), None)
    errors = [100.0 * cycle.error_ps / capture_ps for cycle in cycles]
    balances = [balance_pct(tn, tp) for time, tn, tp in run.monitor_runs if time >= start_us]
    return {
        "holds": lost is None,
        "lost_us": None if lost is None else lost.time_us,
        "lost_c": None if lost is None else temperature(lost.time_us),
        "lost_cycles": sum(1 for cycle in cycles if not cycle.lock),
        "error_max_pct": max(errors, key=abs),
        "balance_min_pct": min(balances) if balances else None,
        "balance_max_pct": max(balances) if balances else None,
    }


def well_lag(run, start_us, temperature, statics, block=LAG_BLOCK):
    """Largest distance in mV of each well from its static lock at the cycle's temperature.

    The distance is averaged over blocks of cycles first, so that the dither of the locked loop,
    which the static lock also has, does not count as lag.
    """
    temps = [item["temp_c"] for item in statics]
    static = {key: [item[key] for item in statics] for key in ("vpw", "vnw")}
    if any(value is None for values in static.values() for value in values):
        raise ValueError("a static lock point is missing")
    distance_p, distance_n = [], []
    for cycle in run.cycles:
        if cycle.time_us < start_us:
            continue
        temp = temperature(cycle.time_us)
        distance_p.append(cycle.vpw - float(np.interp(temp, temps, static["vpw"])))
        distance_n.append(cycle.vnw_drop - float(np.interp(temp, temps, static["vnw"])))
    if len(distance_p) < block:
        raise ValueError("too few cycles for the lag")
    count = len(distance_p) // block * block
    lag_p = np.abs(np.reshape(distance_p[:count], (-1, block)).mean(axis=1)).max()
    lag_n = np.abs(np.reshape(distance_n[:count], (-1, block)).mean(axis=1)).max()
    return 1e3 * float(lag_p), 1e3 * float(lag_n)


def run_ramp(curves, stimulus, ramp_us, cold_c=COLD_C, hot_c=HOT_C):
    temperature, stop_us = ramp_profile(cold_c, hot_c, SETTLE_US, ramp_us, HOLD_US)
    stimulus = dataclasses.replace(stimulus, window_us=(SETTLE_US, stop_us), stop_us=stop_us)
    run = simulate(curves, stimulus, temperature=temperature)
    return run, temperature


def slowest_breaking(breaks, holding_us, breaking_us, steps=SEARCH_STEPS):
    """Bisect the ramp time between one that breaks lock and a longer one that holds.

    Returns the longest ramp time seen to break and the shortest seen to hold. The step count is
    fixed, and the bracket is split on a log scale because the ramp times span decades.
    """
    if not breaking_us < holding_us:
        raise ValueError("the breaking ramp must be the faster one")
    for _ in range(steps):
        middle = math.sqrt(breaking_us * holding_us)
        if breaks(middle):
            breaking_us = middle
        else:
            holding_us = middle
    return breaking_us, holding_us


def ramp_corner(corner, temps, arguments):
    runs = {temp: CurvesRun(corner, None if (corner, temp) in NATIVE else temp) for temp in temps}
    found = run_all(list(runs.values()), arguments.runs, arguments.reuse)
    failed = {run.name: error for run, error in found.items() if isinstance(error, Exception)}
    if failed:
        raise ValueError("; ".join(f"{name}: {error}" for name, error in failed.items()))
    curves = TemperatureSet([found[run][0] for run in runs.values()])
    _, stimulus, _ = found[runs[arguments.capture_temp]] if arguments.capture_temp in runs else next(iter(found.values()))
    stimulus = fixed_capture(stimulus, curves, arguments.capture_temp, arguments.capture_ratio)
    statics = [static_lock(curves, stimulus, temp) for temp in np.arange(COLD_C, HOT_C + 1, 10.0)]
    return curves, stimulus, statics, runs


# The corner's own temperature is taken from the corner run itself, so its folder is shared.
NATIVE = {("tt", 27.0), ("ss", 0.0), ("ff", 70.0), ("sf", 27.0), ("fs", 27.0)}


def command_ramp(arguments):
    sections, failed = [], False
    plotted = None
    for corner in arguments.corners:
        try:
            curves, stimulus, statics, runs = ramp_corner(corner, arguments.temps, arguments)
        except ValueError as error:
            sections.append({"corner": corner, "error": str(error)})
            failed = True
            continue
        ramps = []
        for ramp_us in arguments.ramp_us:
            run, temperature = run_ramp(curves, stimulus, ramp_us)
            try:
                figures = ramp_figures(run, SETTLE_US, stimulus.capture_ps, temperature)
                figures["lag_p_mv"], figures["lag_n_mv"] = well_lag(run, SETTLE_US, temperature, statics)
            except ValueError as error:
                figures = {"error": str(error)}
            figures["ramp_us"] = ramp_us
            ramps.append(figures)
            print(f"{corner} ramp {ramp_us:g} us: {figures}")
            if corner == "tt" and ramp_us == max(arguments.ramp_us):
                plotted = (run, temperature, statics, stimulus)
        search = None
        holding = [item["ramp_us"] for item in ramps if item.get("holds")]
        breaking = [item["ramp_us"] for item in ramps if item.get("holds") is False]
        if holding and breaking and max(breaking) < min(holding):
            def breaks(ramp_us):
                run, temperature = run_ramp(curves, stimulus, ramp_us)
                return not ramp_figures(run, SETTLE_US, stimulus.capture_ps, temperature)["holds"]
            search = slowest_breaking(breaks, min(holding), max(breaking))
        middle = curves.at(arguments.capture_temp)
        fine_mv = min(middle.pump_step_mv(well, direction, True, 0.25) for well in "pn" for direction in (1, -1))
        sections.append({"corner": corner, "runs": runs, "statics": statics, "ramps": ramps, "search": search,
                         "capture_ps": stimulus.capture_ps, "fine_mv": fine_mv})
        failed = failed or not all(item.get("holds") for item in ramps if item["ramp_us"] >= 1000.0)
    text = ramp_document(sections, arguments)
    Path(arguments.output).write_text(text)
    if plotted:
        plot_ramp(*plotted, arguments.plot)
    elif "tt" in arguments.corners:
        failed = True
    return 1 if failed else 0


def ramp_document(sections, arguments):
    lines = ["# Loop model under a temperature ramp", "",
             "A package takes the die from 0 to 70 C in about a second at the fastest and over minutes at "
             "the slowest, and the loop must hold LOCK while the wells follow. The loop model steps once a "
             "LAUNCH cycle (100 ns), so a one-second ramp is ten million cycles each way. We run faster "
             f"ramps instead, from {min(arguments.ramp_us):g} us to {max(arguments.ramp_us):g} us for the 70 C, "
             "and search between the ramps that break LOCK and those that hold it for the slowest rate that "
             "still breaks it.", "",
             "A ramp slower than one that holds only tracks better. Once locked, the loop moves a well by "
             "at most one fine step every other cycle, and it follows the lock point as long as the point "
             "moves by less than that. A slower ramp moves the point by less each cycle, so the loop stays "
             "within its dither of the static lock, and nothing in the model has a time constant longer "
             "than the ramps run here (the monitor history settles within the first 10 us after EN, and the "
             "well leakage acts within one cycle). The numbers for each corner are given with its table.", "",
             "The capture edge stays where a clock would put it, at "
             f"{arguments.capture_ratio:g} times the unbiased replica delay at {arguments.capture_temp:g} C, "
             "while the temperature moves. The model blends its curves linearly between the temperatures "
             "that were simulated. Each ramp starts with the loop locked at 0 C, "
             f"{SETTLE_US:g} us after the supply ramp, rises to 70 C, holds there for {HOLD_US:g} us, falls "
             f"back to 0 C and holds for {HOLD_US:g} us. The lag is the distance of each well from its static "
             f"lock at the same temperature, averaged over {LAG_BLOCK} cycles so that dither does not count. "
             "The monitor balance is the range over single line runs, which carries the dither of the "
             "balance steps.", "",
             f"This file was generated by `{arguments.command}` (tools/model_records.py) and should not be edited "
             "by hand. Every figure comes from the model, on curves fitted to block runs at each temperature "
             "(the blocks as schematics, krebb_core from its extracted layout).", ""]
    for section in sections:
        corner = section["corner"]
        lines += [f"## {corner}", ""]
        if "error" in section:
            lines += [f"The curves could not be taken: {section['error']}", ""]
            continue
        lines += ["Static lock at fixed temperatures, from zero bias, with the figures averaged over "
                  f"{STATIC_WINDOW_US[0]:g} to {STATIC_WINDOW_US[1]:g} us (capture edge at "
                  f"{section['capture_ps']:.1f} ps):", "",
                  "| temperature (C) | locked | first LOCK after EN (us) | VPW (V) | VDD - VNW (V) | lock error (%) "
                  "| monitor balance (%) | within 20 mV of its limit |", "|---|---|---|---|---|---|---|---|"]
        for item in section["statics"]:
            lines.append(f"| {item['temp_c']:g} | {'yes' if item['locked'] else 'no'} "
                         f"| {fmt(item['lock_after_en_us'], 1)} | {fmt(item['vpw'], 3)} "
                         f"| {fmt(item['vnw'], 3)} | {fmt(item['lock_pct'], 3, sign=True)} "
                         f"| {fmt(item['balance_pct'], 2, sign=True)} | {item['at_limit']} |")
        lines += ["", "Ramps from 0 to 70 C and back:", "",
                  "| 70 C in (us) | rate (C/ms) | LOCK held | LOCK first lost (C, phase) | largest lock error (%) "
                  "| largest VPW lag (mV) | largest VNW lag (mV) | monitor balance (%) |",
                  "|---|---|---|---|---|---|---|---|"]
        for item in section["ramps"]:
            rate = 70.0 / item["ramp_us"] * 1e3
            if "error" in item:
                lines.append(f"| {item['ramp_us']:g} | {rate:.3g} | {item['error']} | | | | | |")
                continue
            lost = "" if item["holds"] else f"{item['lost_c']:.1f}, {ramp_phase(item['lost_us'], item['ramp_us'])}"
            balance = (f"{item['balance_min_pct']:+.1f} to {item['balance_max_pct']:+.1f}"
                       if item["balance_min_pct"] is not None else "no line run")
            lines.append(f"| {item['ramp_us']:g} | {rate:.3g} | {'yes' if item['holds'] else 'no'} | {lost} "
                         f"| {item['error_max_pct']:+.2f} | {item['lag_p_mv']:.1f} | {item['lag_n_mv']:.1f} "
                         f"| {balance} |")
        lines.append("")
        statics = section["statics"]
        if all(item["vpw"] is not None for item in (statics[0], statics[-1])):
            move = max(abs(statics[-1]["vpw"] - statics[0]["vpw"]), abs(statics[-1]["vnw"] - statics[0]["vnw"]))
            slew = 1e3 * section["fine_mv"] / 0.2
            package = 1e3 * move / 1e3
            lines += [f"From 0 to 70 C the static lock moves a well by up to {1e3 * move:.0f} mV. A fine step "
                      f"is at least {section['fine_mv']:.2f} mV, so the locked loop can move a well by about "
                      f"{slew:,.0f} mV/ms, while the package's fastest ramp (70 C in 1 s) moves the lock point "
                      f"by {package:.2g} mV/ms, {slew / package:,.0f} times less.", ""]
        search = section["search"]
        if search:
            lines += [f"The slowest ramp found to break lock takes {search[0]:.3g} us for the 70 C "
                      f"({70e3 / search[0]:,.0f} C/ms), and one of {search[1]:.3g} us ({70e3 / search[1]:,.0f} C/ms) "
                      f"holds. This comes from a bisection of {SEARCH_STEPS} steps between the ramps above, which "
                      "takes every faster ramp to break, as the table shows for those that were run.", ""]
        elif all(item.get("holds") for item in section["ramps"]):
            lines += ["Every ramp above holds lock, so the slowest rate that breaks it is faster than "
                      f"{70e3 / min(item['ramp_us'] for item in section['ramps']):.3g} C/ms.", ""]
        else:
            lines += ["No single rate separates the ramps that hold lock from those that break it, so no "
                      "search was made. The table shows which ones broke.", ""]
        lines += ["| temperature | curves from |", "|---|---|"]
        for temp, run in section["runs"].items():
            lines.append(f"| {temp:g} C | `{run.describe(arguments.runs)}` |")
        lines.append("")
    if any(section["corner"] == "tt" and "error" not in section for section in sections):
        lines += ["## Picture", "",
                  f"![tt ramp](model_ramp_tt.png)", "",
                  f"The picture shows the slowest ramp run at tt ({max(arguments.ramp_us):g} us for the 70 C) "
                  "from the model, with the static lock points as dashed lines. It was made by the same command.",
                  ""]
    return "\n".join(lines)


def fmt(value, digits, sign=False):
    if value is None:
        return ""
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def decimate(times, values, points=PLOT_POINTS):
    """Bin means for plotting, at most the given number of points."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) <= points:
        return times, values
    edges = np.linspace(0, len(times), points + 1).astype(int)
    return (np.array([times[a:b].mean() for a, b in zip(edges[:-1], edges[1:])]),
            np.array([values[a:b].mean() for a, b in zip(edges[:-1], edges[1:])]))


def plot_ramp(run, temperature, statics, stimulus, output):
    plt = pyplot()
    times = np.array([cycle.time_us for cycle in run.cycles])
    keep = times >= SETTLE_US - 5.0
    times = times[keep]
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    scale = 1e-3
    axes[0].plot(*decimate(times * scale, [temperature(t) for t in times]), color="tab:red")
    axes[0].set_ylabel("temperature (C)")

    temps = [item["temp_c"] for item in statics]
    vpw = np.array([cycle.vpw for cycle in run.cycles])[keep]
    vnw = np.array([cycle.vnw_drop for cycle in run.cycles])[keep]
    lock = np.array([cycle.lock for cycle in run.cycles])[keep]
    axes[1].plot(*decimate(times * scale, vpw), color="tab:blue", label="VPW")
    axes[1].plot(*decimate(times * scale, vnw), color="tab:orange", label="VDD - VNW")
    static_times = times[:: max(1, len(times) // PLOT_POINTS)]
    for key, color in (("vpw", "tab:blue"), ("vnw", "tab:orange")):
        values = [float(np.interp(temperature(t), temps, [item[key] for item in statics])) for t in static_times]
        axes[1].plot(static_times * scale, values, color=color, linestyle="--", linewidth=1)
    axes[1].set_ylabel("forward bias (V)")
    axes[1].legend(loc="upper right", fontsize=8)

    launches = [(time, balance_pct(tn, tp)) for time, tn, tp in run.monitor_runs if time >= SETTLE_US - 5.0]
    if launches:
        axes[2].plot(*decimate([time * scale for time, _ in launches], [value for _, value in launches], 200),
                     color="tab:green")
    axes[2].set_ylabel("monitor balance (%)")
    axes[2].set_xlabel("time (ms)")

    # cycles without LOCK shaded on every panel
    unlocked = times[lock == 0]
    for axis in axes:
        for time in decimate(unlocked, unlocked, 200)[0]:
            axis.axvline(time * scale, color="tab:red", alpha=0.2, linewidth=1)
    held = "LOCK held" if lock.all() else "LOCK lost (red)"
    axes[0].set_title(f"Loop model at tt, 0 to 70 C and back, capture {stimulus.capture_ps:.0f} ps, {held}",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Long records at tt: capture sweep, balance against temperature, noise

def capture_sweep(blocks, stimulus, ratios):
    rows = []
    for ratio in ratios:
        swept = dataclasses.replace(stimulus, capture_ps=ratio * blocks.replica.d0_ps,
                                    window_us=STATIC_WINDOW_US, stop_us=STATIC_WINDOW_US[1] + 0.1)
        run = simulate(blocks, swept)
        vpw, vnw = run.mean_wells()
        errors = [100.0 * cycle.error_ps / swept.capture_ps for cycle in run.window()[::2]]
        rows.append({"ratio": ratio, "locked": run.locked, "vpw": vpw, "vnw": vnw,
                     "error_pct": sum(errors) / len(errors),
                     "at_limit": limit_text(vpw, vnw, blocks.limit_v)})
    return rows


class NoisyArbiter:
    """Blocks whose replica arbiter offset carries seeded Gaussian noise at every decision."""

    def __init__(self, blocks, sigma_ps, seed=1):
        self._blocks = blocks
        self._sigma = sigma_ps
        self._random = np.random.default_rng(seed)

    def __getattr__(self, name):
        return getattr(self._blocks, name)

    @property
    def replica_offset_ps(self):
        return self._blocks.replica_offset_ps + self._sigma * float(self._random.standard_normal())


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("an rms needs two values or more")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def locked_delay_noise(blocks, stimulus, jitter_ps, window_us=(20.0, 220.0), seed=1):
    """Spread of the locked replica delay, in ps rms, from dither alone and with decision noise."""
    long = dataclasses.replace(stimulus, window_us=window_us, stop_us=window_us[1] + 0.1)
    quiet = simulate(blocks, long)
    noisy = simulate(NoisyArbiter(blocks, jitter_ps, seed), long)
    if not (quiet.locked and noisy.locked):
        raise ValueError("the model does not hold lock over the noise window")
    dither = rms([cycle.error_ps for cycle in quiet.window()])
    decision = rms([cycle.error_ps for cycle in noisy.window()])
    return {"dither_ps": dither, "decision_ps": decision, "jitter_ps": jitter_ps,
            "total_ps": math.hypot(decision, jitter_ps), "cycles": len(quiet.window())}


def read_jitter(path):
    figures = parse_run_log(Path(path).read_text(errors="replace"))
    if "jitter_ps" not in figures:
        raise ValueError(f"{path}: no figure jitter_ps")
    if not 0 < figures["jitter_ps"] < 1000:
        raise ValueError(f"{path}: jitter_ps = {figures['jitter_ps']} is not an estimate")
    return figures["jitter_ps"]


def run_noise_bench(out):
    command = ["signoff", "sim", "signoff/krebb.toml", "noise", "--corner", "tt", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise ValueError(f"{' '.join(command)} exited with {result.returncode}")
    return read_jitter(ROOT / out / "spec" / "noise" / "tt" / "run.log"), " ".join(command)


def command_records(arguments):
    temps = arguments.temps
    runs = {temp: CurvesRun("tt", None if ("tt", temp) in NATIVE else temp) for temp in temps}
    found = run_all(list(runs.values()), arguments.runs, arguments.reuse)
    failed = [f"{run.name}: {error}" for run, error in found.items() if isinstance(error, Exception)]
    if failed:
        raise SystemExit("model_records: " + "; ".join(failed))
    blocks, stimulus, points = found[runs[27.0]]
    curves = TemperatureSet([found[run][0] for run in runs.values()])

    ratios = [round(0.80 + 0.01 * k, 2) for k in range(21)]
    sweep = capture_sweep(blocks, stimulus, ratios)
    balance = [static_lock(curves, fixed_capture(stimulus, curves, 27.0), temp)
               for temp in np.arange(0.0, 71.0, 10.0)]
    own = [static_lock(curves, fixed_capture(stimulus, curves, temp), temp) for temp in np.arange(0.0, 71.0, 10.0)]

    noise_out = Path(arguments.runs) / "noise_tt"
    noise_error = None
    try:
        jitter_ps, noise_command = run_noise_bench(noise_out)
        noise = locked_delay_noise(blocks, stimulus, jitter_ps)
    except ValueError as error:
        noise, noise_command, noise_error = None, "", str(error)

    plot_capture(sweep, blocks, stimulus, arguments.capture_plot)
    plot_wells_temperature(balance, own, arguments.loop, arguments.wells_plot)
    plot_replica(blocks, points, arguments.replica_plot)
    loop_note = loop_run_note(arguments.loop) if arguments.loop else None
    text = records_document(sweep, balance, own, noise, noise_command, noise_error, runs, stimulus, blocks,
                            arguments, loop_note)
    Path(arguments.output).write_text(text)
    return 1 if noise_error else 0


def records_document(sweep, balance, own, noise, noise_command, noise_error, runs, stimulus, blocks, arguments,
                     loop_note):
    lines = ["# Loop model records at tt", "",
             "These records run the loop model longer and wider than CI does, at tt on curves fitted to block "
             "runs (the blocks as schematics, krebb_core from its extracted layout). Every figure and picture "
             f"here comes from the model unless it says otherwise. This file was generated by "
             f"`{arguments.command}` (tools/model_records.py) and should not be edited by hand.", "",
             "| curves | command |", "|---|---|"]
    for temp, run in runs.items():
        lines.append(f"| tt, {temp:g} C | `{run.describe(arguments.runs)}` |")
    lines += ["", "## Lock error against the capture edge", "",
              "The capture edge is swept from 0.80 to 1.00 of the unbiased replica delay "
              f"(D0 = {blocks.replica.d0_ps:.1f} ps at tt, 27 C). With the edge early the wells run into their "
              "limit trips and the replica can't reach it. Towards D0 less bias is needed, and at D0 the "
              "wells sit at zero, where LOCK never rises because every common decision has the same sign. "
              f"The limit trips are {blocks.limit_v['p']:.3f} V (VPW) and "
              f"{blocks.limit_v['n']:.3f} V (VDD - VNW). Figures are means over {STATIC_WINDOW_US[0]:g} to "
              f"{STATIC_WINDOW_US[1]:g} us.", "",
              "| capture / D0 | locked | lock error (%) | VPW (V) | VDD - VNW (V) | within 20 mV of its limit |",
              "|---|---|---|---|---|---|"]
    for row in sweep:
        lines.append(f"| {row['ratio']:.2f} | {'yes' if row['locked'] else 'no'} | {row['error_pct']:+.3f} "
                     f"| {row['vpw']:.3f} | {row['vnw']:.3f} | {row['at_limit']} |")
    locked = [row["ratio"] for row in sweep if row["locked"]]
    if locked:
        lines += ["", f"The model holds lock from {min(locked):.2f} to {max(locked):.2f} of D0 in this sweep.", ""]
    lines += [f"![capture sweep](model_capture_tt.png)", "",
              "## Balance point against temperature", "",
              "The balance point is where the loop settles with the replica on its edge and the monitors "
              "level. It is given twice below, with the capture edge held at 0.94 D0 of 27 C as a clock "
              "would hold it, and with the edge at 0.94 D0 of each temperature as the loop bench places it at "
              "a corner. Curves were simulated at "
              + ", ".join(f"{temp:g}" for temp in runs) + " C, and the model blends them linearly between.", "",
              "| temperature (C) | VPW, edge fixed (V) | VDD - VNW, edge fixed (V) | balance (%) "
              "| VPW, edge at 0.94 D0(T) (V) | VDD - VNW, edge at 0.94 D0(T) (V) | balance (%) |",
              "|---|---|---|---|---|---|---|"]
    for fixed, moving in zip(balance, own):
        lines.append(f"| {fixed['temp_c']:g} | {fmt(fixed['vpw'], 3)} | {fmt(fixed['vnw'], 3)} "
                     f"| {fmt(fixed['balance_pct'], 2, True) or 'unlocked'} | {fmt(moving['vpw'], 3)} "
                     f"| {fmt(moving['vnw'], 3)} | {fmt(moving['balance_pct'], 2, True) or 'unlocked'} |")
    lines += ["", "![locked wells against temperature](model_wells_temperature.png)", ""]
    if loop_note:
        lines += [loop_note, ""]
    else:
        lines += ["No transistor loop run was given, so the picture shows the model alone.", ""]

    lines += ["## Noise of the locked delay", ""]
    if noise is None:
        lines += [f"No noise estimate was made: {noise_error}", ""]
    else:
        lines += ["The locked replica delay wanders for two reasons that the model can show. The loop dithers "
                  "around its lock point by fine steps, and the arbiter decides on an edge that carries the "
                  "replica's own jitter, so some decisions are wrong. We take the replica jitter from the noise "
                  f"bench (`{noise_command}`), an estimate from .noise, because ngspice devices are silent in "
                  "transient. The model then adds that jitter to the replica arbiter's offset at every decision "
                  "from a seeded Gaussian draw. The total adds the jitter itself in root-sum-square, since it "
                  f"rides on every edge. All of it is an estimate, over {noise['cycles']} locked cycles.", "",
                  "| figure | ps rms |", "|---|---|",
                  f"| dither of the locked delay, model | {noise['dither_ps']:.2f} |",
                  f"| with decision noise from the jitter, model | {noise['decision_ps']:.2f} |",
                  f"| replica jitter, .noise estimate (schematic) | {noise['jitter_ps']:.2f} |",
                  f"| total, estimate | {noise['total_ps']:.2f} |", ""]

    lines += ["## Replica delay against bias", "",
              "The replica run simulates six copies of the LAUNCH and CAPTURE buffers, the replica and its "
              "arbiter at fixed wells (schematic), and the model fits ln D with six coefficients. The fit has "
              "as many coefficients as points, so it passes through every point, and the curves between them "
              "are the fit's assumption.", "",
              "![replica delay against bias](model_replica_bias.png)", ""]
    return "\n".join(lines)


def shown_path(folder):
    """A run folder from its build folder on, as it would lie in a clone."""
    parts = Path(folder).resolve().parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(folder)


def loop_run_note(folder):
    report = Path(folder).parents[1] / "report.json"
    note = (f"The filled markers are the transistor loop bench at each corner (its own process, supply and "
            f"temperature, extracted krebb_core, other blocks schematic), read from the loop run logs of a "
            f"sign-off run ({shown_path(folder)}).")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (OSError, ValueError, KeyError):
        return note + " That run has no report.json, so which cells it simulated is not known."
    checked = [name for name in sorted(inputs) if name.startswith(("cells/", "tb/loop", "rtl/"))]
    changed = [name for name in checked if not (ROOT / name).is_file()
               or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != inputs[name]]
    if changed:
        return note + " Its report.json shows cells that differ from this commit's: " + ", ".join(changed) + "."
    return (note + f" Its report.json shows the same {len(checked)} cell and loop deck files as this "
            "commit, by their SHA-256.")


def plot_capture(sweep, blocks, stimulus, output):
    plt = pyplot()
    ratios = [row["ratio"] for row in sweep]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    top.plot(ratios, [row["error_pct"] for row in sweep], marker="o", markersize=3)
    unlocked = [row for row in sweep if not row["locked"]]
    top.scatter([row["ratio"] for row in unlocked], [row["error_pct"] for row in unlocked], color="tab:red",
                zorder=3, s=18, label="not locked")
    for limit in (-LOCK_LIMIT_PCT, LOCK_LIMIT_PCT):
        top.axhline(limit, color="0.5", linestyle="--", linewidth=1)
    top.set_ylabel("lock error (%)")
    if unlocked:
        top.legend(loc="upper right", fontsize=8)
    bottom.plot(ratios, [row["vpw"] for row in sweep], marker="o", markersize=3, label="VPW")
    bottom.plot(ratios, [row["vnw"] for row in sweep], marker="s", markersize=3, label="VDD - VNW")
    bottom.axhline(blocks.limit_v["p"], color="tab:blue", linestyle=":", linewidth=1)
    bottom.axhline(blocks.limit_v["n"], color="tab:orange", linestyle=":", linewidth=1)
    bottom.set_ylabel("well bias (V)")
    bottom.set_xlabel("capture edge / D0")
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title(f"Loop model at tt, 27 C, D0 = {blocks.replica.d0_ps:.0f} ps", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_wells_temperature(fixed, moving, loop_folder, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    temps = [item["temp_c"] for item in fixed]
    axis.plot(temps, [item["vpw"] for item in fixed], color="tab:blue", label="VPW, edge fixed")
    axis.plot(temps, [item["vnw"] for item in fixed], color="tab:orange", label="VDD - VNW, edge fixed")
    axis.plot(temps, [item["vpw"] for item in moving], color="tab:blue", linestyle="--", linewidth=1,
              label="VPW, edge at 0.94 D0(T)")
    axis.plot(temps, [item["vnw"] for item in moving], color="tab:orange", linestyle="--", linewidth=1,
              label="VDD - VNW, edge at 0.94 D0(T)")
    if loop_folder:
        wells = transistor_points(loop_folder)
        for corner, (temp, vpw, vnw) in wells.items():
            axis.scatter([temp], [vpw], color="tab:blue", marker="o", zorder=3)
            axis.scatter([temp], [vnw], color="tab:orange", marker="s", zorder=3)
            axis.annotate(corner, (temp, max(vpw, vnw)), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("locked forward bias (V)")
    axis.set_ylim(0, 0.55)
    axis.legend(loc="upper left", fontsize=7)
    axis.set_title("Locked wells at tt, model" + (" (markers: transistor loop)" if loop_folder else ""),
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def transistor_points(loop_folder):
    """(temperature, VPW, VDD - VNW) of the loop bench at each corner that has a log."""
    from plot_datasheet import locked_wells
    corners = {corner["name"]: corner for corner in corner_table()}
    present = [name for name in CORNERS if (Path(loop_folder) / name / "run.log").is_file()]
    if not present:
        raise ValueError(f"{loop_folder}: no loop run log at any corner")
    wells = locked_wells(loop_folder, present)
    return {name: (corners[name]["temp"], *wells[name]) for name in present}


def corner_table():
    import tomllib
    return tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())["corner"]


def plot_replica(blocks, points, output):
    if len(points) < 6:
        raise ValueError("the curves carry no replica points")
    plt = pyplot()
    replica = blocks.replica
    sweep = np.linspace(0.0, 0.5, 51)
    middle = 0.225
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    # label, colour, (x, y) along the sweep, and the block-run points that lie on it
    shapes = (("VPW swept, VDD - VNW = 0.225 V", "tab:blue", lambda v: (v, middle), lambda x, y: (x, y == middle)),
              ("VDD - VNW swept, VPW = 0.225 V", "tab:orange", lambda v: (middle, v), lambda x, y: (y, x == middle)),
              ("both swept together", "tab:green", lambda v: (v, v), lambda x, y: (x, x == y)))
    for label, color, place, along in shapes:
        axis.plot(sweep, [replica.delay_ps(*place(v)) for v in sweep], color=color, label=label)
        chosen = [(along(x, y)[0], delay) for x, y, delay in points if along(x, y)[1]]
        axis.scatter([v for v, _ in chosen], [delay for _, delay in chosen], color=color, zorder=3)
    axis.set_xlabel("forward bias (V)")
    axis.set_ylabel("replica delay REP - CAP (ps)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Replica at tt, 27 C: block run (points, schematic) and model fit", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="folder of the model_curves runs")
    parser.add_argument("--reuse", action="store_true", help="read curves.json from earlier runs in --runs")
    parser.add_argument("--command", default="", help="the command named in the document")
    commands = parser.add_subparsers(dest="record", required=True)

    budget_parser = commands.add_parser("budget", help="error budget at every corner")
    budget_parser.add_argument("--corners", nargs="+", default=CORNERS)
    budget_parser.add_argument("--output", default="doc/model_budget.md")

    ramp = commands.add_parser("ramp", help="temperature ramps from 0 to 70 C and back")
    ramp.add_argument("--corners", nargs="+", default=["tt"])
    ramp.add_argument("--temps", nargs="+", type=float, default=[0.0, 27.0, 70.0])
    ramp.add_argument("--ramp-us", nargs="+", type=float, default=RAMP_US)
    ramp.add_argument("--capture-ratio", type=float, default=0.94)
    ramp.add_argument("--capture-temp", type=float, default=27.0)
    ramp.add_argument("--output", default="doc/model_ramp.md")
    ramp.add_argument("--plot", default="doc/model_ramp_tt.png")

    records = commands.add_parser("records", help="capture sweep, balance point, noise and datasheet curves at tt")
    records.add_argument("--temps", nargs="+", type=float, default=[0.0, 27.0, 70.0])
    records.add_argument("--loop", help="loop bench folder of a sign-off run, for the transistor points")
    records.add_argument("--output", default="doc/model_records.md")
    records.add_argument("--capture-plot", default="doc/model_capture_tt.png")
    records.add_argument("--wells-plot", default="doc/model_wells_temperature.png")
    records.add_argument("--replica-plot", default="doc/model_replica_bias.png")
    arguments = parser.parse_args(argv)
    if not arguments.command:
        arguments.command = "python tools/model_records.py " + " ".join(argv if argv is not None else sys.argv[1:])
    if arguments.record == "records" and 27.0 not in arguments.temps:
        parser.error("the records need the curves at 27 C")
    handler = {"budget": command_budget, "ramp": command_ramp, "records": command_records}[arguments.record]
    return handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
