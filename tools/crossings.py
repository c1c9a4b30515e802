#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md."""

import argparse
import concurrent.futures
import sys
import tomllib
from pathlib import Path

from early_figures import meets, run_corner, worst

CONFIG = "tools/crossings.toml"
RUNS = Path("build/signoff/crossings")

# Benches in the order of the table. A bench with no row below is recorded with every figure
# it prints, against no budget.
BENCHES = ["replica", "monitor", "bias", "ref", "wdrv"]

# bench, figure, unit, check, the plan's budget, the crossings it holds at (None: every one)
FIGURES = [
    ("replica", "d0_ns", "ns", ("max", 40.0), "under 40 at ss", {"process": "ss"}),
    ("replica", "fbb_speedup_pct", "%", ("min", 8.0), "8 or more at 0.4 V", None),
    ("replica", "fbb_speedup_pct", "%", ("min", 10.0), "10 or more at ss, 1.4 V, 0 C",
     {"process": "ss", "vdd": 1.4, "temp": 0}),
    ("replica", "fbb_speedup_limit_pct", "%", None, "speed-up at the 0.44 V limit", None),
    ("monitor", "sel_n", "", ("min", 4.0), "4 or more", None),
    ("monitor", "sel_p", "", ("min", 4.0), "4 or more", None),
    ("monitor", "tn_ns", "ns", ("max", 400.0), "under 400", None),
    ("monitor", "tp_ns", "ns", ("max", 400.0), "under 400", None),
    ("monitor", "flip_vpw_v", "V", None, "flip point, VNW at VDD - 0.25 V", None),
    ("bias", "vbn_shift_mv", "mV", None, "VBN change from 1.4 to 1.8 V", None),
    ("bias", "vbp_shift_mv", "mV", None, "VDD - VBP change from 1.4 to 1.8 V", None),
    ("wdrv", "step_p_mv", "mV", ("range", 8.0, 16.0), "8 to 16", None),
    ("wdrv", "step_n_mv", "mV", ("range", 8.0, 16.0), "8 to 16", None),
    ("wdrv", "fine_p_mv", "mV", None, "a quarter of the coarse step", None),
    ("wdrv", "fine_n_mv", "mV", None, "a quarter of the coarse step", None),
    ("wdrv", "lim_p_v", "V", ("range", 0.40, 0.48), "0.40 to 0.48 in a coarse train", None),
    ("wdrv", "lim_n_v", "V", ("range", 0.40, 0.48), "0.40 to 0.48 in a coarse train", None),
    ("wdrv", "lim_held_p_v", "V", ("range", 0.40, 0.48), "0.40 to 0.48 with the pump held on", None),
    ("wdrv", "lim_held_n_v", "V", ("range", 0.40, 0.48), "0.40 to 0.48 with the pump held on", None),
    ("wdrv", "held_p_max_v", "V", ("max", 0.5), "under 0.5 with the pump held on", None),
    ("wdrv", "held_n_max_v", "V", ("max", 0.5), "under 0.5 with the pump held on", None),
    ("wdrv", "ref_p_v", "V", None, "limit reference, idle", None),
    ("wdrv", "ref_n_v", "V", None, "limit reference, idle", None),
    ("wdrv", "driver_idle_uw", "uW", None, "2 at tt, 1.8 V, 27 C", None),
]

CORNER_KEYS = ("name", "process", "vdd", "temp")


def own_corners(path):
    """Corners a configuration defines itself, not those of the files it includes."""
    data = tomllib.loads(Path(path).read_text())
    corners = data.get("corner", [])
    if not corners:
        raise ValueError(f"{path} defines no corner")
    for corner in corners:
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise ValueError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
        if not isinstance(corner["vdd"], (int, float)) or not isinstance(corner["temp"], (int, float)):
            raise ValueError(f"{path}: corner {corner['name']} has a supply or temperature that is not a number")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a corner name is repeated")
    return corners


def bench_names(path, root=Path(".")):
    """Names of the benches a configuration holds, through its includes."""
    data = tomllib.loads((root / path).read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    names = []
    for include in includes:
        names += bench_names(include, root)
    return names + [bench["name"] for bench in data.get("bench", [])]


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


def describe(corner):
    passives = corner.get("cap", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def rows_for(bench, results):
    """Table rows of one bench: its rows in FIGURES, or every figure its runs printed."""
    listed = [row for row in FIGURES if row[0] == bench]
    if listed:
        return listed
    printed = sorted({name for result in results.values() if isinstance(result, dict) for name in result})
    return [(bench, name, "", None, "recorded only", None) for name in printed]


def judge(row, results, corners):
    """Cells of one table row, its worst crossing, whether it is met, and its misses."""
    bench, name, unit, check, budget, condition = row
    cells, judged, misses, unjudged = [], {}, [], []
    for corner in corners:
        result = results[corner["name"]]
        held = check is not None and applies(condition, corner)
        if isinstance(result, Exception):
            cells.append("run failed")
            if held:
                unjudged.append(corner["name"])
            continue
        if name not in result:
            cells.append("not printed")
            if held:
                unjudged.append(corner["name"])
            continue
        value = result[name]
        cell = f"{value:.4g}"
        if held:
            judged[corner["name"]] = value
            if not meets(value, check):
                cell += " (missed)"
                misses.append((corner["name"], value))
        cells.append(cell)
    if check is None:
        return cells, "", "no budget", misses
    if not judged and not unjudged:
        return cells, "", "no crossing to judge", misses
    worst_cell = worst(judged, check) if judged else ""
    if unjudged:
        met = "no, " + ("run failed" if any(isinstance(results[c], Exception) for c in unjudged) else "not printed")
    else:
        met = "no" if misses else "yes"
    return cells, worst_cell, met, misses


def table(results, corners, benches, available):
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
        for row in rows_for(bench, results[bench]):
            cells, worst_cell, met, row_misses = judge(row, results[bench], corners)
            _, name, unit, _, budget, _ = row
            label = f"{bench}.{name}" + (f" ({unit})" if unit else "")
            lines.append(f"| {label} | {budget} | " + " | ".join(cells) + f" | {worst_cell} | {met} |")
            misses += [(label, corner, value, budget) for corner, value in row_misses]
    return "\n".join(lines), misses, failed


def document(body, misses, results, corners, config):
    parts = ["# Crossings\n",
             f"Generated by tools/crossings.py (`make crossings`) from schematic runs of each block's "
             f"shortest bench with `signoff sim {config}`, one run for each crossing below; do not "
             "edit by hand. The budgets are the plan's for each block, and a figure of -1 means that "
             "the bench found no event to measure.\n",
             "| crossing | process, supply, temperature, passives |", "|---|---|"]
    parts += [f"| {corner['name']} | {describe(corner)} |" for corner in corners]
    parts += ["", body, ""]
    if misses:
        parts.append("Budgets missed:\n")
        parts += [f"- {label} at {corner}: {value:.4g} against {budget}" for label, corner, value, budget in misses]
        parts.append("")
    errors = [f"- {bench} at {corner}: {result}" for bench, by_corner in results.items()
              for corner, result in by_corner.items() if isinstance(result, Exception)]
    if errors:
        parts.append("Runs that failed:\n")
        parts += errors
        parts.append("")
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args()

    corners = own_corners(arguments.config)
    available = set(bench_names(arguments.config))
    unknown = [bench for bench in arguments.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"not in the table of benches: {', '.join(unknown)}")
    runnable = [bench for bench in arguments.benches if bench in available]

    # Every run is a bench at one crossing on one core, in a folder of its own.
    jobs = [(bench, corner["name"]) for bench in runnable for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {job: pool.submit(run_corner, arguments.config, job[0], job[1], RUNS / job[0] / job[1])
                   for job in jobs}
        results = {bench: {} for bench in runnable}
        for (bench, corner), future in futures.items():
            results[bench][corner] = future.result()

    body, misses, failed = table(results, corners, BENCHES, available)
    Path(arguments.output).write_text(document(body, misses, results, corners, arguments.config))
    print(body)
    for label, corner, value, budget in misses:
        print(f"missed: {label} at {corner}: {value:.4g} against {budget}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
