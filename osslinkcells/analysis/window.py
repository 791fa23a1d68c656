from __future__ import annotations

import dataclasses
import math
import tomllib
from pathlib import Path

from . import ekv
from .bias import Clinv, diode_vgs, pullup

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "bpsk_demod.limits.toml"


class WindowError(ValueError):
    """A window input that is missing, garbled or outside what the equations cover."""


def range_limits(path: Path | str = LIMITS, stretch: bool = False) -> tuple[float, float]:
    """(f_low limit, f_high limit) in Hz from the locked rows f_low_mhz (max) and
    f_high_mhz (min), or their stretch rows."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"the locked specification {path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise WindowError(f"{path} is not valid TOML: {error}") from error
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise WindowError(f"{path}: [[spec]] must be a list of tables")
    suffix = "_stretch" if stretch else ""
    found = {row.get("name"): row for row in rows}
    try:
        low = float(found[f"f_low_mhz{suffix}"]["max"]) * 1e6
        high = float(found[f"f_high_mhz{suffix}"]["min"]) * 1e6
    except (KeyError, TypeError, ValueError) as error:
        raise WindowError(f"{path}: rows f_low_mhz{suffix} (max) and f_high_mhz{suffix} (min) are needed") from error
    return low, high


def _check(name: str, value: float, lo: float = 0.0) -> None:
    if not isinstance(value, (int, float)) or math.isnan(value) or value < lo:
        raise WindowError(f"{name} = {value!r} must be a number >= {lo}")


def bounds(f_low: float, f_high: float, delta: float, t_r: float, t_d: float) -> tuple[float, float]:
    """(least t_M, greatest t_M) in s: (1/2 + delta)/f_low + t_r and (1 - delta)/f_high - t_d."""
    for name, value in (("t_r", t_r), ("t_d", t_d)):
        _check(name, value)
    _check("delta", delta)
    if delta >= 0.5:
        raise WindowError(f"delta = {delta} leaves no normal half-cycle")
    if not (f_low > 0 and f_high > 0):
        raise WindowError(f"frequencies must be positive, got {f_low}, {f_high}")
    return (0.5 + delta) / f_low + t_r, (1.0 - delta) / f_high - t_d


def bounds_in_run(f_low: float, f_high: float, delta: float, t_r: float, t_d: float,
                  t_clinv: float) -> tuple[float, float]:
    """`bounds` with the link bench's V_M: a normal half flips nothing unless its ramp passes the in-run
    level, which it reaches t_clinv after the DC trip, so the least t_M is t_clinv lower."""
    _check("t_clinv", t_clinv)
    lo, hi = bounds(f_low, f_high, delta, t_r, t_d)
    return lo - t_clinv, hi


def f_low(t_m: float, delta: float, t_r: float) -> float:
    """Predicted lowest error-free carrier: (1/2 + delta)/f + t_r = t_M solved for f."""
    if t_m <= t_r:
        raise WindowError(f"t_M = {t_m} s is not longer than t_r = {t_r} s: every half-cycle trips")
    return (0.5 + delta) / (t_m - t_r)


def f_high(t_m: float, delta: float, t_d: float) -> float:
    """Predicted highest error-free carrier: (1 - delta)/f - t_d = t_M solved for f."""
    return (1.0 - delta) / (t_m + t_d)


def margin(t_m: float, lo: float, hi: float) -> float:
    """min(t_M - least, greatest - t_M), s; negative is a predicted failure."""
    return min(t_m - lo, hi - t_m)


@dataclasses.dataclass(frozen=True)
class Shares:
    """How the window at delta = 0 and no delays, 1/f_high - 1/(2 f_low), is spent."""
    window: float
    spread: float
    delta: float
    t_r: float
    t_d: float

    @property
    def left(self) -> float:
        return self.window - self.spread - self.delta - self.t_r - self.t_d

    def tightest(self) -> str:
        """The share that takes most of the window (the first of equals)."""
        named = {"t_M spread": self.spread, "delta": self.delta, "t_r": self.t_r, "t_d": self.t_d}
        return max(named, key=named.get)


def shares(f_lo: float, f_hi: float, t_m_values: list[float], delta: float, t_r: float, t_d: float) -> Shares:
    """Window 1/f_high - 1/(2 f_low), split into the spread of t_M (greatest -
    least), delta (delta/f_low + delta/f_high), t_r and t_d; worst values over the corners."""
    if not t_m_values:
        raise WindowError("no t_M values")
    return Shares(1.0 / f_hi - 0.5 / f_lo, max(t_m_values) - min(t_m_values),
                  delta / f_lo + delta / f_hi, t_r, t_d)


# ------------------------------------------------------------------ delays

def c_gate(cox: float, w: float, l: float) -> float:
    """Gate capacitance C_ox W L (F), W and L in um, cox in F/um2."""
    return cox * w * l


def on_current(p: ekv.Params, w: float, vdd: float) -> float:
    """I_on at V_GS = vdd, V_DS = vdd/2: the average drive of a switching gate."""
    return float(ekv.ids1(p, w, vdd, vdd / 2))


def gate_delay(c_load: float, i_on: float, vdd: float) -> float:
    """t = C_load (vdd/2) / I_on: the time to swing the load to vdd/2."""
    if i_on <= 0:
        raise WindowError("a gate with no drive has no delay")
    return c_load * vdd / 2 / i_on


def t_recover(c_out: float, i_pullup: float, vdd: float) -> float:
    """clinv out from 0 to vdd/2 on its limited pull-up: C_out (vdd/2) / I_pullup."""
    if i_pullup <= 0:
        raise WindowError("a clinv with no pull-up never recovers")
    return c_out * vdd / 2 / i_pullup


def clinv_fall(c: Clinv, i_lim: float, v_m: float, slope: float, c_out: float, vdd: float,
               steps: int = 4000) -> float:
    """Delay (s) from the ramp's crossing of V_M to clinv out at vdd/2, integrated from 0.1 V below V_M."""
    if slope <= 0:
        raise WindowError("the ramp must rise")
    vbias_sg = diode_vgs(c.lim, c.wlim, i_lim)
    t0 = -0.1 / slope
    t_end = (vdd - v_m) / slope + 50e-9
    dt = (t_end - t0) / steps
    t, v = t0, vdd
    for _ in range(steps):
        vin = v_m + slope * t
        i_n = ekv.ids1(c.n, c.wn, vin, max(v, 0.0))
        i_p = pullup(c, vin, v, vbias_sg, vdd) if v < vdd - 1e-3 else min(i_n, ekv.ids1(c.lim, c.wlim, vbias_sg, 1e-3))
        v_next = min(vdd, v + (i_p - i_n) / c_out * dt)
        if v_next <= vdd / 2:
            return t + dt * (v - vdd / 2) / (v - v_next)
        t, v = t + dt, v_next
    raise WindowError("clinv out did not reach vdd/2 within the integration")


def v_m_in_run(c: Clinv, i_lim: float, v_m_dc: float, slope: float, c_out: float, vdd: float) -> float:
    """The in-run V_M (V): the ramp's level when clinv out crosses vdd/2 falling on a ramp of `slope`
    (V/s) rising through the DC trip v_m_dc, V_M + slope * clinv_fall."""
    _check("V_M", v_m_dc)
    if not v_m_dc < vdd:
        raise WindowError(f"V_M = {v_m_dc} V must lie under vdd = {vdd} V")
    if not c_out > 0:
        raise WindowError(f"C_out = {c_out!r} F must be positive")
    return v_m_dc + slope * clinv_fall(c, i_lim, v_m_dc, slope, c_out, vdd)
