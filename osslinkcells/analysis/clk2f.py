from __future__ import annotations

import dataclasses
import math

from .. import protocol

TARGET = 0.70              # t_M / T the reference holds while clk2f has 2 events a period
C_COMPARATOR = 5e-15       # output node of one band comparator: a gate and wiring, F (estimate)


class Clk2fError(ValueError):
    """A pattern, ratio or figure the clk2f models cannot take."""


# ---------------------------------------------------------------- merged events

def merged_events(bits, x: float, lo: float = 0.5, hi: float = 1.0) -> list[int]:
    """Events in each carrier period of `bits` at t_M / T = x: one at every bpsk edge and one at
    each ph_tr fall. A half of length L (periods) trips when x < L and the trip lands inside it;
    lo and hi are the window's bounds in periods for a normal and a stretched half (delays in)."""
    if not x > 0:
        raise Clk2fError(f"t_M / T = {x} must be positive")
    if not 0 < lo < hi:
        raise Clk2fError(f"window bounds {lo}, {hi} must satisfy 0 < lo < hi")
    halves = protocol.halves(bits)
    counts = [0] * len(protocol._bits(bits))
    for index, (start, length, _sign) in enumerate(halves):
        if index > 0:
            counts[int(start)] += 1
        reach = lo if length < 0.75 else hi
        if x < reach and int(start + x) < len(counts):
            counts[int(start + x)] += 1
    return counts


def flip_density(bits) -> float:
    """Flips per period of a pattern."""
    b = protocol._bits(bits)
    if len(b) < 2:
        raise Clk2fError("a flip density needs at least two bits")
    return len(protocol.flips(b)) / (len(b) - 1)


def events_per_period(p: float, x: float, lo: float = 0.5, hi: float = 1.0) -> float:
    """Mean events a period at flip density p: (2 - p) bpsk edges, p stretched and 2 - 2p normal
    halves, each tripping once when x lies under its bound."""
    if not 0 <= p <= 1:
        raise Clk2fError(f"flip density {p} must lie in 0 to 1")
    trips = (p if x < hi else 0.0) + ((2 - 2 * p) if x < lo else 0.0)
    return (2 - p) + trips


def equilibrium(p: float, x: float, target: float = TARGET, lo: float = 0.5, hi: float = 1.0) -> float:
    """The t_M / T the reference drives to from the region of x: target * 2 / events a period."""
    return target * 2 / events_per_period(p, x, lo, hi)


@dataclasses.dataclass(frozen=True)
class State:
    """A self-holding state of the merged source outside the window."""
    name: str
    region: str
    x_eq: float
    holds: bool


def states(p: float, target: float = TARGET, lo: float = 0.5, hi: float = 1.0) -> list[State]:
    """The stuck state (x > hi) and the runaway (x < lo) at flip density p, and whether each holds itself."""
    stuck = equilibrium(p, hi * 1.5, target, lo, hi)
    runaway = equilibrium(p, lo * 0.5, target, lo, hi)
    return [State("stuck", f"t_M > {hi:g} T", stuck, stuck >= hi),
            State("runaway", f"t_M < {lo:g} T", runaway, runaway < lo)]


def stuck_density(target: float = TARGET, hi: float = 1.0) -> float:
    """The least flip density at which the stuck state holds: target * 2 / (2 - p) = hi."""
    return 2 - 2 * target / hi


def acquire(bits, x0: float, tau_periods: float, target: float = TARGET, lo: float = 0.5, hi: float = 1.0,
            tolerance: float = 0.05) -> tuple[int | None, list[float]]:
    """t_M / T period by period from x0 (math.inf: I_c = 0) with the reference a first-order lag of
    tau_periods on the event rate; (first period from which x stays within tolerance of target, or
    None, and x of every period)."""
    if not tau_periods >= 1:
        raise Clk2fError(f"the reference's lag of {tau_periods} periods must be at least one")
    current = 0.0 if math.isinf(x0) else target / x0
    trace = []
    for bit_index in range(len(protocol._bits(bits))):
        x = math.inf if current <= 0 else target / current
        trace.append(x)
        window = bits[max(bit_index - 1, 0):bit_index + 1] if bit_index else bits[:1]
        events = merged_events(window, x, lo, hi)[-1]
        current += (events / 2 - current) / tau_periods
    locked = None
    for k in range(len(trace)):
        if all(abs(v - target) <= tolerance * target for v in trace[k:]):
            locked = k
            break
    return locked, trace


# ---------------------------------------------------------------- band detector

@dataclasses.dataclass(frozen=True)
class Cusp:
    """A flip's cusp against the band: the overdrive past the nearer threshold and its duration."""
    height: float
    duration: float


def band(v_h: float, v_l: float, v_b: float) -> tuple[float, float]:
    """(h, centre error): the band of the Schmitt's own trip points about sin's bias v_b."""
    if not v_h > v_l:
        raise Clk2fError(f"V_H = {v_h} V must lie above V_L = {v_l} V")
    return (v_h - v_l) / 2, (v_h + v_l) / 2 - v_b


def cusp(h: float, error: float, a_sin: float, f: float) -> Cusp:
    """At a cusp sin reaches v_b and turns back at slope A omega: the overdrive is h - |e| for 2 (h - |e|) / (A omega)."""
    if not a_sin > 0 or not f > 0:
        raise Clk2fError(f"amplitude {a_sin} V and frequency {f} Hz must be positive")
    height = h - abs(error)
    if height <= 0:
        return Cusp(height, 0.0)
    return Cusp(height, 2 * height / (a_sin * 2 * math.pi * f))


def comparator_current(c: Cusp, n_ut: float, vdd: float, c_out: float = C_COMPARATOR) -> float:
    """Bias current (A) of a weak-inversion comparator that moves c_out by vdd/2 on the cusp's
    triangle: (I / n U_T) * height * duration / 2 = c_out * vdd / 2."""
    if c.height <= 0 or c.duration <= 0:
        return math.inf
    return n_ut * c_out * vdd / (c.height * c.duration)
