from __future__ import annotations

import dataclasses
import math

import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19


def thermal_voltage(temp_c: float) -> float:
    """U_T = k T / q, in V."""
    return K_B * (temp_c + 273.15) / Q_E


@dataclasses.dataclass(frozen=True)
class Params:
    """One fitted device: model, L (um), corner, temperature (C) and the
    equation's five parameters (V_T0 in V, n, I_spec in A, sigma, theta in 1/V)."""
    model: str
    l: float
    corner: str
    temp: float
    vt0: float
    n: float
    ispec: float
    sigma: float
    theta: float

    @property
    def ut(self) -> float:
        return thermal_voltage(self.temp)


def _f(x):
    """ln^2(1 + e^x), written so a large x does not overflow."""
    x = np.asarray(x, dtype=float)
    soft = np.where(x > 30.0, x, np.log1p(np.exp(np.minimum(x, 30.0))))
    return soft * soft


def ids(p: Params, w: float, vgs, vds, vsb=0.0):
    """Drain current (A) for voltages in the device's own sense (V_SG, V_SD, V_BS for a pfet)."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vsb = np.asarray(vsb, dtype=float)
    ut = p.ut
    vgb = vgs + vsb
    vp = (vgb - p.vt0 + p.sigma * vds) / p.n
    i_f = _f((vp - vsb) / (2 * ut))
    i_r = _f((vp - vsb - vds) / (2 * ut))
    mobility = 1.0 + p.theta * np.maximum(vgs - p.vt0, 0.0)
    return p.ispec * (w / p.l) * (i_f - i_r) / mobility


def _f1(x: float) -> float:
    soft = x if x > 30.0 else math.log1p(math.exp(x))
    return soft * soft


def ids1(p: Params, w: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
    """ids at one bias point in plain floats, for the solvers' inner loops."""
    ut = p.ut
    vp = (vgs + vsb - p.vt0 + p.sigma * vds) / p.n
    i_f = _f1((vp - vsb) / (2 * ut))
    i_r = _f1((vp - vsb - vds) / (2 * ut))
    return p.ispec * (w / p.l) * (i_f - i_r) / (1.0 + p.theta * max(vgs - p.vt0, 0.0))


def vgs_at(p: Params, w: float, current: float, vds: float, vsb: float = 0.0) -> float:
    """The V_GS (V) at which the device carries `current` (A) at V_DS, by bisection over -0.5 to 2 V."""
    if current <= 0:
        raise ValueError(f"vgs_at: current {current} A must be positive")
    lo, hi = -0.5, 2.0
    if ids1(p, w, hi, vds, vsb) < current:
        raise ValueError(f"vgs_at: {current} A is more than {p.model} W={w} L={p.l} carries at V_GS = {hi} V")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if ids1(p, w, mid, vds, vsb) < current:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def vdsat(p: Params, w: float, current: float) -> float:
    """V_DSsat (V) at `current`: U_T (2 sqrt(i_f) + 4)."""
    i_f = current / (p.ispec * w / p.l)
    return p.ut * (2.0 * math.sqrt(max(i_f, 0.0)) + 4.0)
