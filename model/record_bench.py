"""Command bench `model_curves`: the model's block runs and fitted curves, kept as curves.json."""

import dataclasses
import json
import sys
from pathlib import Path

from . import bench, decks, spice
from .blocks import Blocks, Leakage, Line, Monitor, Pump, Replica
from .loop import Stimulus

CURVES_FILE = "curves.json"
PUMP_CYCLES = 64
FORMAT = 1


# Curves to and from plain data

def to_data(blocks, stimulus, replica_points=()):
    monitor = blocks.monitor
    return {
        "format": FORMAT,
        "temp_c": blocks.temp_c,
        "vdd": blocks.vdd,
        "replica": dataclasses.asdict(blocks.replica),
        "monitor": {
            "n_line": dataclasses.asdict(monitor.n_line),
            "p_line": dataclasses.asdict(monitor.p_line),
            "history_us": list(monitor.history_us),
            "history_n": list(monitor.history_n),
            "history_p": list(monitor.history_p),
        },
        "pumps": [{"well": well, "direction": direction, "fine": fine, **dataclasses.asdict(pump)}
                  for (well, direction, fine), pump in sorted(blocks.pumps.items())],
        "leakage": {well: dataclasses.asdict(leak) for well, leak in blocks.leakage.items()},
        "limit_v": dict(blocks.limit_v),
        "replica_offset_ps": blocks.replica_offset_ps,
        "monitor_offset_ns": blocks.monitor_offset_ns,
        "stimulus": dataclasses.asdict(stimulus),
        "replica_points": [list(point) for point in replica_points],
    }


def from_data(data):
    """Blocks and Stimulus from to_data's output; a missing or malformed entry raises ValueError."""
    try:
        if data["format"] != FORMAT:
            raise ValueError(f"curves format {data['format']}, expected {FORMAT}")
        monitor = data["monitor"]
        pumps = {}
        for entry in data["pumps"]:
            entry = dict(entry)
            key = (entry.pop("well"), int(entry.pop("direction")), bool(entry.pop("fine")))
            pumps[key] = Pump(**entry)
        blocks = Blocks(
            temp_c=float(data["temp_c"]),
            vdd=float(data["vdd"]),
            replica=Replica(**data["replica"]),
            monitor=Monitor(Line(**monitor["n_line"]), Line(**monitor["p_line"]),
                            tuple(monitor["history_us"]), tuple(monitor["history_n"]),
                            tuple(monitor["history_p"])),
            pumps=pumps,
            leakage={well: Leakage(**leak) for well, leak in data["leakage"].items()},
            limit_v={well: float(value) for well, value in data["limit_v"].items()},
            replica_offset_ps=float(data["replica_offset_ps"]),
            monitor_offset_ns=float(data["monitor_offset_ns"]),
        )
        stimulus = data["stimulus"]
        stimulus = Stimulus(**{**stimulus, "window_us": tuple(stimulus["window_us"])})
        points = [tuple(float(value) for value in point) for point in data.get("replica_points", [])]
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"curves are incomplete or malformed: {error!r}") from None
    if len(pumps) != 8 or set(blocks.leakage) != {"p", "n"} or set(blocks.limit_v) != {"p", "n"}:
        raise ValueError("curves lack a pump leg, a well's leakage or a limit")
    return blocks, stimulus, points


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        return from_data(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def replica_points(folder):
    """(VPW, VDD - VNW, delay in ps) of every copy in the replica run."""
    log = Path(folder) / "replica" / "replica.log"
    names = [f"d{k}_ps" for k in range(len(bench.REPLICA_POINTS))]
    figures = spice.parse_figures(log.read_text(errors="replace"), names)
    return [(x, y, figures[name]) for (x, y), name in zip(bench.REPLICA_POINTS, names)]


def monitor_offset(env, edge_n, edge_p, *options, **named):
    """bench.monitor_offset with the N edge lined up on the P edge before the deck is written.

    The arbiter deck moves the earlier edge to 1 ns before it lines the two up, so at fs, where the
    N-line is 7 ns slower, the N edge lands before zero and the deck refuses it. The deck lines
    them up anyway, so moving N first leaves the run otherwise the same.
    """
    middle = decks.LEVELS.index(0.5)
    shift = edge_p[middle] - edge_n[middle]
    return MODEL_MONITOR_OFFSET(env, [time + shift for time in edge_n], edge_p, *options, **named)


MODEL_MONITOR_OFFSET = bench.monitor_offset


def main():
    bench.monitor_offset = monitor_offset
    # The model bench's 48-pulse train ends below the N-well limit trip at ss (0.438 V against
    # 0.462 V), so no limit can be fitted there. The records take 64 pulses at every corner.
    bench.PUMP_CYCLES = PUMP_CYCLES
    env = bench.environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    try:
        blocks, stimulus = bench.curves(env)
        points = replica_points(env["folder"])
    except (spice.SimulationError, ValueError) as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    (env["folder"] / CURVES_FILE).write_text(json.dumps(to_data(blocks, stimulus, points), indent=1))

    figures = {
        "temp_c": blocks.temp_c,
        "d0_ps": blocks.replica.d0_ps,
        "capture_ps": stimulus.capture_ps,
        "replica_offset_ps": blocks.replica_offset_ps,
        "monitor_offset_ns": blocks.monitor_offset_ns,
        "limit_p_v": blocks.limit_v["p"],
        "limit_n_v": blocks.limit_v["n"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
