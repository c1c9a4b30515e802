#!/usr/bin/env python3
"""Block figures from `signoff sim` runs of the block benches, over the corners or the crossings."""

import argparse
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = "signoff/krebb.toml"


@dataclasses.dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    unit: str = ""
    check: tuple | None = None
    # Conditions on process, vdd and temp, any of which holds the check; None holds it everywhere.
    # A corner name stands for that corner's conditions.
    where: tuple | None = None
    note: str = ""
    spec: str = ""


# A row with spec takes its unit, check and corners from that row of the sign-off configuration, so
# the two can't disagree. The others carry a block budget that has no row there, or only words for a
# figure that is recorded.
FIGURES = [
    Row("replica", "d0_ns", "ns", ("range", 3.0, 6.0), where=("tt",)),
    Row("replica", "d0_ns", "ns", ("max", 40.0), where=({"process": "ss"},)),
    Row("replica", "fbb_speedup_pct", "%", ("min", 8.0), note="at 0.4 V"),
    Row("replica", "fbb_speedup_pct", spec="fbb_speedup"),
    Row("replica", "fbb_speedup_limit_pct", "%", note="speed-up at the 0.44 V limit"),

    Row("monitor", "flip_vpw_v", spec="flip_vpw"),
    Row("monitor", "flip_vnw_v", spec="flip_vnw"),
    Row("monitor", "t_bal_ns", spec="line_delay_balanced"),
    Row("monitor", "tn0_ns", spec="n_line_delay_unbiased"),
    Row("monitor", "tp0_ns", spec="p_line_delay_unbiased"),
    Row("monitor", "sel_n", spec="n_line_selectivity"),
    Row("monitor", "sel_p", spec="p_line_selectivity"),
    Row("monitor", "pn_mv", "mV", note="P/N correction held at the flip point"),

    Row("bias", "shift_mv", spec="balance_supply_shift"),
    Row("bias", "imon_na", spec="monitor_current"),
    Row("bias", "settle_us", spec="bias_settle"),
    Row("bias", "bias_power_uw", spec="bias_power"),
    Row("bias", "lines_uw", spec="line_power"),
    Row("bias", "kick_vbn_mv", "mV", note="largest move of VBN in a launch"),
    Row("bias", "kick_vbp1_mv", "mV", note="largest move of VBP1 in a launch"),
    Row("bias", "kick_vbp2_mv", "mV", note="largest move of VBP2 in a launch"),

    Row("ref", "iout_na", spec="ref_current"),
    Row("ref", "supply_pct", spec="ref_supply"),
    Row("ref", "start_us", spec="ref_start"),
    Row("ref", "ref_power_uw", spec="ref_power"),

    Row("wdrv", "step_p_mv", spec="pump_step_p"),
    Row("wdrv", "step_n_mv", spec="pump_step_n"),
    Row("wdrv", "fine_p_mv", "mV", note="a quarter of the coarse step"),
    Row("wdrv", "fine_n_mv", "mV", note="a quarter of the coarse step"),
    Row("wdrv", "lim_p_v", spec="well_limit_p"),
    Row("wdrv", "lim_n_v", spec="well_limit_n"),
    Row("wdrv", "lim_held_p_v", "V", ("range", 0.40, 0.48), note="with the pump held on"),
    Row("wdrv", "lim_held_n_v", "V", ("range", 0.40, 0.48), note="with the pump held on"),
    Row("wdrv", "held_p_max_v", "V", ("max", 0.5), note="with the pump held on"),
    Row("wdrv", "held_n_max_v", "V", ("max", 0.5), note="with the pump held on"),
    Row("wdrv", "ref_p_v", "V", note="limit reference, idle"),
    Row("wdrv", "ref_n_v", "V", note="limit reference, idle"),
    Row("wdrv", "driver_idle_uw", "uW", note="2 at tt, 1.8 V, 27 C"),
]

BENCHES = list(dict.fromkeys(row.bench for row in FIGURES))


@dataclasses.dataclass(frozen=True)
class Record:
    title: str
    target: str
    config: str
    corners: str
    output: str
    column: str


RECORDS = {
    "early": Record("Early block figures", "make early", SIGNOFF_CONFIG, "signoff/corners.toml",
                    "doc/early_figures.md", "corner"),
    "crossings": Record("Crossings", "make crossings", "tools/crossings.toml", "tools/crossings.toml",
                        "doc/crossings.md", "crossing"),
}

CORNER_KEYS = ("name", "process", "vdd", "temp")
CONDITION_KEYS = ("process", "vdd", "temp")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUMMARY_WORD = re.compile(r"[A-Za-z_][\w.]*=\S+")


# Configurations

def chain(path, root=ROOT):
    """A configuration and the files it includes, each as parsed TOML."""
    data = tomllib.loads((root / path).read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    files = []
    for include in includes:
        files += chain(include, root)
    return files + [data]


def bench_names(path, root=ROOT):
    return [bench["name"] for data in chain(path, root) for bench in data.get("bench", [])]


def check_corner(corner, path):
    missing = [key for key in CORNER_KEYS if key not in corner]
    if missing:
        raise ValueError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    if not all(isinstance(corner[key], (int, float)) for key in ("vdd", "temp")):
        raise ValueError(f"{path}: corner {corner['name']} has a supply or temperature that is not a number")


def own_corners(path, root=ROOT):
    """Corners a configuration defines itself, not those of the files it includes."""
    corners = tomllib.loads((root / path).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{path} defines no corner")
    for corner in corners:
        check_corner(corner, path)
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a corner name is repeated")
    return corners


# Budgets

def spec_check(spec):
    if "min" in spec and "max" in spec:
        return ("range", float(spec["min"]), float(spec["max"]))
    if "min" in spec:
        return ("min", float(spec["min"]))
    if "max" in spec:
        return ("max", float(spec["max"]))
    raise ValueError(f"row {spec['name']} has no limit")


def resolve(rows=FIGURES, config=SIGNOFF_CONFIG, root=ROOT):
    """The rows with their budgets filled in from the sign-off configuration and its corners."""
    files = chain(config, root)
    specs = {spec["name"]: spec for data in files for spec in data.get("spec", [])}
    corners = {}
    for data in files:
        for corner in data.get("corner", []):
            check_corner(corner, config)
            corners[corner["name"]] = corner

    def condition(place):
        if isinstance(place, dict):
            return place
        if place not in corners:
            raise ValueError(f"{config} has no corner {place}")
        return {key: corners[place][key] for key in CONDITION_KEYS}

    resolved = []
    for row in rows:
        if row.spec:
            spec = specs.get(row.spec)
            if spec is None:
                raise ValueError(f"{config} has no row {row.spec}")
            if spec.get("figure") != f"{row.bench}.{row.figure}":
                raise ValueError(f"row {row.spec} judges {spec.get('figure')}, not {row.bench}.{row.figure}")
            # A row swept over conditions or mismatch samples can't be judged from one run a corner.
            for key in ("at", "samples"):
                if key in spec:
                    raise ValueError(f"row {row.spec} has {key}, which one run at each corner can't judge")
            places = spec.get("corners")
            row = dataclasses.replace(row, unit=spec.get("unit", ""), check=spec_check(spec),
                                      where=tuple(places) if places else None)
        if row.where is not None:
            row = dataclasses.replace(row, where=tuple(condition(place) for place in row.where))
        resolved.append(row)
    return resolved


def applies(condition, corner):
    if condition is None:
        return True
    for key, value in condition.items():
        if isinstance(value, (int, float)):
            if abs(corner[key] - value) > 1e-9:
                return False
        elif corner[key] != value:
            return False
    return True


def holds(row, corner):
    if row.check is None:
        return False
    return row.where is None or any(applies(condition, corner) for condition in row.where)


def describe_condition(condition):
    words = [condition["process"]] if "process" in condition else []
    if "vdd" in condition:
        words.append(f"{condition['vdd']:g} V")
    if "temp" in condition:
        words.append(f"{condition['temp']:g} C")
    return ", ".join(words)


def budget_text(row):
    if row.check is None:
        return row.note or "recorded"
    unit = f" {row.unit}" if row.unit and row.unit != "%" else row.unit
    kind = row.check[0]
    if kind == "min":
        text = f"{row.check[1]:g}{unit} or more"
    elif kind == "max":
        text = f"under {row.check[1]:g}{unit}"
    else:
        text = f"{row.check[1]:g} to {row.check[2]:g}{unit}"
    if row.where is not None:
        text += " at " + " or ".join(describe_condition(condition) for condition in row.where)
    return text + (f" {row.note}" if row.note else "")


def describe(corner):
    passives = corner.get("cap", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


# Runs

def parse_run_log(text):
    """Figures a deck printed as lines 'name = value'; the last value of a name counts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unparsed value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{match.group(1)} is {value}")
        figures[match.group(1)] = value
    if not figures:
        raise ValueError("the run printed no figure")
    return figures


def check_sim_output(text, bench, corner):
    """Raise unless `signoff sim` reported the run as done."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise ValueError(f"{bench} at {corner}: expected one result line, found {len(lines)} ({last[0]})")
    # signoff gives a fault as free text in place of the figures, so only a list of name=value counts as done.
    summary = lines[0][len(prefix):]
    words = re.sub(r" and \d+ more$", "", summary).split(", ")
    if not all(SUMMARY_WORD.fullmatch(word) for word in words):
        raise ValueError(f"{bench} at {corner}: {summary}")


def run_corner(config, bench, corner, out, root=ROOT):
    """One `signoff sim` run on one core: its figures, or the error that stopped it."""
    try:
        # The block figures are nominal, so the mismatch rows' samples are left out.
        process = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", "1",
                                  "--samples", "0"],
                                 capture_output=True, text=True, cwd=root)
        check_sim_output(process.stdout + process.stderr, bench, corner)
        return parse_run_log((root / out / "spec" / bench / corner / "run.log").read_text(errors="replace"))
    except (ValueError, OSError) as error:
        return error


# Judgement

def meets(value, check):
    kind = check[0]
    if kind == "min":
        return value >= check[1]
    if kind == "max":
        # Benches print -1 for a missing event, so as in signoff a negative value never meets a lone maximum.
        return value <= check[1] and (value >= 0 or check[1] < 0)
    if kind == "range":
        return check[1] <= value <= check[2]
    raise ValueError(f"unknown check {kind}")


def shortfall(value, check):
    kind = check[0]
    if kind == "min":
        return check[1] - value
    if kind == "max":
        return value - check[1]
    return max(check[1] - value, value - check[2])


def worst(values, check):
    """The corner whose value lies furthest on the failing side of the check, a miss before any pass."""
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda corner: (not meets(values[corner], check), shortfall(values[corner], check)))


def judge(row, results, corners):
    """Cells of one table row, its worst corner, whether it is met, and its misses."""
    cells, judged, misses, unjudged = [], {}, [], []
    for corner in corners:
        result = results[corner["name"]]
        held = holds(row, corner)
        if isinstance(result, Exception):
            cells.append("run failed")
            if held:
                unjudged.append(corner["name"])
            continue
        if row.figure not in result:
            cells.append("not printed")
            if held:
                unjudged.append(corner["name"])
            continue
        value = result[row.figure]
        cell = f"{value:.4g}"
        if held:
            judged[corner["name"]] = value
            if not meets(value, row.check):
                cell += " (missed)"
                misses.append((corner["name"], value))
        cells.append(cell)
    if row.check is None:
        return cells, "", "no budget", misses
    if not judged and not unjudged:
        return cells, "", "not held here", misses
    worst_cell = worst(judged, row.check) if judged else ""
    if unjudged:
        met = "no, " + ("run failed" if any(isinstance(results[c], Exception) for c in unjudged) else "not printed")
    else:
        met = "no" if misses else "yes"
    return cells, worst_cell, met, misses


def shown(rows, corners):
    """The rows of a table, less a budget held at none of its corners where another row shows that figure."""
    def useful(row):
        return row.check is None or any(holds(row, corner) for corner in corners)

    figures = {(row.bench, row.figure) for row in rows if useful(row)}
    return [row for row in rows if useful(row) or (row.bench, row.figure) not in figures]


def label(row):
    return f"{row.bench}.{row.figure}" + (f" ({row.unit})" if row.unit else "")


def table(rows, results, corners, benches, available):
    """The record as markdown, the list of misses and whether any run failed."""
    header = "| figure | budget | " + " | ".join(corner["name"] for corner in corners) + " | worst | met |"
    lines = [header, "|" + "---|" * (len(corners) + 4)]
    misses, failed = [], False
    for bench in benches:
        if bench not in available:
            lines.append(f"| {bench} | | " + " | ".join("no bench" for _ in corners)
                         + " | | no, the configuration has no such bench |")
            continue
        if bench not in results:
            lines.append(f"| {bench} | | " + " | ".join("not run" for _ in corners) + " | | no, not run |")
            continue
        failed |= any(isinstance(result, Exception) for result in results[bench].values())
        for row in shown([row for row in rows if row.bench == bench], corners):
            cells, worst_cell, met, row_misses = judge(row, results[bench], corners)
            budget = budget_text(row)
            lines.append(f"| {label(row)} | {budget} | " + " | ".join(cells) + f" | {worst_cell} | {met} |")
            misses += [(label(row), corner, value, budget) for corner, value in row_misses]
    return "\n".join(lines), misses, failed


def document(record, body, misses, results, corners):
    parts = [f"# {record.title}\n",
             f"Generated by tools/early_figures.py (`{record.target}`) from runs of the block benches with "
             f"`signoff sim {record.config}`, one for each {record.column} below. Do not edit it by hand. "
             "The budgets are the block budgets of the krebb architecture (Blocks and Budgets), taken from the "
             "rows of the sign-off configuration where it has one. A bench prints -1 for a figure whose event it "
             "did not find, and a line delay of 10,000 ns for a line that never arrived.\n",
             f"| {record.column} | process, supply, temperature, passives |", "|---|---|"]
    parts += [f"| {corner['name']} | {describe(corner)} |" for corner in corners]
    parts += ["", body, ""]
    if misses:
        parts.append("Budgets missed:\n")
        parts += [f"- {name} at {corner}: {value:.4g} against {budget}" for name, corner, value, budget in misses]
        parts.append("")
    errors = [f"- {bench} at {corner}: {result}" for bench, by_corner in results.items()
              for corner, result in by_corner.items() if isinstance(result, Exception)]
    if errors:
        parts.append("Runs that failed:\n")
        parts += errors
        parts.append("")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--output")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args(argv)
    record = RECORDS[arguments.record]
    unknown = [bench for bench in arguments.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"not in the table of benches: {', '.join(unknown)}")

    rows = resolve()
    corners = own_corners(record.corners)
    available = set(bench_names(record.config))
    runnable = [bench for bench in arguments.benches if bench in available]
    runs = Path("build/signoff") / arguments.record

    # Every run is one bench at one corner on one core, in a folder of its own, since signoff empties it.
    jobs = [(bench, corner["name"]) for bench in runnable for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {job: pool.submit(run_corner, record.config, job[0], job[1], runs / job[0] / job[1])
                   for job in jobs}
        results = {bench: {} for bench in runnable}
        for (bench, corner), future in futures.items():
            results[bench][corner] = future.result()

    body, misses, failed = table(rows, results, corners, BENCHES, available)
    output = Path(arguments.output) if arguments.output else ROOT / record.output
    output.write_text(document(record, body, misses, results, corners))
    print(body)
    for name, corner, value, budget in misses:
        print(f"missed: {name} at {corner}: {value:.4g} against {budget}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
