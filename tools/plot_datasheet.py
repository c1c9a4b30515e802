#!/usr/bin/env python3
"""Datasheet curves from the run folders of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from early_figures import parse_run_log  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)$")


def read_figure(path, name):
    """One figure of a run log; a missing log or figure is an error."""
    figures = parse_run_log(Path(path).read_text(errors="replace"))
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    return figures[name]


def locked_wells(loop_folder, corners=CORNERS):
    """Locked VPW and VDD - VNW a corner, from the loop bench's run logs."""
    wells = {}
    for corner in corners:
        log = Path(loop_folder) / corner / "run.log"
        if read_figure(log, "locked") != 1:
            raise ValueError(f"{log}: the loop did not lock")
        wells[corner] = (read_figure(log, "vpw_lock_v"), read_figure(log, "vnw_lock_v"))
    return wells


def balance_samples(balance_folder):
    """The balance error of every mismatch sample, in sample order."""
    folders = []
    for folder in Path(balance_folder).iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            folders.append((int(match.group(1)), folder))
    if not folders:
        raise ValueError(f"{balance_folder}: no sample folders")
    return np.array([read_figure(folder / "run.log", "err_pct") for _, folder in sorted(folders)])


def three_sigma_bounds(samples):
    """Mean minus and plus three standard deviations (sample deviation, n - 1)."""
    if len(samples) < 2:
        raise ValueError("three sigma needs two samples or more")
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma


def plot_wells(arguments, plt):
    wells = locked_wells(arguments.loop)
    positions = np.arange(len(wells))
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.bar(positions - 0.2, [value[0] for value in wells.values()], 0.4, label="VPW")
    axis.bar(positions + 0.2, [value[1] for value in wells.values()], 0.4, label="VDD - VNW")
    axis.axhline(0.5, color="0.5", linestyle="--", linewidth=1)
    axis.set_xticks(positions, list(wells))
    axis.set_ylabel("locked forward bias (V)")
    axis.set_ylim(0, 0.55)
    axis.legend(loc="upper right")
    axis.set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output)


def plot_balance(arguments, plt):
    samples = balance_samples(arguments.balance)
    low, high = three_sigma_bounds(samples)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.hist(samples, bins=12, color="tab:blue")
    axis.axvline(low, color="tab:red", linestyle="--", linewidth=1, label=f"3 sigma {low:+.2f} to {high:+.2f} %")
    axis.axvline(high, color="tab:red", linestyle="--", linewidth=1)
    axis.axvline(-8, color="0.4", linewidth=1, label="limit 8 %")
    axis.axvline(8, color="0.4", linewidth=1)
    axis.set_xlabel("monitor balance error (%)")
    axis.set_ylabel("samples")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"{arguments.title}, {len(samples)} samples")
    figure.tight_layout()
    figure.savefig(arguments.output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    wells = commands.add_parser("wells", help="locked VPW and VDD - VNW at the corners")
    wells.add_argument("--loop", default="build/signoff/krebb/spec/loop")
    wells.add_argument("--title", default="Locked well bias, loop bench, extracted krebb_core")
    wells.add_argument("--output", default="doc/locked_wells.png")
    balance = commands.add_parser("balance", help="monitor balance error over the mismatch samples")
    balance.add_argument("--balance", default="build/signoff/krebb_core/spec/balance")
    balance.add_argument("--title", default="Balance bench at tt, extracted krebb_core")
    balance.add_argument("--output", default="doc/balance_histogram.png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    {"wells": plot_wells, "balance": plot_balance}[arguments.command](arguments, plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
