#!/usr/bin/env python3
"""Early block figures over the five corners, from `signoff sim` runs of the block benches."""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CONFIG = "signoff/krebb.toml"
RUNS = Path("build/signoff/early")

# figure, bench, unit, budget check, budget text, corners the budget applies to
FIGURES = [
    ("d0_ns", "replica", "ns", None, "3 to 6 at tt, under 40 at ss", None),
    ("fbb_speedup_pct", "replica", "%", ("min", 8.0), "8 or more at 0.4 V", None),
    ("fbb_speedup_pct", "replica", "%", ("min", 10.0), "10 or more at 0.4 V at ss", ["ss"]),
    ("fbb_speedup_limit_pct", "replica", "%", None, "speed-up at the 0.44 V limit", None),
    ("sel_n", "monitor", "", ("min", 4.0), "4 or more", None),
    ("sel_p", "monitor", "", ("min", 4.0), "4 or more", None),
    ("flip_vpw_v", "monitor", "V", None, "flip point, VNW at VDD - 0.25 V", None),
    ("t_bal_ns", "monitor", "ns", ("max", 400.0), "under 400 at ss", ["ss"]),
    ("vbn_shift_mv", "bias", "mV", None, "VBN change from 1.4 to 1.8 V", None),
    ("vbp_shift_mv", "bias", "mV", None, "VDD - VBP change from 1.4 to 1.8 V", None),
    ("tn_ns", "bias", "ns", None, "N-line at 1.4 V, wells at 0.25 V", None),
    ("tp_ns", "bias", "ns", None, "P-line at 1.4 V, wells at 0.25 V", None),
    ("step_p_mv", "wdrv", "mV", ("range", 8.0, 16.0), "8 to 16", None),
    ("step_n_mv", "wdrv", "mV", ("range", 8.0, 16.0), "8 to 16", None),
    ("lim_p_v", "wdrv", "V", ("range", 0.40, 0.48), "0.40 to 0.48", None),
    ("lim_n_v", "wdrv", "V", ("range", 0.40, 0.48), "0.40 to 0.48", None),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"^\S+ \S+: ngspice: ")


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
    if FAILED_RUN.match(lines[0]):
        raise ValueError(f"{bench} at {corner}: {lines[0][len(prefix):]}")


def meets(value, check):
    kind = check[0]
    if kind == "min":
        return value >= check[1]
    if kind == "max":
        return value <= check[1]
    if kind == "range":
        return check[1] <= value <= check[2]
    raise ValueError(f"unknown check {kind}")


def worst(values, check):
    """The corner whose value lies furthest on the failing side of the check."""
    if not values:
        raise ValueError("no values")
    kind = check[0]
    if kind == "min":
        return min(values, key=lambda corner: values[corner])
    if kind == "max":
        return max(values, key=lambda corner: values[corner])
    middle = 0.5 * (check[1] + check[2])
    return max(values, key=lambda corner: abs(values[corner] - middle))


def run_corner(config, bench, corner, out):
    """One `signoff sim` run on one core: its figures, or the error that stopped it."""
    process = subprocess.run(["signoff", "sim", config, bench, "--corner", corner,
                              "--out", str(out), "-j", "1"], capture_output=True, text=True)
    log = Path(out) / "spec" / bench / corner / "run.log"
    try:
        check_sim_output(process.stdout + process.stderr, bench, corner)
        return parse_run_log(log.read_text(errors="replace"))
    except (ValueError, OSError) as error:
        return error


def run_bench(bench, corners, config=CONFIG, runs=RUNS):
    """Corners of one bench in turn, each in a folder of its own since signoff empties it."""
    return {corner: run_corner(config, bench, corner, runs / bench / corner) for corner in corners}


def table(results):
    header = "| figure | budget | " + " | ".join(CORNERS) + " | worst | met |"
    rows = [header, "|" + "---|" * (len(CORNERS) + 4)]
    failed = False
    for name, bench, unit, check, budget, budget_corners in FIGURES:
        cells, values = [], {}
        for corner in CORNERS:
            result = results[bench][corner]
            if isinstance(result, Exception):
                cells.append("run failed")
                failed = True
            elif name not in result:
                cells.append("not printed")
            else:
                values[corner] = result[name]
                cells.append(f"{result[name]:.4g}")
        label = f"{bench}.{name}" + (f" ({unit})" if unit else "")
        if check is None:
            worst_cell, met_cell = "", ""
        else:
            judged = {c: v for c, v in values.items() if budget_corners is None or c in budget_corners}
            if judged:
                corner = worst(judged, check)
                worst_cell = f"{corner}"
                met_cell = "yes" if all(meets(v, check) for v in judged.values()) else "no"
            else:
                worst_cell, met_cell = "", "no, not printed"
        rows.append(f"| {label} | {budget} | " + " | ".join(cells) + f" | {worst_cell} | {met_cell} |")
    return "\n".join(rows), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="doc/early_figures.md")
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args()

    benches = sorted({bench for _, bench, *_ in FIGURES})
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {bench: pool.submit(run_bench, bench, CORNERS) for bench in benches}
        results = {bench: future.result() for bench, future in futures.items()}

    body, failed = table(results)
    errors = [f"- {bench} at {corner}: {result}" for bench in benches
              for corner, result in results[bench].items() if isinstance(result, Exception)]
    with open(arguments.output, "w") as handle:
        handle.write("# Early block figures\n\n")
        handle.write("Generated by tools/early_figures.py (`make early`) from schematic runs of the block "
                     "benches with `signoff sim` at each corner; do not edit by hand. "
                     "The budgets are the plan's for each block.\n\n")
        handle.write(body + "\n")
        if errors:
            handle.write("\nRuns that failed:\n\n" + "\n".join(errors) + "\n")
    print(body)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
