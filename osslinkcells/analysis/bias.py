from __future__ import annotations

import dataclasses

from ..tech import passives
from . import ekv, fit

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
SCHEMES = ("a", "b", "c")
# Resistor and capacitor corners crossed with ss and ff: the kit's process
# corners keep passives nominal.
RC_CROSS = (("high", "high"), ("high", "low"), ("low", "high"), ("low", "low"))


class BiasError(ValueError):
    """A bias point that has no solution, or a request outside what is modelled."""


def _bisect(fn, lo: float, hi: float, what: str, steps: int = 60) -> float:
    """Root of a monotonic fn on [lo, hi]; no sign change is an error, never a guess."""
    f_lo, f_hi = fn(lo), fn(hi)
    if f_lo == 0:
        return lo
    if f_hi == 0:
        return hi
    if (f_lo > 0) == (f_hi > 0):
        raise BiasError(f"{what}: no solution between {lo:g} and {hi:g}")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        f_mid = fn(mid)
        if (f_mid > 0) == (f_lo > 0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def diode_vgs(p: ekv.Params, w: float, current: float) -> float:
    """V_GS of a diode-connected device (V_DS = V_GS) at `current`: I(V, V) = current."""
    return _bisect(lambda v: ekv.ids1(p, w, v, v) - current, 0.0, 1.5, f"diode {p.model} W={w}")


@dataclasses.dataclass(frozen=True)
class Clinv:
    """The clinv's devices: nfet (judges the ramp), inverter pfet, limiter pfet; W in um."""
    n: ekv.Params
    wn: float
    p: ekv.Params
    wp: float
    lim: ekv.Params
    wlim: float


def pullup(c: Clinv, vin: float, vout: float, vbias_sg: float, vdd: float) -> float:
    """Current (A) of the limited pull-up, limiter and inverter pfet in series, at input vin and output vout."""
    def lim(mid):
        return ekv.ids1(c.lim, c.wlim, vbias_sg, vdd - mid)

    def inv(mid):
        return ekv.ids1(c.p, c.wp, mid - vin, max(mid - vout, 0.0), vdd - mid)

    if inv(vdd) <= 0.0:
        return 0.0
    mid = _bisect(lambda m: inv(m) - lim(m), vout, vdd, "clinv mid node")
    return lim(mid)


def clinv_trip(c: Clinv, i_lim: float, vdd: float = 1.0) -> float:
    """V_M (V): the input at which the nfet carries the limited pull-up's current at out = vdd/2."""
    vbias_sg = diode_vgs(c.lim, c.wlim, i_lim)
    vout = vdd / 2
    return _bisect(lambda v: ekv.ids1(c.n, c.wn, v, vout) - pullup(c, v, vout, vbias_sg, vdd),
                   0.05, vdd - 0.05, "clinv trip")


def current_a(m1: ekv.Params, w1: float, m2: ekv.Params, w2: float, r: float) -> float:
    """Scheme (a): I (A) of the beta multiplier, V_GS1(I) - V_GS2(I, V_SB = I R) = I R."""
    def balance(i):
        vgs1 = diode_vgs(m1, w1, i)
        vsb = i * r
        vgs2 = _bisect(lambda v: ekv.ids1(m2, w2, v, v, vsb) - i, -0.5, 1.5, "beta multiplier M_2")
        return vgs1 - vgs2 - i * r
    return _bisect(balance, 1e-12, min(0.5 / r, 20e-6), "scheme (a) current")


def current_b(m1: ekv.Params, w1: float, r: float, vds: float) -> float:
    """Scheme (b): I = V_GS1(I) / R, M_1 at V_DS = vds (its drain held near the clinv's vdd/2)."""
    return _bisect(lambda i: ekv.vgs_at(m1, w1, i, vds) / r - i, 1e-10, 1.0 / r, "scheme (b) current")


@dataclasses.dataclass(frozen=True)
class Design:
    """The bias and ramp choices that t_M depends on."""
    wn: float = 0.42         # clinv nfet (and M_1 of schemes a and b)
    ln: float = 0.35
    wp: float = 0.42         # clinv inverter pfet
    lp: float = 0.35
    wlim: float = 0.42       # clinv limiter pfet
    llim: float = 1.0
    i_ref: float = 0.2e-6    # I = I_lim at the typical corner
    k: float = 2.5           # I_c / I
    xhigh_share: float = 0.0  # share of R (at 27 C) in res_xhigh_po, the rest res_high_po
    r_w: float = 0.35        # resistor body width, um
    c_units: int = 5         # MIM units per ramp capacitor
    c_unit_w: float = 2.0
    c_unit_l: float = 2.0
    c_par: float = 5e-15     # C_par, an estimate until extraction
    beta_k: float = 4.0      # scheme (a): M_2 / M_1

    def resistance(self, r27: float, temp: float, corner: str = "nom", process: str = "tt") -> float:
        """R (Ohm) at temp and corners of a body of r27 at 27 C nominal, scaled as the kit's model in ngspice."""
        total = 0.0
        for name, share in (("res_high_po", 1.0 - self.xhigh_share), ("res_xhigh_po", self.xhigh_share)):
            if share > 0:
                # 20 um segment against 27 C nominal
                ref = passives.model_resistance(name, self.r_w, 20.0, "nom", 27.0)
                total += r27 * share * passives.model_resistance(name, self.r_w, 20.0, corner, float(temp),
                                                                 process) / ref
        return total

    def resistor_um(self, r27: float) -> dict:
        """Body length (um) of each material at width r_w for r27 at 27 C, by the sheet alone."""
        lengths = {}
        for name, share in (("res_high_po", 1.0 - self.xhigh_share), ("res_xhigh_po", self.xhigh_share)):
            res = passives.resistor(name, "nom")
            lengths[name] = r27 * share / (res.ohm_per_um(self.r_w) * res.factor(27.0))
        return lengths

    def resistor_segments(self, r27: float, segment_um: dict | None = None) -> dict:
        """(count, segment length in um, R in Ohm) of each material for its share of r27 at 27 C,
        by the kit's model in whole segments."""
        # Steps of about 1 % of R: res_xhigh_po has seven times the sheet, so shorter segments.
        lengths = segment_um or {"res_high_po": 20.0, "res_xhigh_po": 5.0}
        found = {}
        for name, share in (("res_high_po", 1.0 - self.xhigh_share), ("res_xhigh_po", self.xhigh_share)):
            if share <= 0:
                found[name] = (0, lengths[name], 0.0)
                continue
            one = passives.model_resistance(name, self.r_w, lengths[name], "nom", 27.0)
            count = max(1, round(r27 * share / one))
            found[name] = (count, lengths[name], count * one)
        return found

    def c_tot(self, corner: str = "nom") -> float:
        """C_tot = units * C_MIM(W, L) + C_par."""
        return self.c_units * passives.mim(corner).cap(self.c_unit_w, self.c_unit_l) + self.c_par


@dataclasses.dataclass(frozen=True)
class Point:
    """t_M and what made it, at one corner (and passive corner)."""
    corner: str
    res: str
    cap: str
    i_ref: float
    i_c: float
    v_m: float
    c_tot: float
    t_m: float


def clinv_at(design: Design, corner: str, table: dict) -> Clinv:
    """The clinv's devices, each from the fit at its drawn W and L."""
    return Clinv(fit.params(NFET, design.ln, corner, table, w=design.wn), design.wn,
                 fit.params(PFET, design.lp, corner, table, w=design.wp), design.wp,
                 fit.params(PFET, design.llim, corner, table, w=design.wlim), design.wlim)


def typical(corners: list[dict]) -> dict:
    """The typical corner: the first of the list (tt at 27 C in the block's)."""
    if not corners:
        raise BiasError("no corners")
    return corners[0]


def calibrate(design: Design, scheme: str, corner: dict, table: dict) -> float:
    """The free value giving I = design.i_ref at the typical corner: R at 27 C for (a) and (b), 1 for (c)."""
    c = clinv_at(design, corner["name"], table)
    temp, vdd = corner["temp"], corner["vdd"]
    if scheme == "a":
        def err(r27):
            return current_a(c.n, design.wn, c.n, design.wn * design.beta_k,
                             design.resistance(r27, temp, "nom", corner["process"])) - design.i_ref
        return _bisect(err, 1e4, 1e8, "scheme (a) calibration")
    if scheme == "b":
        vgs = ekv.vgs_at(c.n, design.wn, design.i_ref, vdd / 2)
        return vgs / design.i_ref * design.resistance(1.0, 27.0) / design.resistance(1.0, temp, "nom", corner["process"])
    if scheme == "c":
        return 1.0
    raise BiasError(f"scheme {scheme!r} is not one of {SCHEMES}")


def t_m(design: Design, scheme: str, corner: dict, table: dict, free: float, res: str = "nom",
        cap: str = "nom", f: float = 16e6, c_s: float | None = None) -> Point:
    """The Point at one corner under one scheme; `free` from calibrate, C_s (F, nominal) for scheme (c)."""
    if scheme not in SCHEMES:
        raise BiasError(f"scheme {scheme!r} is not one of {SCHEMES}")
    name, temp, vdd = corner["name"], corner["temp"], corner["vdd"]
    c = clinv_at(design, name, table)
    c_tot = design.c_tot(cap)
    if scheme == "a":
        r = design.resistance(free, temp, res, corner["process"])
        i_ref = current_a(c.n, design.wn, c.n, design.wn * design.beta_k, r)
        i_c = design.k * i_ref
    elif scheme == "b":
        i_ref = current_b(c.n, design.wn, design.resistance(free, temp, res, corner["process"]), vdd / 2)
        i_c = design.k * i_ref
    else:
        if c_s is None:
            raise BiasError("scheme (c) needs C_s")
        i_ref = design.i_ref
        v_ref = ekv.vgs_at(c.n, design.wn, i_ref, vdd / 2)
        i_c = c_s * (design.c_tot(cap) - design.c_par) / (design.c_tot("nom") - design.c_par) * v_ref * 2 * f
    v_m = clinv_trip(c, i_ref, vdd)
    return Point(name, res, cap, i_ref, i_c, v_m, c_tot, c_tot * v_m / i_c)


def c_s_for(design: Design, corner: dict, table: dict, t_target: float, f: float = 16e6) -> float:
    """Scheme (c): C_s that gives t_target at the typical corner and carrier f."""
    c = clinv_at(design, corner["name"], table)
    v_ref = ekv.vgs_at(c.n, design.wn, design.i_ref, corner["vdd"] / 2)
    v_m = clinv_trip(c, design.i_ref, corner["vdd"])
    return design.c_tot() * v_m / (t_target * v_ref * 2 * f)


def spread(values: list[float]) -> tuple[float, float, float]:
    """(least, greatest, half-spread about the centre): (max - min) / (max + min)."""
    if not values:
        raise BiasError("no values to spread")
    lo, hi = min(values), max(values)
    return lo, hi, (hi - lo) / (hi + lo)
