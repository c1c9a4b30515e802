"""Block curves of the loop, each fitted to its block run at one corner and temperature."""

import dataclasses
import math

import numpy as np
from scipy.optimize import curve_fit

WELLS = ("p", "n")
FORWARD, REVERSE = 1, -1
BOLTZMANN_OVER_Q = 8.617333e-5


def _least_squares(columns, values):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.asarray(values, dtype=float), rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the points do not fix every coefficient")
    return solution


@dataclasses.dataclass(frozen=True)
class Replica:
    """REP against CAP at the arbiter with both edges launched together, x = VPW, y = VDD - VNW.

    ln D = ln D0 + a1 x + a2 x^2 + b1 y + b2 y^2 + c x y
    """

    d0_ps: float
    a1: float
    a2: float
    b1: float
    b2: float
    c: float

    def delay_ps(self, x, y):
        return self.d0_ps * math.exp(self.a1 * x + self.a2 * x * x + self.b1 * y + self.b2 * y * y
                                     + self.c * x * y)

    @classmethod
    def fit(cls, points, delays_ps):
        x, y = np.asarray(points, dtype=float).T
        if min(delays_ps) <= 0:
            raise ValueError("a replica delay is not positive")
        ln_d0, a1, a2, b1, b2, c = _least_squares(
            [np.ones_like(x), x, x * x, y, y * y, x * y], np.log(delays_ps))
        return cls(math.exp(ln_d0), a1, a2, b1, b2, c)


@dataclasses.dataclass(frozen=True)
class Line:
    """One monitor line's delay, ln t = ln t0 + own1 u + own2 u^2 + other1 v + other2 v^2.

    u is the line's own well (VPW for the N-line, VDD - VNW for the P-line), v the other well.
    """

    t0_ns: float
    own1: float
    own2: float
    other1: float
    other2: float

    def delay_ns(self, own, other):
        return self.t0_ns * math.exp(self.own1 * own + self.own2 * own * own + self.other1 * other
                                     + self.other2 * other * other)

    @classmethod
    def fit(cls, own, other, delays_ns):
        own = np.asarray(own, dtype=float)
        other = np.asarray(other, dtype=float)
        if min(delays_ns) <= 0:
            raise ValueError("a line delay is not positive")
        ln_t0, own1, own2, other1, other2 = _least_squares(
            [np.ones_like(own), own, own * own, other, other * other], np.log(delays_ns))
        return cls(math.exp(ln_t0), own1, own2, other1, other2)


@dataclasses.dataclass(frozen=True)
class Monitor:
    """Both lines, and the shift of ln t that the launch history leaves at a time after EN.

    The lines speed up over the first microseconds of launches because the line edges kick the
    bias nodes. The fit takes its shape from a short run and the shift from one long copy.
    """

    n_line: Line
    p_line: Line
    history_us: tuple = ()
    history_n: tuple = ()
    history_p: tuple = ()

    def delays_ns(self, x, y, since_en_us=None):
        tn = self.n_line.delay_ns(x, y)
        tp = self.p_line.delay_ns(y, x)
        if since_en_us is not None and self.history_us:
            tn *= math.exp(np.interp(since_en_us, self.history_us, self.history_n))
            tp *= math.exp(np.interp(since_en_us, self.history_us, self.history_p))
        return tn, tp


@dataclasses.dataclass(frozen=True)
class Pump:
    """One pump leg into its well load, step = s0 + s1 V + s2 V^2 in mV, V the bias from the rail."""

    s0: float
    s1: float
    s2: float

    def step_mv(self, v):
        return self.s0 + self.s1 * v + self.s2 * v * v

    @classmethod
    def fit(cls, volts, steps_mv, order=2):
        volts = np.asarray(volts, dtype=float)
        order = min(order, len(volts) - 1)
        if order < 1:
            raise ValueError("a pump fit needs two steps or more")
        columns = [volts ** power for power in range(order + 1)]
        coefficients = list(_least_squares(columns, steps_mv)) + [0.0] * (2 - order)
        return cls(*coefficients)


@dataclasses.dataclass(frozen=True)
class Leakage:
    """Well current of the domain, I = Is (exp(V / Vs) - 1), and its capacitance C = c0 + c1 V."""

    is_a: float
    vs_v: float
    c0_f: float
    c1_f: float

    def current_a(self, v):
        return self.is_a * math.expm1(v / self.vs_v)

    def capacitance_f(self, v):
        return self.c0_f + self.c1_f * v

    @classmethod
    def fit(cls, volts, currents_a, cap_volts, caps_f, floor_a=1e-10):
        volts = np.asarray(volts, dtype=float)
        currents = np.asarray(currents_a, dtype=float)
        # The diode law holds where the junctions conduct; the picoamps below are other paths.
        used = currents > floor_a
        if used.sum() < 3:
            raise ValueError("fewer than three leakage points above the floor")
        ln_is, inverse_vs = _least_squares([np.ones(used.sum()), volts[used]], np.log(currents[used]))
        if inverse_vs <= 0:
            raise ValueError("the leakage does not rise with forward bias")

        # the full diode law from the straight line's start, each point weighed by its own size
        def law(v, is_a, vs_v):
            return is_a * np.expm1(v / vs_v)

        (is_a, vs_v), _ = curve_fit(law, volts[used], currents[used], p0=(math.exp(ln_is), 1 / inverse_vs),
                                    sigma=currents[used], maxfev=200)
        c0, c1 = _least_squares([np.ones(len(cap_volts)), np.asarray(cap_volts, dtype=float)], caps_f)
        return cls(float(is_a), float(vs_v), float(c0), float(c1))

    def ideality(self, temp_c):
        return self.vs_v / (BOLTZMANN_OVER_Q * (temp_c + 273.15))


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Every curve of the loop at one corner and temperature."""

    temp_c: float
    vdd: float
    replica: Replica
    monitor: Monitor
    pumps: dict            # (well, direction, fine) -> Pump
    leakage: dict          # well -> Leakage
    limit_v: dict          # well -> bias where LIM rises in a pulse train
    replica_offset_ps: float
    monitor_offset_ns: float

    def pump_step_mv(self, well, direction, fine, v):
        return self.pumps[(well, direction, fine)].step_mv(v)


class TemperatureSet:
    """Block curves taken at several temperatures, blended linearly between the two nearest."""

    def __init__(self, blocks):
        self.blocks = sorted(blocks, key=lambda item: item.temp_c)
        if not self.blocks:
            raise ValueError("no block curves")
        temps = [item.temp_c for item in self.blocks]
        if len(set(temps)) != len(temps):
            raise ValueError("two curve sets at one temperature")

    def at(self, temp_c):
        temps = [item.temp_c for item in self.blocks]
        if len(self.blocks) == 1 or temp_c <= temps[0]:
            return self.blocks[0]
        if temp_c >= temps[-1]:
            return self.blocks[-1]
        upper = next(i for i, temp in enumerate(temps) if temp >= temp_c)
        low, high = self.blocks[upper - 1], self.blocks[upper]
        return Blend(low, high, (temp_c - low.temp_c) / (high.temp_c - low.temp_c))


class Blend:
    """Two curve sets evaluated and mixed, weight 0 being the first."""

    def __init__(self, low, high, weight):
        self.low, self.high, self.weight = low, high, weight
        self.temp_c = low.temp_c + weight * (high.temp_c - low.temp_c)
        self.vdd = low.vdd
        self.replica = _BlendReplica(self)
        self.monitor = _BlendMonitor(self)
        self.limit_v = {well: self._mix(low.limit_v[well], high.limit_v[well]) for well in WELLS}
        self.leakage = {well: _BlendLeakage(self, well) for well in WELLS}
        self.replica_offset_ps = self._mix(low.replica_offset_ps, high.replica_offset_ps)
        self.monitor_offset_ns = self._mix(low.monitor_offset_ns, high.monitor_offset_ns)

    def _mix(self, a, b):
        return a + self.weight * (b - a)

    def pump_step_mv(self, well, direction, fine, v):
        return self._mix(self.low.pump_step_mv(well, direction, fine, v),
                         self.high.pump_step_mv(well, direction, fine, v))


class _BlendReplica:
    def __init__(self, blend):
        self.blend = blend
        self.d0_ps = blend._mix(blend.low.replica.d0_ps, blend.high.replica.d0_ps)

    def delay_ps(self, x, y):
        b = self.blend
        return b._mix(b.low.replica.delay_ps(x, y), b.high.replica.delay_ps(x, y))


class _BlendMonitor:
    def __init__(self, blend):
        self.blend = blend

    def delays_ns(self, x, y, since_en_us=None):
        b = self.blend
        low = b.low.monitor.delays_ns(x, y, since_en_us)
        high = b.high.monitor.delays_ns(x, y, since_en_us)
        return b._mix(low[0], high[0]), b._mix(low[1], high[1])


class _BlendLeakage:
    def __init__(self, blend, well):
        self.blend, self.well = blend, well

    def current_a(self, v):
        b = self.blend
        return b._mix(b.low.leakage[self.well].current_a(v), b.high.leakage[self.well].current_a(v))

    def capacitance_f(self, v):
        b = self.blend
        return b._mix(b.low.leakage[self.well].capacitance_f(v), b.high.leakage[self.well].capacitance_f(v))
