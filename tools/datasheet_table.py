#!/usr/bin/env python3
"""The datasheet's table of every row at every corner, from the values.csv of sign-off runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from early_figures import chain  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CONFIGS = ["signoff/krebb.toml", "signoff/krebb_core.toml"]

# Benches whose decks hold the drawn krebb_core; every other bench runs schematics alone.
ON_CORE = {"loop", "balance", "model", "monitor", "bias"}

# Benches that hold the drawn krebb_core but have no schematic run beside them
CORE_ONLY = {"restart"}

# Benches that simulate no transistor, named by what they do run
NETLIST_OF = {"ctrl_bench": "RTL", "ctrl_reset": "RTL", "ctrl_flow": "routed"}

# Rows the model computes too: its figure in the model bench's command log
MODEL_FIGURES = {
    "lock_error": "model_lock_err_pct",
    "monitor_balance": "model_mon_diff_pct",
    "settle": "model_settle_us",
}
UNLOCKED = "no lock"

BEGIN = "<!-- table: tools/datasheet_table.py -->"
END = "<!-- end of table -->"


def rows(configs=CONFIGS, root=ROOT):
    """Every [[spec]] row of the configurations, in their order, without repeats."""
    found = {}
    for config in configs:
        for data in chain(config, root):
            for spec in data.get("spec", []):
                found.setdefault(spec["name"], spec)
    return list(found.values())


def read_values(path):
    """values.csv as {row: {where: [values]}}; a missing file or a garbled line is an error."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} is {value}")
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    return values


def corner_of(where):
    """The corner a 'where' names: 'tt', 'tt sample 3' or 'tt, 3sigma of 30 samples'."""
    return re.split(r"[ ,]", where.strip())[0]


def cell_text(found):
    """One value, or the span of several (a mismatch run's bounds or samples)."""
    if UNLOCKED in found:
        return UNLOCKED
    shown = sorted({f"{value:.4g}" for value in found}, key=float)
    if len(shown) <= 1:
        return "".join(shown)
    return f"{shown[0]} to {shown[-1]}"


def at_corner(values, row, corner):
    found = []
    for where, numbers in values.get(row, {}).items():
        if corner_of(where) == corner:
            found += numbers
    return found


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']} to {spec['max']}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(specs, drawn, schematic, model):
    """Markdown lines: extracted and schematic figures side by side, and the model's."""
    lines = ["| Row | Limit | Netlist | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for spec in specs:
        row = spec["name"]
        bench = spec["figure"].split(".")[0]
        label = spec.get("about", row)
        if bench in ON_CORE:
            kinds = [("extracted", drawn), ("schematic", schematic)]
        elif bench in CORE_ONLY:
            kinds = [("extracted", drawn)]
        else:
            kinds = [(NETLIST_OF.get(bench, "schematic"), drawn)]
        if row in MODEL_FIGURES:
            kinds.append(("model", model))
        for kind, values in kinds:
            cells = [cell_text(at_corner(values, row, corner)) for corner in CORNERS]
            if not any(cells):
                cells = ["not run"] + [""] * (len(CORNERS) - 1)
            lines.append(f"| {label} | {limit_text(spec)} | {kind} | " + " | ".join(cells) + " |")
            label = ""
    return lines


def model_values(folder):
    """Model figures at each corner, as values.csv rows would hold them.

    A corner where the model printed model_locked = 0 has no figures, and its cells say so.
    """
    from early_figures import parse_run_log
    values = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        figures = parse_run_log(log.read_text(errors="replace"))
        if "model_locked" not in figures:
            raise ValueError(f"{log}: no figure model_locked")
        for row, figure in MODEL_FIGURES.items():
            if figures["model_locked"] == 0:
                found = [UNLOCKED]
            elif figure in figures:
                found = [figures[figure]]
            else:
                raise ValueError(f"{log}: no figure {figure}")
            values.setdefault(row, {})[corner] = found
    return values


def splice(document, lines):
    """The document with the text between the table markers replaced."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ValueError("the document needs exactly one pair of table markers, in order")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn", nargs="+", required=True, help="values.csv of the sign-off runs (CI's)")
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of runs with --schematic")
    parser.add_argument("--model", help="run folders of the model bench, one a corner")
    parser.add_argument("--document", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)

    drawn, schematic = {}, {}
    for path in arguments.drawn:
        drawn.update(read_values(path))
    for path in arguments.schematic:
        schematic.update(read_values(path))
    model = model_values(arguments.model) if arguments.model else {}
    document = Path(arguments.document)
    document.write_text(splice(document.read_text(), table(rows(), drawn, schematic, model)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
