from __future__ import annotations

import dataclasses
import math

import numpy as np

from ..primitives.mos import MosSize
from ..tech import passives
from . import bias, ekv, fit

SETTLE_BAND = 0.05         # settled: I_c within 5 % of its final value
V_SD_UNIT = 0.5            # mirror units' V_SD, V (their drains sit near vdd/2)
RIPPLE_POINTS = 400        # samples of g's sawtooth in the ripple integral
# The start-up lets go at this share of I_1 at F_RELEASE: its transistor sketch's release at tt 27 C
# (32 nA of 103 nA); its stacks are longer than the device fit reaches.
RELEASE = 0.31
F_RELEASE = 11e6           # Hz: the least carrier, the least I_1


class ReferenceError(ValueError):
    """A loop the model cannot solve, or sizes it cannot take."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """The switched-capacitor reference: mirror units on vbias into M_1 (n_1), into g (n_s, C_s and
    C_h), into the OTA's tail diode (n_t) and into the ramps (n_c); the OTA (pair, tail) integrates
    V_g - V_GS(M_1) onto vbias, which holds C_P and the units' gates."""
    unit: MosSize
    m1: MosSize
    pair: MosSize
    tail: MosSize
    startup: MosSize
    n_1: int
    n_s: int
    n_c: int
    n_t: int
    c_s_units: int
    c_h_units: int
    c_p_units: int
    c_unit: tuple[float, float] = (2.0, 2.0)

    def check(self) -> None:
        for name in ("n_1", "n_s", "n_c", "n_t", "c_s_units", "c_h_units", "c_p_units"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ReferenceError(f"reference: {name} must be a whole number of at least 1, got {value!r}")

    def cap(self, units: int, cap: str = "nom") -> float:
        return units * passives.mim(cap).cap(*self.c_unit)


def sharing(c_s: float, c_h: float) -> float:
    """I_s / (C_s f_ev V_g,mean): C_s leaves g at the sawtooth's top, V_g,mean sits C_s/(2(C_s+C_h)) below it."""
    if not c_s > 0 or c_h < 0:
        raise ReferenceError(f"C_s = {c_s} F must be positive and C_h = {c_h} F not negative")
    return 1.0 / (1.0 - c_s / (2.0 * (c_s + c_h)))


def conductance(loop: Loop, f: float, cap: str = "nom") -> float:
    """G = I_s / V_g (S) of the switched C_s at 2 f events a second."""
    if not f > 0:
        raise ReferenceError(f"carrier frequency {f} Hz must be positive")
    c_s, c_h = loop.cap(loop.c_s_units, cap), loop.cap(loop.c_h_units, cap)
    return 2 * f * c_s * sharing(c_s, c_h)


@dataclasses.dataclass(frozen=True)
class Point:
    """The settled loop at one corner, carrier frequency and capacitor corner; i_ref is I_lim."""
    corner: str
    f: float
    cap: str
    i_s: float
    i_1: float
    i_c: float
    i_lim: float
    i_tail: float
    v_gs1: float
    v_sg_unit: float
    v_m: float
    c_tot: float
    t_m: float

    @property
    def i_ref(self) -> float:
        return self.i_lim

    @property
    def ratio(self) -> float:
        """t_M / T."""
        return self.t_m * self.f

    @property
    def v_m_over_v_gs(self) -> float:
        return self.v_m / self.v_gs1


def _params(size: MosSize, corner: str, table: dict) -> ekv.Params:
    return fit.params(size.model, size.l, corner, table, w=size.w)


def solve(loop: Loop, design: bias.Design, corner: dict, table: dict, f: float, cap: str = "nom") -> Point:
    """I_s = G V_GS(M_1 at I_1 = n_1/n_s I_s), then I_c, I_lim = I_1 (the limiter's copy of M_1), V_M and t_M."""
    loop.check()
    name = corner["name"]
    g = conductance(loop, f, cap)
    p1 = _params(loop.m1, name, table)
    w1 = loop.m1.w * loop.m1.fingers

    def balance(i_s: float) -> float:
        return g * bias.diode_vgs(p1, w1, i_s * loop.n_1 / loop.n_s) - i_s

    i_s = bias._bisect(balance, 1e-10, 20e-6, f"reference at {name}, {f / 1e6:g} MHz")
    i_1 = i_s * loop.n_1 / loop.n_s
    v_gs1 = bias.diode_vgs(p1, w1, i_1)
    i_tail = i_s * loop.n_t / loop.n_s
    p_unit = _params(loop.unit, name, table)
    v_sg = ekv.vgs_at(p_unit, loop.unit.w * loop.unit.fingers, i_s / loop.n_s, V_SD_UNIT)
    clinv = bias.clinv_at(design, name, table)
    v_m = bias.clinv_trip(clinv, i_1, corner["vdd"])
    c_tot = design.c_tot(cap)
    i_c = i_s * loop.n_c / loop.n_s
    return Point(name, f, cap, i_s, i_1, i_c, i_1, i_tail, v_gs1, v_sg, v_m, c_tot, c_tot * v_m / i_c)


def supply_current(point: Point) -> float:
    """The loop's static current from vdd: I_1, I_s, the limiter's copy of I_1, the OTA's tail and its diode."""
    return point.i_1 + point.i_s + point.i_lim + 2 * point.i_tail


def units_on_vbias(loop: Loop) -> int:
    return loop.n_1 + loop.n_s + loop.n_c + loop.n_t


def c_vbias(loop: Loop, corner: str, table: dict, cap: str = "nom") -> float:
    """C_P and the units' gates on vbias (F): a unit in weak inversion shows C_ox W L (n - 1) / n."""
    p = _params(loop.unit, corner, table)
    c_gate = passives.gate_cap_per_um2(loop.unit.model) * loop.unit.w * loop.unit.l * loop.unit.fingers
    return loop.cap(loop.c_p_units, cap) + units_on_vbias(loop) * c_gate * (p.n - 1) / p.n


def sawtooth_charge(i_tail: float, n_ut: float, height: float, points: int = RIPPLE_POINTS) -> float:
    """Charge (C per unit of time, so times T_ev) the OTA moves while g's zero-mean sawtooth of peak to
    peak `height` lies above its mean: the integral of I_tail tanh(v / (2 n U_T)) over that half, as a
    fraction of one event interval. Linear limit: I_tail height / (16 n U_T)."""
    if not height >= 0 or not n_ut > 0 or points < 2:
        raise ReferenceError(f"sawtooth of {height} V with n U_T = {n_ut} V over {points} points")
    v = (np.arange(points) + 0.5) / points * height / 2
    return float(i_tail * np.tanh(v / (2 * n_ut)).mean() / 2)


def ratio_for_k(point: Point, k_old: float, k_new: float) -> float:
    """t_M / T at another mirror ratio N_c / N_s: t_M scales as 1 / k."""
    return point.ratio * k_old / k_new


def mirror_step(n_c: int) -> float:
    """The t_M step of one unit of the finer side of the mirror: 1 / N_c."""
    if n_c < 1:
        raise ReferenceError(f"N_c = {n_c} must be at least 1")
    return 1.0 / n_c


# ---------------------------------------------------------------- loop dynamics

@dataclasses.dataclass(frozen=True)
class Dynamics:
    """Small-signal figures of the loop at one point."""
    gm_ota: float          # S
    gain_g: float          # dV_g / dV_SG(unit), V/V
    tau_g: float           # s, the pole at g
    k_loop: float          # 1/s, the integrator's gain
    zeta: float            # damping of the two-pole loop
    ripple: float          # peak-to-peak I_c / I_c


def dynamics(loop: Loop, point: Point, corner: str, table: dict) -> Dynamics:
    """The OTA integrates onto vbias (K = gm g_mu n_s / (G C_vbias)), g is a pole at (C_s + C_h) / G; the
    ripple is the OTA's tanh integral of g's sawtooth (p-p V_g C_s / (C_s + C_h)) over half an event interval."""
    g = conductance(loop, point.f, point.cap)
    c_s, c_h = (loop.cap(n, point.cap) for n in (loop.c_s_units, loop.c_h_units))
    c_p = c_vbias(loop, corner, table, point.cap)
    p_pair = _params(loop.pair, corner, table)
    gm = point.i_tail / 2 / (p_pair.n * p_pair.ut)
    p_unit = _params(loop.unit, corner, table)
    w = loop.unit.w * loop.unit.fingers
    dv = 1e-4
    i_u = point.i_s / loop.n_s
    gmu = (ekv.ids1(p_unit, w, point.v_sg_unit + dv, V_SD_UNIT) - ekv.ids1(p_unit, w, point.v_sg_unit - dv, V_SD_UNIT)) / (2 * dv)
    gain_g = gmu * loop.n_s / g
    tau_g = (c_s + c_h) / g
    k_loop = gm * gain_g / c_p
    zeta = 1.0 / (2.0 * math.sqrt(k_loop * tau_g))
    v_g = point.i_s / g
    sawtooth = v_g * c_s / (c_s + c_h)
    t_event = 1.0 / (2 * point.f)
    ripple_v = sawtooth_charge(point.i_tail, p_pair.n * p_pair.ut, sawtooth) * t_event / c_p
    return Dynamics(gm, gain_g, tau_g, k_loop, zeta, ripple_v * gmu / i_u)


@dataclasses.dataclass(frozen=True)
class Settling:
    t_settle: float        # s from vdd at 0.95 V (or from the step) until I_c stays within the band
    overshoot: float       # greatest I_c after that instant over the final, less 1
    final: float           # I_c at the end, A


def _vgs_table(p: ekv.Params, w: float) -> tuple[np.ndarray, np.ndarray]:
    currents = np.logspace(-13, -5, 400)
    return np.log(currents), np.array([bias.diode_vgs(p, w, float(i)) for i in currents])


def transient(loop: Loop, corner: dict, table: dict, f_before: float, f_after: float | None = None,
              ramp: float = 1e-6, t_end: float = 8e-6, dt: float = 2e-9, t_step: float = 0.0,
              design: bias.Design | None = None) -> Settling:
    """The loop's averaged large-signal response: with ramp > 0, vdd from 0 in `ramp` with every node at 0
    (C_P holds vbias at vdd, so the units start off) and the start-up on while I_1 is under RELEASE of
    its value at F_RELEASE; with ramp = 0, settled at f_before and a step to f_after at t_step. Each step of dt is
    an Euler step; the OTA's output is I_tail tanh((V_g - V_GS1) / (2 n U_T))."""
    loop.check()
    if not dt > 0 or not t_end > dt:
        raise ReferenceError(f"time step {dt} s and end {t_end} s must be positive and in order")
    name, vdd_end = corner["name"], corner["vdd"]
    p_unit, w_unit = _params(loop.unit, name, table), loop.unit.w * loop.unit.fingers
    p1, w1 = _params(loop.m1, name, table), loop.m1.w * loop.m1.fingers
    p_pair = _params(loop.pair, name, table)
    p_su, w_su = _params(loop.startup, name, table), loop.startup.w * loop.startup.fingers
    log_i, vgs1 = _vgs_table(p1, w1)
    c_s, c_h = (loop.cap(n) for n in (loop.c_s_units, loop.c_h_units))
    c_p = c_vbias(loop, name, table)
    n_ut = 2 * p_pair.n * p_pair.ut
    design = design or bias.Design()
    settled = solve(loop, design, corner, table, f_before)
    target_after = solve(loop, design, corner, table, f_after) if f_after is not None else settled
    release = RELEASE * solve(loop, design, corner, table, F_RELEASE).i_1
    g_before = conductance(loop, f_before)
    g_after = conductance(loop, f_after) if f_after is not None else g_before
    if ramp > 0:
        u, v_g = 0.0, 0.0
    else:
        u, v_g = settled.v_sg_unit, settled.i_s / g_before
    times, currents = [], []
    t = 0.0
    startup_on = ramp > 0
    while t < t_end:
        vdd = vdd_end * min(t / ramp, 1.0) if ramp > 0 else vdd_end
        g = g_after if t >= t_step else g_before
        i_u = ekv.ids1(p_unit, w_unit, u, min(V_SD_UNIT, vdd / 2)) if vdd > 0 else 0.0
        i_1 = loop.n_1 * i_u
        v_d1 = float(np.interp(math.log(max(i_1, 1e-13)), log_i, vgs1))
        i_tail = loop.n_t * i_u
        i_ota = i_tail * math.tanh((v_g - v_d1) / n_ut)
        if startup_on and i_1 >= release:
            startup_on = False
        i_su = ekv.ids1(p_su, w_su, vdd, max(vdd - u, 0.0)) if startup_on else 0.0
        u = min(max(u + (i_su - i_ota) * dt / c_p, 0.0), vdd)
        v_g = min(max(v_g + (loop.n_s * i_u - g * v_g) * dt / (c_s + c_h), 0.0), vdd)
        times.append(t)
        currents.append(loop.n_c * i_u)
        t += dt
    times_a, currents_a = np.array(times), np.array(currents)
    final = target_after.i_c
    start = (0.95 * ramp if ramp > 0 else t_step)
    after = times_a >= start
    if not after.any():
        raise ReferenceError(f"reference at {name}: the run ends at {t_end * 1e6:g} us, before the settling starts")
    outside = np.abs(currents_a / final - 1.0) > SETTLE_BAND
    late = np.flatnonzero(outside & after)
    if late.size and late[-1] == len(times_a) - 1:
        raise ReferenceError(f"reference at {name}: I_c is not within {SETTLE_BAND:.0%} of "
                             f"{final * 1e9:.1f} nA by {t_end * 1e6:g} us")
    t_settle = (times_a[late[-1] + 1] - start) if late.size else 0.0
    overshoot = float(currents_a[after].max() / final - 1.0)
    return Settling(float(t_settle), overshoot, final)
