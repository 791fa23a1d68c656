from __future__ import annotations

import dataclasses
import math


class HoldError(ValueError):
    """A hold size or figure the model cannot take."""


def _positive(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HoldError(f"hold: {name} must be a positive number, got {value!r}")
    return float(value)


def _non_negative(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise HoldError(f"hold: {name} must be zero or positive, got {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Hold:
    """The hold ramp: n_h source units (each I_c / N_c) into c_units MIM units and c_par (F)."""
    n_h: int
    c_units: int
    c_par: float

    def check(self) -> None:
        for name in ("n_h", "c_units"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise HoldError(f"hold: {name} must be a whole number >= 1, got {value!r}")
        _non_negative("C_par", self.c_par)

    def capacitance(self, c_unit: float) -> float:
        """C_hold = c_units C_unit + C_par (F)."""
        self.check()
        return self.c_units * _positive("C_unit", c_unit) + self.c_par

    def current(self, i_unit: float) -> float:
        """I_h = n_h I_unit (A)."""
        self.check()
        return self.n_h * _positive("I_unit", i_unit)


def t_trip(hold: Hold, i_unit: float, c_unit: float, v_m: float) -> float:
    """Time from a clk2f pulse to the hold ramp reaching V_M: C_hold V_M / I_h (s)."""
    return hold.capacitance(c_unit) * _positive("V_M", v_m) / hold.current(i_unit)


def peak(hold: Hold, i_unit: float, c_unit: float, interval: float) -> float:
    """The hold ramp's peak (V) after `interval` s without a clk2f pulse, from 0 V."""
    return hold.current(i_unit) * _non_negative("interval", interval) / hold.capacitance(c_unit)


def longest_interval(period: float, t_m: float, t_chain: float, delta: float = 0.0) -> float:
    """The longest time between clk2f pulses while the block decodes (s): a normal half,
    (1/2 + |delta|) T, or a stretched half's start to its ph_tr fall, t_M + t_chain."""
    period = _positive("T", period)
    t_m = _positive("t_M", t_m)
    t_chain = _non_negative("t_chain", t_chain)
    if not (isinstance(delta, (int, float)) and abs(delta) < 0.5):
        raise HoldError(f"hold: duty error delta {delta!r} must lie within +-1/2")
    if t_m + t_chain >= period:
        raise HoldError(f"hold: t_M + t_chain = {(t_m + t_chain) * 1e9:.1f} ns is not inside the period "
                        f"{period * 1e9:.1f} ns: no trip in a stretched half")
    return max((0.5 + abs(delta)) * period, t_m + t_chain)


def relaxation_halves(v_h: float, v_l: float, vdd: float, tau: float) -> tuple[float, float]:
    """Halves (s) of the Schmitt and its RC servo without a carrier: sin rises from V_L toward vdd
    to V_H, tau ln((vdd - V_L)/(vdd - V_H)), and falls from V_H toward 0 to V_L, tau ln(V_H / V_L)."""
    vdd = _positive("vdd", vdd)
    tau = _positive("tau", tau)
    if not 0 < v_l < v_h < vdd:
        raise HoldError(f"hold: trip points V_L {v_l!r} V and V_H {v_h!r} V must satisfy 0 < V_L < V_H < vdd")
    return tau * math.log((vdd - v_l) / (vdd - v_h)), tau * math.log(v_h / v_l)


@dataclasses.dataclass(frozen=True)
class Figures:
    """One corner and carrier frequency: the hold's normal peak and its trip after the carrier's loss."""
    corner: str
    f: float
    v_m: float
    interval: float
    peak: float
    t_hold: float
    t_loss: float

    @property
    def margin(self) -> float:
        """V_M less the hold's peak in normal operation (V)."""
        return self.v_m - self.peak


def figures(hold: Hold, corner: str, f: float, i_c: float, n_c: int, c_unit: float, v_m: float, t_m: float,
            t_chain: float, delta: float = 0.0) -> Figures:
    """The hold at one corner: I_unit = I_c / N_c; after the loss the last bpsk edge's ramp trips
    (t_M + t_chain) and that ph_tr fall is the last clk2f pulse, so the hold trips t_hold later."""
    if isinstance(n_c, bool) or not isinstance(n_c, int) or n_c < 1:
        raise HoldError(f"hold: N_c must be a whole number >= 1, got {n_c!r}")
    f = _positive("f", f)
    i_unit = _positive("I_c", i_c) / n_c
    interval = longest_interval(1 / f, t_m, t_chain, delta)
    t_hold = t_trip(hold, i_unit, c_unit, v_m)
    return Figures(corner, f, v_m, interval, peak(hold, i_unit, c_unit, interval), t_hold, t_m + t_chain + t_hold)


def worst(rows: list[Figures], key) -> Figures:
    """The row with the least key (the first of equals)."""
    if not rows:
        raise HoldError("hold: no rows to rank")
    return min(rows, key=key)


def meets(rows: list[Figures], margin_min: float, t_loss_max: float, half_min: float) -> bool:
    """Every row keeps its peak margin_min under V_M, trips within t_loss_max of the loss, and trips
    within half of the shortest relaxation half (so it trips again in every half)."""
    if not rows:
        raise HoldError("hold: no rows to judge")
    return all(r.margin >= margin_min and r.t_loss <= t_loss_max and r.t_hold <= half_min / 2 for r in rows)
