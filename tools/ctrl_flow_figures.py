"""Figures of the controller's flow from its reports, printed as `name = number` lines."""
import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(ValueError):
    pass


def number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def route_violations(text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise ReportError("the detailed router printed no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("the detailed router did not complete")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"violation count {last!r} is not a whole number")
    return int(last)


def one_value(text, pattern, what):
    lines = re.findall(r"^" + pattern + r"\s+(\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise ReportError(f"{what}: {len(lines)} lines in the report, expected one")
    if not re.fullmatch(NUMBER, lines[0]):
        raise ReportError(f"{what}: {lines[0]!r} is not a number")
    return number(lines[0], what)


def corner_slack(text):
    """Worst of setup, hold and the pump gate's two margins at one corner, in ns."""
    return min(
        one_value(text, r"worst slack max", "setup slack"),
        one_value(text, r"worst slack min", "hold slack"),
        one_value(text, r"pump gate setup margin", "pump gate setup margin"),
        one_value(text, r"pump gate hold margin", "pump gate hold margin"),
    )


def power_uw(text, least_annotated=0.95):
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not missing:
        raise ReportError("no activity annotation in the power report")
    total_pins = int(annotated[1]) + int(missing[1])
    if total_pins == 0 or int(annotated[1]) < least_annotated * total_pins:
        raise ReportError(f"only {annotated[1]} of {total_pins} pins have activity from the VCD")
    totals = re.findall(r"^Total((?:\s+\S+){5})\s*$", text, re.M)
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} Total lines in the power report, expected one")
    fields = totals[0].split()
    if not all(re.fullmatch(NUMBER, field) for field in fields[:4]) or not fields[4].endswith("%"):
        raise ReportError(f"Total line {totals[0].strip()!r} is garbled")
    return number(fields[3], "total power") * 1e6


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="log of the detailed router")
    parser.add_argument("--slow", required=True, help="ctrl_sta.tcl timing at the slow corner")
    parser.add_argument("--fast", required=True, help="ctrl_sta.tcl timing at the fast corner")
    parser.add_argument("--power", required=True, help="ctrl_sta.tcl power from the VCD")
    args = parser.parse_args(argv)
    try:
        figures = {
            "route_violations": route_violations(read(args.route)),
            "slack_slow_ns": corner_slack(read(args.slow)),
            "slack_fast_ns": corner_slack(read(args.fast)),
            "power_uw": power_uw(read(args.power)),
        }
    except ReportError as error:
        print(f"ctrl_flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
