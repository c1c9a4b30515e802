"""The loop as a discrete-time system, one LAUNCH cycle a step, and its error budget."""

import dataclasses
import math

from .blocks import FORWARD, REVERSE, TemperatureSet
from .controller import Controller, Parameters


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Timing of a loop run; LAUNCH rises at every multiple of the period, EN once."""

    capture_ps: float
    ramp_us: float = 1.5
    en_us: float = 2.97
    window_us: tuple = (8.0, 10.0)
    stop_us: float = 10.1
    period_ns: float = 100.0

    @classmethod
    def for_replica(cls, d0_ps, ratio=0.94, **timing):
        return cls(capture_ps=ratio * d0_ps, **timing)

    def later(self, extra_us):
        """The same run with its window and its end moved later."""
        start, stop = self.window_us
        return dataclasses.replace(self, window_us=(start + extra_us, stop + extra_us),
                                   stop_us=self.stop_us + extra_us)


@dataclasses.dataclass(frozen=True)
class Switches:
    """Error sources of the model; the budget turns them on one at a time."""

    offsets: bool = True
    pump: str = "real"          # "real" curves, or "matched": one step size for every leg
    interaction: bool = True    # balance steps reach the replica
    leakage: bool = True


@dataclasses.dataclass
class Cycle:
    time_us: float
    vpw: float
    vnw_drop: float
    error_ps: float
    lock: int


@dataclasses.dataclass
class Run:
    stimulus: Stimulus
    cycles: list
    monitor_runs: list        # (launch time in us, tn in ns, tp in ns)

    def window(self):
        start, stop = self.stimulus.window_us
        return [cycle for cycle in self.cycles if start <= cycle.time_us < stop]

    @property
    def locked(self):
        cycles = self.window()
        return int(bool(cycles) and all(cycle.lock for cycle in cycles))

    def mean_wells(self):
        cycles = self.window()
        if not cycles:
            raise ValueError("no cycle in the locked window")
        return (sum(cycle.vpw for cycle in cycles) / len(cycles),
                sum(cycle.vnw_drop for cycle in cycles) / len(cycles))

    def lock_error_pct(self):
        # every other rising edge from the window's start, as the loop bench measures it
        cycles = self.window()[::2]
        if not cycles:
            raise ValueError("no cycle in the locked window")
        return 100 * sum(cycle.error_ps for cycle in cycles) / len(cycles) / self.stimulus.capture_ps

    def monitor_balance_pct(self):
        start, stop = self.stimulus.window_us
        runs = [run for run in self.monitor_runs if start <= run[0] < stop]
        if not runs:
            raise ValueError("no monitor run in the locked window")
        total_n = sum(run[1] for run in runs)
        total_p = sum(run[2] for run in runs)
        return 200 * (total_n - total_p) / (total_n + total_p)

    def settle_us(self):
        """The later well to reach 90% of its locked value, after EN."""
        finals = self.mean_wells()
        times = []
        for index, final in enumerate(finals):
            crossing = next((cycle.time_us for cycle in self.cycles
                             if cycle.time_us > self.stimulus.en_us
                             and (cycle.vpw, cycle.vnw_drop)[index] >= 0.9 * final), None)
            if crossing is None:
                raise ValueError("a well never reached 90% of its locked value")
            times.append(crossing - self.stimulus.en_us)
        return max(times)


def _matched_step(blocks, fine):
    legs = [(well, direction) for well in ("p", "n") for direction in (FORWARD, REVERSE)]
    return sum(blocks.pump_step_mv(well, direction, fine, 0.25) for well, direction in legs) / len(legs)


def simulate(blocks, stimulus, switches=Switches(), temperature=None, parameters=Parameters()):
    """Run the loop from zero bias; blocks is a Blocks, or a TemperatureSet with temperature(t_us)."""
    if isinstance(blocks, TemperatureSet):
        if temperature is None:
            raise ValueError("a temperature set needs a temperature against time")
        curves_at = blocks.at
    else:
        def curves_at(_):
            return blocks

    period_us = stimulus.period_ns * 1e-3
    controller = Controller(parameters)
    wells = {"p": 0.0, "n": 0.0}
    # wells as the replica sees them; without interaction, balance steps never reach it
    replica_wells = {"p": 0.0, "n": 0.0}
    cycles, monitor_runs = [], []
    launch = None           # (time in us, tn, tp) of the line run under way
    mon_go_was = 0
    first = max(1, math.floor(stimulus.en_us / period_us) - 1)
    last = math.ceil(stimulus.stop_us / period_us)

    for index in range(first, last):
        time_us = index * period_us
        curves = curves_at(temperature(time_us) if temperature else None)
        offset_ps = curves.replica_offset_ps if switches.offsets else 0.0
        monitor_offset_ns = curves.monitor_offset_ns if switches.offsets else 0.0

        # EN, then the rising edge: the replica and its arbiter
        if controller.en == 0 and time_us >= stimulus.en_us:
            controller.set_en(1)
        controller.rising_edge()
        seen = replica_wells if not switches.interaction else wells
        error_ps = curves.replica.delay_ps(seen["p"], seen["n"]) - stimulus.capture_ps
        rep_late = error_ps > offset_ps
        cycles.append(Cycle(time_us, wells["p"], wells["n"], error_ps, controller.state.lock))

        # falling edge: inputs as they stand at the edge, then the registers
        fall_us = time_us + period_us / 2
        mon_done = mon_nslow = 0
        if launch is not None and mon_go_was:
            launch_us, tn, tp = launch
            if (fall_us - launch_us) * 1e3 >= min(tn, tp):
                mon_done = 1
                mon_nslow = int(tn - tp > monitor_offset_ns)
        lim_p = wells["p"] >= curves.limit_v["p"]
        lim_n = wells["n"] >= curves.limit_v["n"]
        pulses = controller.pulses()
        controller.falling_edge(rep_late, mon_done, mon_nslow, lim_p, lim_n)
        steps = _steps(curves, switches, wells, pulses)

        # MON_GO rises at this edge: the lines run while this low phase's pulse moves the wells
        mon_go = controller.state.mon_go if controller.rst_n else 0
        if mon_go and not mon_go_was:
            tn, tp = curves.monitor.delays_ns(wells["p"], wells["n"], fall_us - stimulus.en_us)
            share = min(1.0, 0.5 * min(tn, tp) / (stimulus.period_ns / 2))
            x = wells["p"] + share * steps["p"]
            y = wells["n"] + share * steps["n"]
            tn, tp = curves.monitor.delays_ns(x, y, fall_us - stimulus.en_us)
            launch = (fall_us, tn, tp)
            monitor_runs.append(launch)
        if not mon_go:
            launch = None
        mon_go_was = mon_go

        # wells at the end of the cycle: the pulse, then the leakage over the cycle
        for well in ("p", "n"):
            wells[well] = max(0.0, wells[well] + steps[well])
            if pulses.common:
                replica_wells[well] = max(0.0, replica_wells[well] + steps[well])
            if switches.leakage:
                leak = curves.leakage[well]
                drift = leak.current_a(wells[well]) * stimulus.period_ns * 1e-9 / leak.capacitance_f(wells[well])
                wells[well] = max(0.0, wells[well] - drift)
                replica_wells[well] = max(0.0, replica_wells[well] - drift)
    return Run(stimulus, cycles, monitor_runs)


def _steps(curves, switches, wells, pulses):
    """Well moves of this low phase in volts, positive forward."""
    steps = {"p": 0.0, "n": 0.0}
    orders = {"p": (pulses.pw_up, pulses.pw_dn), "n": (pulses.nw_dn, pulses.nw_up)}
    fine = bool(pulses.fine)
    for well, (forward, reverse) in orders.items():
        if not (forward or reverse):
            continue
        direction = FORWARD if forward else REVERSE
        v = wells[well]
        # the driver's own comparator cuts the forward source at its limit
        if direction == FORWARD and v >= curves.limit_v[well]:
            continue
        if switches.pump == "matched":
            size = _matched_step(curves, fine)
        else:
            size = curves.pump_step_mv(well, direction, fine, v)
        steps[well] = direction * max(0.0, size) * 1e-3
    return steps


TERMS = ("offset", "dither", "interaction", "mismatch", "leakage")


def budget_errors(blocks, stimulus, extra_us=10.0, **options):
    """Lock error in percent of each budget run, or None for a run that does not lock.

    Step dither with the dead zone cannot be switched off, so its run is the base: matched pump
    legs, no offsets, no leakage, and balance steps kept from the replica. Every other run is the
    base with one source on. Some of these runs acquire more slowly than the loop itself, so
    their window comes extra_us later.
    """
    stimulus = stimulus.later(extra_us)
    base = Switches(offsets=False, pump="matched", interaction=False, leakage=False)
    runs = {
        "dither": base,
        "offset": dataclasses.replace(base, offsets=True),
        "interaction": dataclasses.replace(base, interaction=True),
        "mismatch": dataclasses.replace(base, pump="real"),
        "leakage": dataclasses.replace(base, leakage=True),
    }
    errors = {}
    for term in TERMS:
        run = simulate(blocks, stimulus, runs[term], **options)
        errors[term] = run.lock_error_pct() if run.locked else None
    return errors


def budget(blocks, stimulus, extra_us=10.0, **options):
    """Lock error in percent of the capture time for each error source alone: its run less the base."""
    errors = budget_errors(blocks, stimulus, extra_us, **options)
    for term, error in errors.items():
        if error is None:
            raise ValueError(f"the model does not lock in the budget's {term} run")
    dither = errors["dither"]
    return {term: errors[term] - (dither if term != "dither" else 0.0) for term in TERMS}
