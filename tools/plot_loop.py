#!/usr/bin/env python3
"""Plot of a loop run: both wells, the replica error and LOCK against time."""

import argparse
import sys

import numpy as np

COLUMNS = ["time_s", "vpw_v", "vnw_drop_v", "lock_v", "rep_minus_cap_s"]


def load_cycles(path):
    """Rows a cycle from the loop bench's loop_cycles.txt, as a dict of arrays, and its target."""
    with open(path) as handle:
        first = handle.readline().split()
        if len(first) != 3 or first[:2] != ["#", "capture_target_s"]:
            raise ValueError(f"{path}: no capture target line")
        target_s = float(first[2])
        if not np.isfinite(target_s) or target_s <= 0:
            raise ValueError(f"{path}: capture target {target_s}")
        header = handle.readline().split()
        if header[1:] != COLUMNS:
            raise ValueError(f"{path}: unexpected header {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    cycles = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    cycles["target_s"] = target_s
    return cycles


def replica_error_pct(cycles):
    """REP minus CAP at the arbiter, as a share of the capture target (positive: replica late)."""
    return 100.0 * cycles["rep_minus_cap_s"] / cycles["target_s"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cycles", help="loop_cycles.txt from a loop run")
    parser.add_argument("--title", default="krebb loop at tt, extracted krebb_core, other blocks schematic")
    parser.add_argument("--output", default="doc/loop_tt.png")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = load_cycles(arguments.cycles)
    time_us = cycles["time_s"] * 1e6
    error = replica_error_pct(cycles)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=100)
    axes[0].plot(time_us, cycles["vpw_v"], label="VPW")
    axes[0].plot(time_us, cycles["vnw_drop_v"], label="VDD - VNW")
    axes[0].set_ylabel("forward bias (V)")
    axes[0].legend(loc="lower right")
    axes[1].plot(time_us, error, ".", markersize=2)
    axes[1].axhspan(-3, 3, color="0.9")
    axes[1].set_ylim(-20, 20)
    axes[1].set_ylabel("replica error (%)")
    axes[2].plot(time_us, cycles["lock_v"])
    axes[2].set_ylabel("LOCK (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
