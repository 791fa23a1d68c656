from __future__ import annotations

import math
import typing

import numpy as np

from ..primitives.mos import MosSize
from . import ekv

VDD = 1.0
F_CARRIER = 16e6
DEVICES = ("n1", "n2", "n3", "p1", "p2", "p3")
INPUTS = ("n1", "n2", "p1", "p2")
MODELS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
WL_MIN_UM2 = 1.0                 # input gate area: matching of the trip points
SCHEMES = ("fixed", "replica", "servo", "rc_servo")

# Grid of the DC transfer (points of v_bpsk over the supply) and bisection steps:
# 40 halvings of a 1 V or 3 V bracket leave 1e-12 V or 3e-12 V.
GRID = 1001
HALVINGS = 40

# Gate capacitance per um2 and overlap per um of width, from the kit's lvt models
# (sky130A, models_fet.spice): C_ox = eps_ox / toxe with toxe 4.148 nm (nfet) and
# 4.23 nm (pfet); cgso = cgdo 0.239 fF/um (nfet), 0.02 fF/um (pfet).
EPS_OX = 3.9 * 8.8541878128e-12
C_OX = {"nfet_01v8_lvt": EPS_OX / 4.148e-9 * 1e-12, "pfet_01v8_lvt": EPS_OX / 4.23e-9 * 1e-12}   # F/um2
C_GO = {"nfet_01v8_lvt": 2.392894381e-16, "pfet_01v8_lvt": 2e-17}                                  # F/um


class Trips(typing.NamedTuple):
    v_h: float          # rising sin: bpsk falls here (V)
    v_l: float          # falling sin: bpsk rises here (V)

    @property
    def centre(self) -> float:
        return (self.v_h + self.v_l) / 2

    @property
    def hysteresis(self) -> float:
        return self.v_h - self.v_l


class Scheme(typing.NamedTuple):
    """One input-bias scheme at one corner and amplitude at sin."""
    name: str
    v_h: float
    v_l: float
    v_bias: float
    least_amplitude: float
    delta: float


# ---------------------------------------------------------------- sizes

def check_sizes(sizes: dict) -> None:
    """Raise ValueError unless n1 to p3 are legal lvt sizes of their kind and each input has W*L >= WL_MIN_UM2."""
    missing = [name for name in DEVICES if name not in sizes]
    if missing:
        raise ValueError(f"schmitt: size(s) {', '.join(missing)} missing; the cell needs {', '.join(DEVICES)}")
    for name in DEVICES:
        size = sizes[name]
        if not isinstance(size, MosSize):
            raise ValueError(f"schmitt: {name} must be a MosSize, got {size!r}")
        size.check()
        if size.model != MODELS[name[0]]:
            raise ValueError(f"schmitt: {name} must be {MODELS[name[0]]}, got {size.model}")
    for name in INPUTS:
        size = sizes[name]
        area = size.w * size.l * size.fingers
        if area < WL_MIN_UM2 - 1e-9:
            raise ValueError(f"schmitt: {name} has W*L = {area:g} um2, under the {WL_MIN_UM2:g} um2 "
                             "the input devices need for matching")


def _devices(sizes: dict, params) -> dict[str, tuple[ekv.Params, float]]:
    """name -> (Params, total W in um), `params` being (model, L) -> ekv.Params of one corner.
    A Params of another model or L is refused, since the equation scales by W/L with its own L."""
    check_sizes(sizes)
    found = {}
    for name in DEVICES:
        size = sizes[name]
        p = params(size.model, size.l, w=size.w)
        if not isinstance(p, ekv.Params):
            raise ValueError(f"schmitt: params({size.model!r}, {size.l:g}) gave {p!r}, not ekv.Params")
        if p.model != size.model or abs(p.l - size.l) > 1e-9:
            raise ValueError(f"schmitt: params for {name} are of {p.model} L={p.l:g}, "
                             f"the device is {size.model} L={size.l:g}")
        found[name] = (p, size.w * size.fingers)
    corners = {(p.corner, p.temp) for p, _ in found.values()}
    if len(corners) != 1:
        raise ValueError(f"schmitt: params mix corners {sorted(corners)}")
    return found


# ---------------------------------------------------------------- DC solve

def _stack(bottom, top, feedback, vin, vout, vdd):
    """Current from bpsk into one input stack in the stack's own sense, its middle node solved by KCL."""
    (p1, w1), (p2, w2), (p3, w3) = bottom, top, feedback
    vin, vout = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vout, float))
    lo, hi = np.zeros(vin.shape), np.full(vin.shape, float(vdd))
    for _ in range(HALVINGS):
        x = (lo + hi) / 2
        f = ekv.ids(p1, w1, vin, x) - ekv.ids(p2, w2, vin - x, vout - x, x) - ekv.ids(p3, w3, vout - x, vdd - x, x)
        low = f < 0
        lo, hi = np.where(low, x, lo), np.where(low, hi, x)
    x = (lo + hi) / 2
    return ekv.ids(p2, w2, vin - x, vout - x, x)


def net_current(devices: dict, v_sin, v_bpsk, vdd: float = VDD):
    """g = I_MP2 - I_MN2 (A), the current into bpsk; a DC state is a root, and g falls as v_sin rises."""
    d = devices
    down = _stack(d["n1"], d["n2"], d["n3"], v_sin, v_bpsk, vdd)
    up = _stack(d["p1"], d["p2"], d["p3"], vdd - np.asarray(v_sin, float), vdd - np.asarray(v_bpsk, float), vdd)
    return up - down


def transfer(sizes: dict, params, vdd: float = VDD, points: int = GRID) -> tuple[np.ndarray, np.ndarray]:
    """The DC transfer as (v_sin, v_bpsk) arrays; bpsk within a few mV of a rail is left out."""
    devices = _devices(sizes, params)
    v_bpsk = np.linspace(0.0, vdd, points + 2)[1:-1]
    lo, hi = np.full(v_bpsk.shape, -vdd), np.full(v_bpsk.shape, 2 * vdd)
    inside = (net_current(devices, lo, v_bpsk, vdd) > 0) & (net_current(devices, hi, v_bpsk, vdd) < 0)
    for _ in range(HALVINGS):
        mid = (lo + hi) / 2
        above = net_current(devices, mid, v_bpsk, vdd) > 0
        lo, hi = np.where(above, mid, lo), np.where(above, hi, mid)
    v_sin = (lo + hi) / 2
    keep = np.flatnonzero(inside)
    if keep.size < 3 or np.any(np.diff(keep) != 1):
        raise ValueError("schmitt: the DC transfer has no input for some output inside the rails")
    return v_sin[keep], v_bpsk[keep]


def _vertex(x: np.ndarray, y: np.ndarray, k: int) -> float:
    """The extreme value of the parabola through points k-1, k, k+1."""
    if k == 0 or k == len(y) - 1:
        return float(y[k])
    y0, y1, y2 = y[k - 1], y[k], y[k + 1]
    denom = y0 - 2 * y1 + y2
    if denom == 0:
        return float(y1)
    return float(y1 - (y2 - y0) ** 2 / (8 * denom))


def trip_points(sizes: dict, params, vdd: float = VDD) -> Trips:
    """V_H and V_L (V), the folds of the full DC transfer; ValueError if there is no hysteresis."""
    v_sin, v_bpsk = transfer(sizes, params, vdd)
    k = len(v_sin) - 1
    while k > 0 and v_sin[k - 1] > v_sin[k]:
        k -= 1
    j = 0
    while j < len(v_sin) - 1 and v_sin[j + 1] < v_sin[j]:
        j += 1
    if k <= j:
        raise ValueError("schmitt: no hysteresis; the DC transfer is single-valued at these sizes")
    return Trips(_vertex(v_bpsk, v_sin, k), _vertex(v_bpsk, v_sin, j))


# ---------------------------------------------------------------- duty error

def least_amplitude(v_h: float, v_l: float, v_bias: float) -> float:
    """A_min = max(V_H - v_bias, v_bias - V_L) (V), the least peak at sin that crosses both trip points."""
    if not v_h > v_l:
        raise ValueError(f"schmitt: V_H = {v_h} V must lie above V_L = {v_l} V")
    return max(v_h - v_bias, v_bias - v_l)


def duty_error(v_h: float, v_l: float, v_bias: float, amplitude: float,
               t_rise: float = 0.0, t_fall: float = 0.0, f: float = F_CARRIER) -> float:
    """delta = duty(bpsk high) - 1/2 for sin = v_bias + A sin(wt); ValueError if A < A_min (no toggling)."""
    if not amplitude > 0:
        raise ValueError(f"schmitt: amplitude {amplitude} V must be positive")
    if not f > 0:
        raise ValueError(f"schmitt: carrier frequency {f} Hz must be positive")
    a_min = least_amplitude(v_h, v_l, v_bias)
    if amplitude < a_min - 1e-12:
        raise ValueError(f"schmitt: amplitude {amplitude * 1e3:.1f} mV at sin is under the least "
                         f"{a_min * 1e3:.1f} mV for bias {v_bias:.4f} V, V_H {v_h:.4f} V, V_L {v_l:.4f} V: "
                         "bpsk does not toggle")
    h = min(max((v_h - v_bias) / amplitude, -1.0), 1.0)
    l = min(max((v_l - v_bias) / amplitude, -1.0), 1.0)
    return (math.asin(h) + math.asin(l)) / (2 * math.pi) + (t_fall - t_rise) * f


def _toggling(v_h: float, v_l: float, amplitude: float) -> tuple[float, float]:
    """The biases at which amplitude A toggles bpsk: V_H - A <= v_bias <= V_L + A."""
    lo, hi = v_h - amplitude, v_l + amplitude
    if not hi >= lo:
        raise ValueError(f"schmitt: amplitude {amplitude * 1e3:.1f} mV is under half the hysteresis "
                         f"{(v_h - v_l) * 1e3:.1f} mV: no bias toggles bpsk")
    return lo, hi


def _bisect(func, lo: float, hi: float, what: str) -> float:
    """The root of an increasing func on [lo, hi]."""
    f_lo, f_hi = func(lo), func(hi)
    if f_lo > 0 or f_hi < 0:
        raise ValueError(f"schmitt: {what} has no solution between {lo:.4f} and {hi:.4f} V")
    for _ in range(60):
        mid = (lo + hi) / 2
        if func(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---------------------------------------------------------------- input bias

def replica_bias(sizes: dict, params, vdd: float = VDD) -> float:
    """v_bias of a copy of the cell with sin tied to bpsk. It lands on the middle branch, not on the
    centre (V_H + V_L)/2; ValueError if the copy has more than one state (it would latch)."""
    devices = _devices(sizes, params)
    v = np.linspace(0.0, vdd, GRID)
    g = net_current(devices, v, v, vdd)
    signs = np.flatnonzero(np.diff(g > 0))
    if len(signs) != 1:
        raise ValueError(f"schmitt: the replica with sin tied to bpsk has {len(signs)} states, not one")
    lo, hi = float(v[signs[0]]), float(v[signs[0] + 1])
    return _bisect(lambda x: -float(net_current(devices, x, x, vdd)), lo, hi, "the replica")


def servo_bias(v_h: float, v_l: float, amplitude: float | None = None,
               t_rise: float = 0.0, t_fall: float = 0.0, f: float = F_CARRIER) -> float:
    """v_bias of an integrating duty servo (delta = 0); A may be left out only with equal delays."""
    if not v_h > v_l:
        raise ValueError(f"schmitt: V_H = {v_h} V must lie above V_L = {v_l} V")
    if amplitude is None:
        if t_rise != t_fall:
            raise ValueError("schmitt: with unequal delays the servo's bias depends on the amplitude; give it")
        return (v_h + v_l) / 2
    lo, hi = _toggling(v_h, v_l, amplitude)
    return _bisect(lambda vb: -duty_error(v_h, v_l, vb, amplitude, t_rise, t_fall, f), lo, hi, "the duty servo")


def rc_servo_bias(v_h: float, v_l: float, amplitude: float, vdd: float = VDD,
                  t_rise: float = 0.0, t_fall: float = 0.0, f: float = F_CARRIER) -> float:
    """v_bias of a plain low-pass of bpsk into sin: bpsk's mean. From bpsk_b the loop would be positive."""
    lo, hi = _toggling(v_h, v_l, amplitude)
    return _bisect(lambda vb: vb - vdd * (0.5 + duty_error(v_h, v_l, vb, amplitude, t_rise, t_fall, f)),
                   lo, hi, "the low-pass servo")


def scheme(name: str, sizes: dict, params, amplitude: float, vdd: float = VDD,
           t_rise: float = 0.0, t_fall: float = 0.0, f: float = F_CARRIER) -> Scheme:
    """One input-bias scheme (fixed at vdd/2, replica, servo, rc_servo) at amplitude A at sin."""
    if name not in SCHEMES:
        raise ValueError(f"schmitt: unknown bias scheme {name!r}; known: {', '.join(SCHEMES)}")
    trips = trip_points(sizes, params, vdd)
    v_h, v_l = trips
    if name == "fixed":
        v_bias = vdd / 2
    elif name == "replica":
        v_bias = replica_bias(sizes, params, vdd)
    elif name == "servo":
        v_bias = servo_bias(v_h, v_l, amplitude, t_rise, t_fall, f)
    else:
        v_bias = rc_servo_bias(v_h, v_l, amplitude, vdd, t_rise, t_fall, f)
    if name in ("fixed", "replica"):
        a_min = least_amplitude(v_h, v_l, v_bias)
    else:
        a_min = trips.hysteresis / 2
    delta = duty_error(v_h, v_l, v_bias, amplitude, t_rise, t_fall, f)
    return Scheme(name, v_h, v_l, v_bias, a_min, delta)


def delta_for_scheme(name: str, sizes: dict, params, amplitude: float, vdd: float = VDD,
                     t_rise: float = 0.0, t_fall: float = 0.0, f: float = F_CARRIER) -> float:
    """bpsk's duty error delta under one input-bias scheme (see `scheme`)."""
    return scheme(name, sizes, params, amplitude, vdd, t_rise, t_fall, f).delta


# ---------------------------------------------------------------- coupling

def input_capacitance(sizes: dict) -> float:
    """C_sin (F): full oxide and both overlaps of the four input gates, an estimate on the high side."""
    check_sizes(sizes)
    total = 0.0
    for name in INPUTS:
        s = sizes[name]
        total += (C_OX[s.model] * s.w * s.l + 2 * C_GO[s.model] * s.w) * s.fingers
    return total


def attenuation(c_c: float, c_sin: float) -> float:
    """A_sin / A_vin = C_c / (C_c + C_sin): the coupling capacitor against sin's load."""
    if not c_c > 0 or c_sin < 0:
        raise ValueError(f"schmitt: C_c = {c_c} F must be positive and C_sin = {c_sin} F not negative")
    return c_c / (c_c + c_sin)


def gate_capacitance(size: MosSize) -> float:
    """C_ox W L and both overlaps of all fingers (F): one gate as a load, on the high side."""
    size.check()
    if size.model not in C_OX:
        raise ValueError(f"schmitt: no gate capacitance for {size.model}")
    return (C_OX[size.model] * size.w * size.l + 2 * C_GO[size.model] * size.w) * size.fingers


def output_capacitance(sizes: dict) -> float:
    """The cell's own capacitance on bpsk (F): drain overlaps of n2 and p2, gates of n3 and p3.
    No junctions (the schematic has none) and no channel of n2 or p2 (off or saturated at an edge)."""
    check_sizes(sizes)
    total = gate_capacitance(sizes["n3"]) + gate_capacitance(sizes["p3"])
    for name in ("n2", "p2"):
        s = sizes[name]
        total += C_GO[s.model] * s.w * s.fingers
    return total


# ---------------------------------------------------------------- duty error with delays

# Grid of the net current over (v_sin, v_bpsk), steps of the transient per period and its limits.
# Halving the grid and the step moves delta under 2e-5 (tt_27c, sf_0c, fs_100c).
GRID_SIN_V = 0.004
GRID_BPSK = 201
STEPS = 2000
MAX_PERIODS = 8
PERIODIC_V = 1e-4          # bpsk's change over one period at which it counts as periodic
SERVO_V = 1e-5             # v_bias within this of bpsk's mean counts as settled
SERVO_ITERATIONS = 20


class Delays(typing.NamedTuple):
    delta: float        # t_high / T - 1/2, bpsk read at vdd/2
    t_rise: float       # s: sin falling through V_L to bpsk rising through vdd/2
    t_fall: float       # s: sin rising through V_H to bpsk falling through vdd/2
    v_bias: float       # V: sin's mean, equal to bpsk's mean under the low-pass servo
    v_h: float
    v_l: float


class _Table:
    """The net current into bpsk on a grid, read by bilinear interpolation."""

    def __init__(self, devices: dict, lo: float, hi: float, vdd: float):
        self.step = GRID_SIN_V
        self.v_sin = np.arange(lo, hi + self.step, self.step)
        self.v_bpsk = np.linspace(0.0, vdd, GRID_BPSK)
        self.g = net_current(devices, self.v_sin[:, None], self.v_bpsk[None, :], vdd)

    def __call__(self, v_sin, v_bpsk):
        fx = (v_sin - self.v_sin[0]) / self.step
        if np.any(fx < 0) or np.any(fx > len(self.v_sin) - 1):
            raise ValueError("schmitt: sin left the table of the net current")
        i = np.minimum(fx.astype(int), len(self.v_sin) - 2)
        fy = v_bpsk / (self.v_bpsk[1] - self.v_bpsk[0])
        j = np.clip(fy.astype(int), 0, len(self.v_bpsk) - 2)
        a, b = fx - i, np.clip(fy - j, 0.0, 1.0)
        g = self.g
        return (1 - a) * ((1 - b) * g[i, j] + b * g[i, j + 1]) + a * ((1 - b) * g[i + 1, j] + b * g[i + 1, j + 1])


def _crossings(t: np.ndarray, y: np.ndarray, level: float) -> tuple[list[float], list[float]]:
    """Times (s) where y rises and falls through level, linear between samples."""
    above = y >= level
    rises, falls = [], []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        tk = t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])
        (rises if above[k + 1] else falls).append(float(tk))
    return rises, falls


def _periodic(table: _Table, v_bias: float, amplitude: float, c_bpsk: float, vdd: float, f: float):
    """bpsk over one period once periodic, sin = v_bias + A sin(wt): (t, v_bpsk) with t from 0 to T."""
    period, w = 1.0 / f, 2 * math.pi * f
    dt = period / STEPS
    v = vdd / 2
    t = np.arange(STEPS + 1) * dt

    def slope(tk, vk):
        return table(np.asarray(v_bias + amplitude * math.sin(w * tk)), np.asarray(vk)) / c_bpsk

    for _ in range(MAX_PERIODS):
        trace = np.empty(STEPS + 1)
        trace[0] = v
        for k in range(STEPS):
            tk = t[k]
            k1 = slope(tk, v)
            k2 = slope(tk + dt / 2, v + dt / 2 * k1)
            k3 = slope(tk + dt / 2, v + dt / 2 * k2)
            k4 = slope(tk + dt, v + dt * k3)
            v = min(max(float(v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)), 0.0), vdd)
            trace[k + 1] = v
        if abs(trace[-1] - trace[0]) < PERIODIC_V:
            return t, trace
    raise ValueError(f"schmitt: bpsk is not periodic after {MAX_PERIODS} periods at bias {v_bias:.4f} V")


def _edges(t, trace, v_bias, amplitude, v_h, v_l, vdd, f):
    """(delta, t_rise, t_fall, mean of bpsk) of one period; ValueError unless bpsk rises and falls once."""
    period, w = 1.0 / f, 2 * math.pi * f
    rises, falls = _crossings(t, trace, vdd / 2)
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"schmitt: bpsk crosses vdd/2 rising {len(rises)} and falling {len(falls)} times "
                         f"in a period at bias {v_bias:.4f} V, not once each: it does not toggle")
    t_high = (falls[0] - rises[0]) % period
    # sin through V_L falling and V_H rising, within the period
    t_sin_l = (math.pi - math.asin((v_l - v_bias) / amplitude)) / w
    t_sin_h = (math.asin((v_h - v_bias) / amplitude) / w) % period
    mean = float(np.sum((trace[1:] + trace[:-1]) / 2) / (len(trace) - 1))
    return t_high / period - 0.5, (rises[0] - t_sin_l) % period, (falls[0] - t_sin_h) % period, mean


def delta_with_delays(sizes: dict, params, amplitude: float, c_load: float, vdd: float = VDD,
                      f: float = F_CARRIER) -> Delays:
    """Delays under the low-pass servo from a periodic transient of bpsk, C dv/dt = net_current with
    C = output_capacitance + c_load (F), sin = v_bias + A sin(wt) and v_bias = bpsk's mean."""
    if not amplitude > 0 or not f > 0 or not vdd > 0:
        raise ValueError(f"schmitt: amplitude {amplitude} V, f {f} Hz and vdd {vdd} V must be positive")
    if not c_load >= 0:
        raise ValueError(f"schmitt: load {c_load} F must not be negative")
    devices = _devices(sizes, params)
    v_h, v_l = trip_points(sizes, params, vdd)
    lo, hi = _toggling(v_h, v_l, amplitude)
    table = _Table(devices, lo - amplitude - 2 * GRID_SIN_V, hi + amplitude + 2 * GRID_SIN_V, vdd)
    c_bpsk = output_capacitance(sizes) + c_load

    def settle(v_bias):
        if not lo <= v_bias <= hi:
            raise ValueError(f"schmitt: the servo's bias {v_bias:.4f} V leaves {lo:.4f} to {hi:.4f} V, "
                             "where the amplitude toggles bpsk")
        t, trace = _periodic(table, v_bias, amplitude, c_bpsk, vdd, f)
        return _edges(t, trace, v_bias, amplitude, v_h, v_l, vdd, f)

    # secant on v_bias - mean(bpsk), from the bias without delays
    x0 = rc_servo_bias(v_h, v_l, amplitude, vdd, f=f)
    x1 = min(max(x0 - 0.01, lo), hi)
    r0, r1 = settle(x0), settle(x1)
    for _ in range(SERVO_ITERATIONS):
        e0, e1 = x0 - r0[3], x1 - r1[3]
        if abs(e1) < SERVO_V:
            delta, t_rise, t_fall, _ = r1
            return Delays(delta, t_rise, t_fall, x1, v_h, v_l)
        if e1 == e0:
            break
        x0, r0, x1 = x1, r1, x1 - e1 * (x1 - x0) / (e1 - e0)
        r1 = settle(x1)
    raise ValueError(f"schmitt: the servo's bias did not settle within {SERVO_ITERATIONS} steps")
