from __future__ import annotations

import dataclasses
import functools
import math
import re

from ..primitives import mos
from ..primitives.mos import MosSize
from ..tech import passives
from . import ekv, ramp

PFET = "pfet_01v8_lvt"

# Sizes of the cascode, its gate's diode and the diode's current in units of I_s / N_s
CASCODE = MosSize(PFET, 0.42, 0.35, 4)
CASCODE_DIODE = MosSize(PFET, 0.42, 4.0, 1)
CASCODE_UNITS = 4

# Estimates until extraction. The unit array's drain bar is met1 0.34 um wide along the row:
# area 25.78 aF/um2 and fringe 40.57 aF/um a side (the kit's extraction rules) give 90 aF/um.
WIRE_PER_UM = 90e-18       # F per um of met1 bar
WIRE_SHORT = 1e-15         # x between the cascode and the switches, F
# The unit array stops feeding the ramp this many U_T below vdd (its current falls as exp(-V_SD/U_T)).
STARVE_UT = 3.0
SAT_MARGIN = 0.0           # V above the array's V_DSsat
VDS_LEAST = 0.1            # V: the cascode's V_SD in its V_SG solve when x is near y
# The reset overlap: backward-Euler steps over t_ov and halvings in each step's solve
OVERLAP_STEPS = 500
HALVINGS = 48


class CascodeError(ValueError):
    """A size, count or level out of range, or a kit value not found."""


def _positive(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CascodeError(f"cascode: {name} must be a positive number, got {value!r}")
    return float(value)


def _non_negative(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CascodeError(f"cascode: {name} must be zero or positive, got {value!r}")
    return float(value)


def _count(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CascodeError(f"cascode: {name} must be a whole number >= 1, got {value!r}")
    return value


# ---------------------------------------------------------------- drawn geometry

@dataclasses.dataclass(frozen=True)
class Geometry:
    """A net's diffusion in one row: area (um2), field edge (um) and gate edge (um)."""
    area: float
    field: float
    gate_edge: float
    devices: int

    @property
    def perimeter(self) -> float:
        """The kit's pd / ps sense (perMod = 1): field and gate edge."""
        return self.field + self.gate_edge

    def per_device(self) -> tuple[float, float]:
        """(ad or as, pd or ps) of one device line of `devices` (mult=N m=N)."""
        return self.area / self.devices, self.perimeter / self.devices


def strip_geometry(w: float, regions: list, net: str) -> Geometry:
    """The regions of `net` in a row of shared regions: END wide at the row's ends, MID between two gates."""
    w = _positive("W", w)
    if len(regions) < 2:
        raise CascodeError(f"cascode: a row needs two regions at least, got {regions!r}")
    area = field = edge = 0.0
    last = len(regions) - 1
    for k, name in enumerate(regions):
        if name != net:
            continue
        end = k in (0, last)
        width = mos.END if end else mos.MID
        area += width * w
        field += 2 * width + (w if end else 0.0)
        edge += w if end else 2 * w
    if area == 0:
        raise CascodeError(f"cascode: no region of net {net!r} in {regions!r}")
    return Geometry(area, field, edge, len(regions) - 1)


def unit_row(units: int) -> list[str]:
    """Regions of a row of one-finger units with a dummy at each end: s s d s d ... s."""
    units = _count("unit count", units)
    return ["s", "s"] + ["d" if k % 2 else "s" for k in range(1, units + 1)] + ["s"]


def device_row(fingers: int) -> list[str]:
    """Regions of one device as mos.draw draws it: s d s d ..."""
    fingers = _count("finger count", fingers)
    return ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]


def array_geometry(units: int, w: float) -> tuple[Geometry, Geometry]:
    """(drains, sources) of the unit array's row; dummies' gates counted as devices of the row."""
    regions = unit_row(units)
    drains = strip_geometry(w, regions, "d")
    sources = strip_geometry(w, regions, "s")
    return dataclasses.replace(drains, devices=units), dataclasses.replace(sources, devices=units)


def device_geometry(size: MosSize) -> tuple[Geometry, Geometry]:
    """(drain, source) of one device of `size` as drawn."""
    size.check()
    regions = device_row(size.fingers)
    return strip_geometry(size.w, regions, "d"), strip_geometry(size.w, regions, "s")


def row_length(units: int, l: float) -> float:
    """um: the unit array's row with a dummy at each end."""
    fingers = _count("unit count", units) + 2
    return 2 * mos.END + fingers * _positive("L", l) + (fingers - 1) * mos.MID


# ---------------------------------------------------------------- junctions from the kit

@dataclasses.dataclass(frozen=True)
class Junction:
    """Drain/source junction and overlap of one model at a process corner, at the model's tnom (C).
    cj F/um2, cjsw and cjswg F/um, cgdo F/um of width."""
    cj: float
    mj: float
    pb: float
    cjsw: float
    mjsw: float
    pbsw: float
    cjswg: float
    mjswg: float
    pbswg: float
    tcj: float
    tcjsw: float
    tcjswg: float
    tpb: float
    tpbsw: float
    tpbswg: float
    tnom: float
    cgdo: float


_CARD = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs", "tcj", "tcjsw", "tcjswg",
         "tpb", "tpbsw", "tpbswg", "tnom", "cgdo")


def _evaluate(expr: str, names: dict[str, float], what: str) -> float:
    text = expr.strip().strip("{}")
    for name, value in names.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    if not re.fullmatch(r"[-+*/().0-9eE ]+", text):
        raise CascodeError(f"kit value {what} = {expr!r}: unknown names in {text!r}")
    return float(eval(text, {"__builtins__": {}}))     # digits and operators only, checked above


@functools.lru_cache(maxsize=None)
def kit_junction(model: str, process: str) -> Junction:
    """The kit's junction and overlap values of `model` at `process` (tt ss ff sf fs), from its first bin."""
    if model not in passives.MOS_MODELS:
        raise CascodeError(f"cascode: junctions of {model!r} are not read; known: {sorted(passives.MOS_MODELS)}")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CascodeError(f"cascode: process {process!r} is not one of tt ss ff sf fs")
    try:
        params = passives._text(f"parameters_fet_{process}.spice")
        glob = passives._text("models_global.spice")
        models = passives._text("models_fet.spice")
        source = f"parameters_fet_{process}.spice"
        cj_area = passives.corner_param(params, "sw_psd_nw_cj", source)
        tox = passives.corner_param(params, "sw_tox_lv_corner", source)
    except passives.KitModelError as error:
        raise CascodeError(str(error)) from error
    nom = re.search(r"sw_tox_lv_nom\s*=\s*([-+0-9.eE]+)", glob)
    ref = re.search(r"sw_func_psd_nw_cj\s*=\s*\{\s*sw_psd_nw_cj\s*/\s*([-+0-9.eE]+)\s*\}", glob)
    if not nom or not ref:
        raise CascodeError("models_global.spice: no sw_tox_lv_nom or sw_func_psd_nw_cj")
    names = {"sw_func_psd_nw_cj": cj_area / float(ref[1]), "sw_func_tox_lv_ratio": tox / float(nom[1]),
             "sw_psd_nw_cj": cj_area}
    start = models.find(f".model {passives.MOS_MODELS[model]}.1 ")
    if start < 0:
        raise CascodeError(f"models_fet.spice: no .model {passives.MOS_MODELS[model]}.1")
    card = models[start:models.find(".model", start + 10)]
    found = {}
    for key in _CARD:
        match = re.search(rf"(?<![a-z_]){key}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", card)
        if not match:
            raise CascodeError(f"models_fet.spice: {passives.MOS_MODELS[model]}.1 has no {key}")
        found[key] = _evaluate(match[1], names, key)
    # the card is in metres: F/m2 -> F/um2, F/m -> F/um
    return Junction(cj=found["cjs"] * 1e-12, mj=found["mjs"], pb=found["pbs"], cjsw=found["cjsws"] * 1e-6,
                    mjsw=found["mjsws"], pbsw=found["pbsws"], cjswg=found["cjswgs"] * 1e-6, mjswg=found["mjswgs"],
                    pbswg=found["pbswgs"], tcj=found["tcj"], tcjsw=found["tcjsw"], tcjswg=found["tcjswg"],
                    tpb=found["tpb"], tpbsw=found["tpbsw"], tpbswg=found["tpbswg"], tnom=found["tnom"],
                    cgdo=found["cgdo"] * 1e-6)


def _parts(j: Junction, temp: float) -> list[tuple[float, float, float]]:
    """(c per unit at 0 V, grading, built-in potential) of area, field edge and gate edge at temp (C)."""
    dt = temp - j.tnom
    return [(j.cj * (1 + j.tcj * dt), j.mj, j.pb - j.tpb * dt),
            (j.cjsw * (1 + j.tcjsw * dt), j.mjsw, j.pbsw - j.tpbsw * dt),
            (j.cjswg * (1 + j.tcjswg * dt), j.mjswg, j.pbswg - j.tpbswg * dt)]


def junction_charge(j: Junction, g: Geometry, v_reverse: float, temp: float) -> float:
    """C: the depletion charge of the junction at reverse bias v_reverse (V)."""
    v_reverse = _non_negative("reverse bias", v_reverse)
    total = 0.0
    for (c0, m, pb), size in zip(_parts(j, temp), (g.area, g.field, g.gate_edge)):
        if pb <= 0:
            raise CascodeError(f"cascode: built-in potential {pb} V at {temp} C")
        total += c0 * size * pb / (1 - m) * ((1 + v_reverse / pb) ** (1 - m) - 1)
    return total


def junction_cap(j: Junction, g: Geometry, v_reverse: float, temp: float, v_other: float | None = None) -> float:
    """F: the junction at v_reverse; with v_other, the charge moved between the two biases over their difference."""
    if v_other is not None and abs(v_other - v_reverse) > 1e-6:
        return (junction_charge(j, g, v_other, temp) - junction_charge(j, g, v_reverse, temp)) / (v_other - v_reverse)
    v_reverse = _non_negative("reverse bias", v_reverse)
    return sum(c0 * size * (1 + v_reverse / pb) ** -m
               for (c0, m, pb), size in zip(_parts(j, temp), (g.area, g.field, g.gate_edge)))


# ---------------------------------------------------------------- node capacitances

@dataclasses.dataclass(frozen=True)
class NodeCap:
    """F, by part; wiring is an estimate."""
    junction: float
    overlap: float
    switches: float
    wiring: float

    @property
    def total(self) -> float:
        return self.junction + self.overlap + self.switches + self.wiring


def switches_cap(switch: MosSize, j: Junction, corner: dict, v_x: float, v_other: float | None = None) -> float:
    """F on x from the two steering pfets: both source junctions, the on switch's gate (gate at 0 V:
    half its channel, C_ox W L / 2, and its overlap) and the off switch's overlap."""
    vdd = corner["vdd"]
    _, source = device_geometry(switch)
    w = switch.w * switch.fingers
    other = None if v_other is None else vdd - v_other
    channel = passives.gate_cap_per_um2(switch.model) * w * switch.l / 2
    return 2 * junction_cap(j, source, vdd - v_x, corner["temp"], other) + channel + 2 * j.cgdo * w


def c_x_bare(units: int, unit: MosSize, switch: MosSize, corner: dict, v_x: float,
             v_other: float | None = None) -> NodeCap:
    """C_x of x without the cascode: the unit array's drains (junction and overlap), the switches, the row's bar."""
    j = kit_junction(unit.model, corner["process"])
    drains, _ = array_geometry(units, unit.w)
    vdd = corner["vdd"]
    other = None if v_other is None else vdd - v_other
    return NodeCap(junction_cap(j, drains, vdd - v_x, corner["temp"], other), units * j.cgdo * unit.w,
                   switches_cap(switch, j, corner, v_x, v_other), WIRE_PER_UM * row_length(units, unit.l))


def c_x_cascode(cascode: MosSize, switch: MosSize, corner: dict, v_x: float, v_other: float | None = None) -> NodeCap:
    """C_x' of x with the cascode: its drain (junction and overlap), the switches, short wiring."""
    j = kit_junction(cascode.model, corner["process"])
    drain, _ = device_geometry(cascode)
    vdd = corner["vdd"]
    other = None if v_other is None else vdd - v_other
    return NodeCap(junction_cap(j, drain, vdd - v_x, corner["temp"], other),
                   j.cgdo * cascode.w * cascode.fingers, switches_cap(switch, j, corner, v_x, v_other), WIRE_SHORT)


def c_y(units: int, unit: MosSize, cascode: MosSize, corner: dict, v_y: float, v_other: float | None = None) -> NodeCap:
    """C_y of y (the unit array's drains): their junctions and overlaps, the cascode's source and gate
    (saturated: 2/3 C_ox W L and its overlap), the row's bar."""
    j = kit_junction(unit.model, corner["process"])
    drains, _ = array_geometry(units, unit.w)
    _, source = device_geometry(cascode)
    vdd, temp = corner["vdd"], corner["temp"]
    other = None if v_other is None else vdd - v_other
    w = cascode.w * cascode.fingers
    gate = passives.gate_cap_per_um2(cascode.model) * w * cascode.l * 2 / 3 + j.cgdo * w
    return NodeCap(junction_cap(j, drains, vdd - v_y, temp, other) + junction_cap(j, source, vdd - v_y, temp, other),
                   units * j.cgdo * unit.w + gate, 0.0, WIRE_PER_UM * row_length(units, unit.l))


# ---------------------------------------------------------------- bias and headroom

@dataclasses.dataclass(frozen=True)
class Bias:
    """V: vcas, y with the cascode saturated, the array's V_SD and V_DSsat, the cascode's V_DSsat;
    I_b (A), the diode's current."""
    vcas: float
    y: float
    v_sd_array: float
    vdsat_array: float
    vdsat_cascode: float
    i_b: float

    @property
    def saturation_margin(self) -> float:
        return self.v_sd_array - self.vdsat_array

    @property
    def saturated(self) -> bool:
        """The array's V_SD at least its V_DSsat plus SAT_MARGIN."""
        return self.saturation_margin >= SAT_MARGIN


def bias(p_unit: ekv.Params, p_diode: ekv.Params, p_cascode: ekv.Params, unit: MosSize, diode: MosSize,
         cascode: MosSize, i_c: float, n_c: int, i_b: float, vdd: float, v_x: float) -> Bias:
    """vcas = vdd - V_SG(diode at I_b); y = vcas + V_SG(cascode at I_c, its well at vdd), cascode drain at v_x."""
    i_c = _positive("I_c", i_c)
    i_b = _positive("I_b", i_b)
    n_c = _count("N_c", n_c)
    vdd = _positive("vdd", vdd)
    v_x = _non_negative("v_x", v_x)
    w_d, w_c = diode.w * diode.fingers, cascode.w * cascode.fingers
    vsg_d = ekv.vgs_at(p_diode, w_d, i_b, vdd / 2)
    for _ in range(3):     # the diode's V_SD is its V_SG
        vsg_d = ekv.vgs_at(p_diode, w_d, i_b, vsg_d)
    vcas = vdd - vsg_d
    y = min(vcas + 0.3, vdd)
    for _ in range(60):
        y_new = vcas + ekv.vgs_at(p_cascode, w_c, i_c, max(y - v_x, VDS_LEAST), max(vdd - y, 0.0))
        if abs(y_new - y) < 1e-7:
            y = y_new
            break
        y = 0.5 * (y + y_new)
    else:
        raise CascodeError(f"cascode: y did not settle ({y:.4f} V)")
    if y >= vdd:
        raise CascodeError(f"cascode: y = {y:.3f} V reaches vdd = {vdd} V: the array has no V_SD")
    return Bias(vcas, y, vdd - y, ekv.vdsat(p_unit, unit.w * unit.fingers, i_c / n_c),
                ekv.vdsat(p_cascode, w_c, i_c), i_b)


def ceiling(b: Bias, v_switch: float) -> float:
    """V: out where the cascode leaves saturation, y - V_DSsat(cascode) - V_switch."""
    v = b.y - b.vdsat_cascode - _non_negative("V_switch", v_switch)
    if v <= 0:
        raise CascodeError(f"cascode: no headroom, ceiling {v:.3f} V")
    return v


# ---------------------------------------------------------------- the stretched half and its pedestal

@dataclasses.dataclass(frozen=True)
class End:
    """A half's end: out's peak, x, and y's rise above its saturated level (V)."""
    peak: float
    x: float
    y_rise: float


def half_end(i_c: float, t_h: float, c_tot: float, c_x: float, c_y: float, x_start: float, knee: float, top: float,
             *, v_floor: float, v_switch: float) -> End:
    """Out from 0 V with x at x_start: up to `knee` x follows out (ramp.half_cycle); past it y follows x too
    (C_y joins) up to `top`, where the source runs dry."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    c_x = _non_negative("C_x", c_x)
    c_y = _non_negative("C_y", c_y)
    knee = _positive("knee", knee)
    if top < knee:
        raise CascodeError(f"cascode: top {top} V is below the knee {knee} V")
    v, x = ramp.half_cycle(i_c, c_tot, c_x, t_h, x_start, knee, v_floor=v_floor, v_switch=v_switch)
    if v < knee:
        return End(v, x, 0.0)

    def x_of(u: float) -> float:
        return max(v_floor, u + v_switch)

    used = c_tot * knee + c_x * (x_of(knee) - x_start)
    rise = min(max(i_c * t_h - used, 0.0) / (c_tot + c_x + c_y), top - knee)
    return End(knee + rise, x_of(knee + rise), rise)


def pedestal(c_x: float, c_y: float, c_tot: float, end: End, *, v_floor: float, v_switch: float) -> float:
    """V: the released capacitor's step when x (at end.x) and y's rise share onto it (x settles at its floor
    or out + V_switch, y back at its saturated level)."""
    c_x = _non_negative("C_x", c_x)
    c_y = _non_negative("C_y", c_y)
    c_tot = _positive("C_tot", c_tot)
    q = c_x * max(end.x - v_floor, 0.0) + c_y * end.y_rise
    v = q / c_tot
    if v <= max(v_floor - v_switch, 0.0):
        return v
    return (c_x * (end.x - v_switch) + c_y * end.y_rise) / (c_tot + c_x)


# ---------------------------------------------------------------- the reset overlap

@dataclasses.dataclass(frozen=True)
class Nodes:
    """The currents of the ramp core while the released capacitor is still in reset (out at 0 V):
    the unit array into y (x without the cascode), the cascode from y to x, the switch from x to out."""
    vdd: float
    unit: ekv.Params
    w_unit: float
    n_c: int
    v_sg_unit: float
    switch: ekv.Params
    w_switch: float
    cascode: ekv.Params | None = None
    w_cascode: float = 0.0
    vcas: float = 0.0

    def array(self, v: float) -> float:
        return self.n_c * ekv.ids1(self.unit, self.w_unit, self.v_sg_unit, self.vdd - v, 0.0)

    def through_switch(self, x: float) -> float:
        return ekv.ids1(self.switch, self.w_switch, x, x, self.vdd - x)

    def through_cascode(self, y: float, x: float) -> float:
        return ekv.ids1(self.cascode, self.w_cascode, y - self.vcas, y - x, self.vdd - y)


def nodes(p_unit: ekv.Params, p_switch: ekv.Params, unit: MosSize, switch: MosSize, i_c: float, n_c: int, vdd: float,
          p_cascode: ekv.Params | None = None, cascode: MosSize | None = None, vcas: float = 0.0) -> Nodes:
    """The ramp core's currents, the units' V_SG set for I_c / N_c at V_SD = vdd / 2."""
    i_c = _positive("I_c", i_c)
    n_c = _count("N_c", n_c)
    vdd = _positive("vdd", vdd)
    w_unit = unit.w * unit.fingers
    v_sg = ekv.vgs_at(p_unit, w_unit, i_c / n_c, vdd / 2)
    if cascode is None:
        return Nodes(vdd, p_unit, w_unit, n_c, v_sg, p_switch, switch.w * switch.fingers)
    return Nodes(vdd, p_unit, w_unit, n_c, v_sg, p_switch, switch.w * switch.fingers, p_cascode,
                 cascode.w * cascode.fingers, _positive("vcas", vcas))


def _root(g, lo: float, hi: float) -> float:
    """The root of g, rising from lo to hi, by HALVINGS halvings."""
    for _ in range(HALVINGS):
        mid = 0.5 * (lo + hi)
        if g(mid) < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def y_static(n: Nodes, x: float) -> float:
    """V: y where the cascode, its drain at x, carries the array's current (y follows x through the cascode's DIBL)."""
    if n.cascode is None:
        raise CascodeError("cascode: no y without the cascode")
    return _root(lambda v: n.through_cascode(v, x) - n.array(v), min(x, n.vdd), n.vdd)


def rest(n: Nodes) -> tuple[float, float]:
    """(x, y) in V once the array's current runs through the switch into the reset (y = x without the cascode)."""
    if n.cascode is None:
        x = _root(lambda v: n.through_switch(v) - n.array(v), 0.0, n.vdd)
        return x, x
    x = _root(lambda v: n.through_switch(v) - n.array(y_static(n, v)), 0.0, n.vdd)
    return x, y_static(n, x)


def settle(n: Nodes, c_x: float, c_y: float, x: float, y: float, t_ov: float,
           steps: int = OVERLAP_STEPS) -> tuple[float, float]:
    """(x, y) in V after t_ov with the switch on into the reset, from x and y (y ignored without the cascode):
    backward Euler, x and y solved in turn."""
    c_x = _positive("C_x", c_x)
    t_ov = _non_negative("t_ov", t_ov)
    steps = _count("step count", steps)
    if t_ov == 0:
        return x, (y if n.cascode is not None else x)
    h = t_ov / steps
    if n.cascode is None:
        for _ in range(steps):
            old = x
            x = _root(lambda v: c_x * (v - old) / h - n.array(v) + n.through_switch(v), 0.0, n.vdd)
        return x, x
    c_y = _positive("C_y", c_y)
    for _ in range(steps):
        old_x, old_y = x, y
        y = _root(lambda v: c_y * (v - old_y) / h - n.array(v) + n.through_cascode(v, old_x), 0.0, n.vdd)
        x = _root(lambda v: c_x * (v - old_x) / h - n.through_cascode(y, v) + n.through_switch(v), 0.0, n.vdd)
    return x, y


def time_constant(n: Nodes, c: float, node: str, x: float, y: float, dv: float = 1e-4) -> float:
    """s: C over the node's small-signal conductance at (x, y): x through the switch, y through the cascode."""
    c = _positive("C", c)
    if node == "x":
        g = (n.through_switch(x + dv) - n.through_switch(x - dv)) / (2 * dv)
    elif node == "y" and n.cascode is not None:
        g = (n.through_cascode(y + dv, x) - n.through_cascode(y - dv, x)) / (2 * dv)
    else:
        raise CascodeError(f"cascode: no time constant of node {node!r} here")
    return c / g


# ---------------------------------------------------------------- one corner

@dataclasses.dataclass(frozen=True)
class Figures:
    """One corner and carrier frequency, without the cascode (bare) and with it; t_ov the reset overlap (s).
    x, y_rise, peak: before the flip that ends the stretched half; dx, dy: x's and y's excess over their rest
    levels when the released capacitor leaves reset; pedestal: after the stretched half, pedestal_normal: after
    a normal one; tau: small-signal time constants at rest (s). V, F."""
    corner: str
    f: float
    i_c: float
    v_m: float
    c_tot: float
    t_ov: float
    v_floor: float
    v_switch: float
    normal: float
    c_x_bare: float
    x_bare: float
    peak_bare: float
    dx_bare: float
    pedestal_bare: float
    pedestal_normal_bare: float
    tau_x_bare: float
    bias: Bias
    ceiling: float
    c_x: float
    c_y: float
    x: float
    y_rise: float
    peak: float
    dx: float
    dy: float
    pedestal: float
    pedestal_normal: float
    tau_x: float
    tau_y: float

    @property
    def clips(self) -> bool:
        """The stretched half drives the cascode out of saturation."""
        return self.y_rise > 0 or self.peak >= self.ceiling

    @property
    def start_delay(self) -> float:
        """s: the ramp starts this long after the flip, added to the block's t_d."""
        return self.t_ov


def figures(corner: dict, p_unit: ekv.Params, p_switch: ekv.Params, p_cascode: ekv.Params, p_diode: ekv.Params,
            i_c: float, v_m: float, c_tot: float, f: float, *, n_c: int, unit: MosSize, switch: MosSize,
            cascode: MosSize = CASCODE, diode: MosSize = CASCODE_DIODE, units_b: int = CASCODE_UNITS,
            delta: float = 0.0, t_ov: float = 0.0, v_floor: float | None = None,
            v_switch: float | None = None) -> Figures:
    """The stretched half (1 + |delta|)/f long after a normal one, and the pedestal it leaves, without and with the
    cascode; I_b = units_b I_c / N_c (the units carry I_s / N_s = I_c / N_c). The released capacitor stays in reset
    t_ov after its switch closes, so each half ramps t_ov less. v_floor and v_switch, when given, replace the
    switch's levels from ramp.switch_node (a run's own levels); x's and y's excess settles as the model's devices
    settle about their own rest levels, y from above its rise or the level the cascode's DIBL gives it with x at the
    flip, whichever is higher. V_switch is the switch's drop at twice the normal peak without the overlap,
    so the ceiling does not move with t_ov."""
    i_c = _positive("I_c", i_c)
    c_tot = _positive("C_tot", c_tot)
    f = _positive("f", f)
    n_c = _count("N_c", n_c)
    units_b = _count("cascode units", units_b)
    t_ov = _non_negative("t_ov", t_ov)
    vdd, temp = corner["vdd"], corner["temp"]
    ut = ekv.thermal_voltage(temp)
    delta = abs(delta)
    t_normal, t_stretched = (0.5 + delta) / f, (1.0 + delta) / f
    if t_ov >= t_normal:
        raise CascodeError(f"cascode: t_ov {t_ov * 1e9:.3g} ns leaves no ramp in a half of {t_normal * 1e9:.3g} ns")
    t_normal, t_stretched = t_normal - t_ov, t_stretched - t_ov
    normal = min(i_c * t_normal / c_tot, 0.9 * vdd)
    if v_floor is None:
        v_floor = ramp.switch_node(p_switch, switch.w * switch.fingers, i_c, vdd, normal)
    if v_switch is None:
        top_sw = min(2 * i_c * (t_normal + t_ov) / c_tot, 0.85 * vdd)
        v_switch = max(ramp.switch_node(p_switch, switch.w * switch.fingers, i_c, vdd, top_sw) - top_sw, 0.0)
    v_floor = _positive("V_floor", v_floor)
    v_switch = _non_negative("V_switch", v_switch)
    levels = {"v_floor": v_floor, "v_switch": v_switch}
    top_bare = vdd - STARVE_UT * ut - v_switch

    # Without the cascode: C_x over the swing it makes, two passes
    n_bare = nodes(p_unit, p_switch, unit, switch, i_c, n_c, vdd)
    x_rest, _ = rest(n_bare)

    def left_bare(end: End, c: float) -> float:
        x, _ = settle(n_bare, c, 0.0, x_rest + end.x - v_floor, 0.0, t_ov)
        return x - x_rest

    x_end = top_bare + v_switch
    for _ in range(2):
        c_bare = c_x_bare(n_c, unit, switch, corner, v_floor, x_end).total
        first = half_end(i_c, t_normal, c_tot, c_bare, 0.0, v_floor, top_bare, top_bare, **levels)
        dx_first = left_bare(first, c_bare)
        bare = half_end(i_c, t_stretched, c_tot, c_bare, 0.0, v_floor + dx_first, top_bare, top_bare, **levels)
        x_end = max(bare.x, v_floor + 1e-3)
    dx_bare = left_bare(bare, c_bare)
    ped_bare = pedestal(c_bare, 0.0, c_tot, End(bare.peak, v_floor + dx_bare, 0.0), **levels)
    ped_normal_bare = pedestal(c_bare, 0.0, c_tot, End(first.peak, v_floor + dx_first, 0.0), **levels)
    tau_bare = time_constant(n_bare, c_bare, "x", x_rest, x_rest)

    # With the cascode
    b = bias(p_unit, p_diode, p_cascode, unit, diode, cascode, i_c, n_c, units_b * i_c / n_c, vdd, v_floor)
    knee = ceiling(b, v_switch)
    top = knee + max(vdd - STARVE_UT * ut - b.y, 0.0)
    n_cas = nodes(p_unit, p_switch, unit, switch, i_c, n_c, vdd, p_cascode, cascode, b.vcas)
    x_rest, y_rest = rest(n_cas)

    def left(end: End, cx: float, cy: float) -> tuple[float, float]:
        x0 = x_rest + end.x - v_floor
        y0 = max(y_rest + end.y_rise, y_static(n_cas, x0))
        x, y = settle(n_cas, cx, cy, x0, y0, t_ov)
        return x - x_rest, y - y_rest

    x_end, y_end = knee + v_switch, b.y
    for _ in range(2):
        cx = c_x_cascode(cascode, switch, corner, v_floor, x_end).total
        cy = c_y(n_c, unit, cascode, corner, b.y, y_end).total
        first = half_end(i_c, t_normal, c_tot, cx, cy, v_floor, knee, top, **levels)
        dx_first, dy_first = left(first, cx, cy)
        end = half_end(i_c, t_stretched, c_tot, cx, cy, v_floor + dx_first, knee, top, **levels)
        x_end, y_end = max(end.x, v_floor + 1e-3), b.y + end.y_rise
    dx, dy = left(end, cx, cy)
    ped = pedestal(cx, cy, c_tot, End(end.peak, v_floor + dx, dy), **levels)
    ped_normal = pedestal(cx, cy, c_tot, End(first.peak, v_floor + dx_first, dy_first), **levels)
    return Figures(corner["name"], f, i_c, v_m, c_tot, t_ov, v_floor, v_switch, normal, c_bare, bare.x, bare.peak,
                   dx_bare, ped_bare, ped_normal_bare, tau_bare, b, knee, cx, cy, end.x, end.y_rise, end.peak, dx, dy,
                   ped, ped_normal, time_constant(n_cas, cx, "x", x_rest, y_rest),
                   time_constant(n_cas, cy, "y", x_rest, y_rest))
