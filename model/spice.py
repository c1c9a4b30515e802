"""ngspice runs of the block decks and the figures they print."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|error)\b|doAnalyses: |Timestep too small|simulation\(s\) aborted")

# The same settings as the sign-off runs: one thread, the kit's hspice compatibility
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def parse_figures(text, expected=()):
    """Figures printed as `name = number`; the last value of a name counts.

    A figure line whose value is not a finite number fails, as does a log that lacks one of
    the expected names.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in the log")
    return figures


MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)\s")


def check_log(text, may_fail=()):
    """Any error voids a run, except a failed measure that the deck presets and expects."""
    for line in text.splitlines():
        if not ERROR_LINE.search(line):
            continue
        measure = MEASURE_ERROR.match(line)
        if measure and measure.group(1) in may_fail:
            continue
        raise SimulationError(line.strip())


def run(deck_text, folder, name, expected=(), may_fail=()):
    """Write a deck into its own folder, run it in batch mode and return its figures."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(text, may_fail)
    try:
        return parse_figures(text, expected)
    except ValueError as error:
        raise SimulationError(f"{log}: {error}") from None
