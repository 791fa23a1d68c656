from __future__ import annotations

import dataclasses
import math

from . import ekv


def _positive(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"ramp: {name} must be a positive number, got {value!r}")
    return float(value)


def _non_negative(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"ramp: {name} must be zero or positive, got {value!r}")
    return float(value)


def ceiling(vdd: float, vdsat_source: float, v_switch: float) -> float:
    """V_ceil = vdd - V_DSsat(source) - V_switch (V), where the I_c source leaves saturation."""
    vdd = _positive("vdd", vdd)
    v = vdd - _non_negative("vdsat_source", vdsat_source) - _non_negative("v_switch", v_switch)
    if v <= 0:
        raise ValueError(f"ramp: no headroom, vdd {vdd} V - V_DSsat {vdsat_source} V - "
                         f"V_switch {v_switch} V = {v:.3g} V")
    return v


def peak(i_c: float, c_tot: float, t_h: float, v_start: float, v_ceil: float) -> float:
    """V_peak = min(v_start + I_c t_h / C_tot, V_ceil) (V), with x held at its floor."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    t_h = _non_negative("t_h", t_h)
    v_ceil = _positive("V_ceil", v_ceil)
    return min(_non_negative("v_start", v_start) + i_c * t_h / c_tot, v_ceil)


def half_cycle(i_c: float, c_tot: float, c_x: float, t_h: float, x_start: float, v_ceil: float,
               *, v_floor: float = 0.0, v_switch: float = 0.0) -> tuple[float, float]:
    """(V_peak, x_end) in V of a half-cycle of length t_h from the released capacitor at 0 V and x at x_start."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    c_x = _non_negative("C_x", c_x)
    t_h = _non_negative("t_h", t_h)
    x_start = _non_negative("x_start", x_start)
    v_ceil = _positive("V_ceil", v_ceil)
    v_floor = _non_negative("V_floor", v_floor)
    v_switch = _non_negative("V_switch", v_switch)

    def x_of(v: float) -> float:
        return max(v_floor, v + v_switch)

    q = c_x * x_start + i_c * t_h
    if q <= c_x * x_of(0.0):
        x_end = q / c_x if c_x > 0 else x_of(0.0)
        return 0.0, min(x_end, x_of(0.0))
    v_k = max(v_floor - v_switch, 0.0)
    if q <= c_tot * v_k + c_x * x_of(v_k):
        v = (q - c_x * v_floor) / c_tot
    else:
        v = (q - c_x * v_switch) / (c_tot + c_x)
    v = min(v, v_ceil)
    return v, x_of(v)


def pedestal(c_x: float, c_tot: float, v_prev: float, *, v_floor: float = 0.0, v_switch: float = 0.0) -> float:
    """V_ped (V), the step on the released capacitor when x at v_prev meets it at 0 V (half_cycle with t_h = 0)."""
    c_x = _non_negative("C_x", c_x)
    c_tot = _positive("C_tot", c_tot)
    v_prev = _non_negative("v_prev", v_prev)
    v_floor = _non_negative("V_floor", v_floor)
    v_switch = _non_negative("V_switch", v_switch)
    if c_x == 0:
        return 0.0
    x0 = max(v_floor, v_switch)
    if v_prev <= x0:
        return 0.0
    v_k = max(v_floor - v_switch, 0.0)
    v = c_x * (v_prev - v_floor) / c_tot
    if v <= v_k:
        return v
    return c_x * (v_prev - v_switch) / (c_x + c_tot)


def t_cross(i_c: float, c_tot: float, v_m: float, v_start: float = 0.0, *, c_x: float = 0.0,
            v_floor: float = 0.0, v_switch: float = 0.0, v_ceil: float = math.inf) -> float:
    """t_M (s) from the pedestal v_start to V_M: 0 if the pedestal reaches V_M, infinite if the ceiling is below it."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    v_m = _positive("V_M", v_m)
    v_start = _non_negative("v_start", v_start)
    c_x = _non_negative("C_x", c_x)
    v_floor = _non_negative("V_floor", v_floor)
    v_switch = _non_negative("V_switch", v_switch)
    if v_m >= v_ceil:
        return math.inf
    if v_m <= v_start:
        return 0.0

    def x_of(v: float) -> float:
        return max(v_floor, v + v_switch)

    return (c_tot * (v_m - v_start) + c_x * (x_of(v_m) - x_of(v_start))) / i_c


@dataclasses.dataclass(frozen=True)
class HalfCycles:
    """Peaks, pedestals and x (V) of the three kinds of half-cycle, and the half-cycle lengths (s) used."""
    normal: float
    stretched: float
    normal_after_stretched: float
    pedestal_normal: float
    pedestal_stretched: float
    x_normal: float
    x_stretched: float
    t_normal: float
    t_stretched: float

    @property
    def ratio(self) -> float:
        """stretched / normal, about 2 while neither reaches the ceiling."""
        return self.stretched / self.normal


def half_cycles(i_c: float, c_tot: float, c_x: float, f: float, vdd: float, v_ceil: float,
                delta: float = 0.0, *, v_floor: float = 0.0, v_switch: float = 0.0) -> HalfCycles:
    """The worst half-cycle of each kind for the decision margin at duty error delta."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    c_x = _non_negative("C_x", c_x)
    f = _positive("f", f)
    vdd = _positive("vdd", vdd)
    v_ceil = _positive("V_ceil", v_ceil)
    if v_ceil > vdd:
        raise ValueError(f"ramp: V_ceil {v_ceil} V is above vdd {vdd} V")
    delta = _non_negative("delta", delta)
    if delta >= 0.5:
        raise ValueError(f"ramp: duty error delta {delta} must be below 1/2")
    v_floor = _non_negative("V_floor", v_floor)
    v_switch = _non_negative("V_switch", v_switch)
    if v_floor >= vdd or v_switch >= vdd:
        raise ValueError(f"ramp: V_floor {v_floor} V and V_switch {v_switch} V must be below vdd {vdd} V")
    levels = {"v_floor": v_floor, "v_switch": v_switch}

    t_normal = (0.5 + delta) / f
    t_stretched = (1.0 - delta) / f
    normal = min(i_c * t_normal / c_tot, v_ceil)
    x_normal = max(v_floor, normal + v_switch)
    stretched, _ = half_cycle(i_c, c_tot, c_x, t_stretched, x_normal, v_ceil, **levels)
    _, x_stretched = half_cycle(i_c, c_tot, c_x, (1.0 + delta) / f, x_normal, v_ceil, **levels)
    after, _ = half_cycle(i_c, c_tot, c_x, t_normal, x_stretched, v_ceil, **levels)
    return HalfCycles(
        normal=normal, stretched=stretched, normal_after_stretched=after,
        pedestal_normal=pedestal(c_x, c_tot, x_normal, **levels),
        pedestal_stretched=pedestal(c_x, c_tot, x_stretched, **levels),
        x_normal=x_normal, x_stretched=x_stretched, t_normal=t_normal, t_stretched=t_stretched)


def switch_node(p: ekv.Params, w: float, i_c: float, vdd: float, v_out: float) -> float:
    """V_x (V) at which the on pfet switch, gate at 0 V and out at v_out, carries I_c."""
    i_c = _positive("I_c", i_c)
    w = _positive("W", w)
    vdd = _positive("vdd", vdd)
    v_out = _non_negative("v_out", v_out)
    if v_out >= vdd:
        raise ValueError(f"ramp: out at {v_out} V is not below vdd {vdd} V")

    def current(v_x: float) -> float:
        return float(ekv.ids(p, w, v_x, v_x - v_out, vdd - v_x))

    if current(vdd) < i_c:
        raise ValueError(f"ramp: the switch {p.model} W={w} L={p.l} carries less than I_c = {i_c} A "
                         f"with x at vdd = {vdd} V and out at {v_out} V")
    lo, hi = v_out, vdd
    for _ in range(60):                 # 60 halvings: below 1e-18 V of a 1 V span
        mid = 0.5 * (lo + hi)
        if current(mid) < i_c:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)
