from __future__ import annotations

import dataclasses


class PowerError(ValueError):
    """A part with a negative or missing figure."""


@dataclasses.dataclass(frozen=True)
class Part:
    """One line of the budget: name, predicted power (W) and its target (W, or None)."""
    name: str
    power: float
    target: float | None = None

    def __post_init__(self):
        if not (self.power >= 0):
            raise PowerError(f"part {self.name}: power {self.power!r} must be >= 0")


def static(vdd: float, current: float) -> float:
    """P = vdd * I."""
    if current < 0:
        raise PowerError(f"a static current of {current} A")
    return vdd * current


def switching(c_net: float, vdd: float, f_net: float) -> float:
    """P = C_net * vdd^2 * f_net (one full charge and discharge per cycle of the net)."""
    if c_net < 0 or f_net < 0:
        raise PowerError(f"switching of {c_net} F at {f_net} Hz")
    return c_net * vdd * vdd * f_net


def duty_current(i: float, on_time: float, period: float) -> float:
    """Mean of a current i flowing for on_time of every period: i * on_time / period."""
    if period <= 0 or on_time < 0:
        raise PowerError(f"on time {on_time} s in period {period} s")
    return i * min(on_time, period) / period


def ramp_clipped(c_tot: float, i_c: float, f: float, v_ceil: float, vdd: float,
                 stretched_share: float = 0.25) -> float:
    """Ramp power (W) with each ramp clipped at V_ceil; `stretched_share` of the half-cycle slots merge in pairs."""
    if min(c_tot, i_c, f, v_ceil) <= 0:
        raise PowerError("ramp power needs positive C_tot, I_c, f and ceiling")
    t = 1.0 / f
    normal = min(i_c * t / 2 / c_tot, v_ceil)
    stretched = min(i_c * t / c_tot, v_ceil)
    ramps = 2 * f * (1 - stretched_share)
    share_stretched = stretched_share / (1 - stretched_share)    # stretched ramps per ramp
    mean_peak = (normal * (1 - share_stretched) + stretched * share_stretched)
    return vdd * c_tot * mean_peak * ramps


def total(parts: list[Part]) -> float:
    return sum(part.power for part in parts)


def over_target(parts: list[Part]) -> list[Part]:
    """The parts whose prediction exceeds their target, greatest excess first."""
    over = [part for part in parts if part.target is not None and part.power > part.target]
    return sorted(over, key=lambda part: part.target - part.power)
