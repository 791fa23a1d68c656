from __future__ import annotations

import dataclasses
import math
import re

import klayout.db as db

from ..layout import Box, Cell, LayoutError
from ..layout.cell import snap_up, to_dbu
from ..netlist import render
from ..tech import kit_root, passives, rules
from ..tech.layers import LYP
from . import tap

MODELS = ("res_high_po", "res_xhigh_po")
PORTS = ["r0", "r1", "b"]
HALO = round(rules.RPM_2 / 2, 3)        # rpm.2 / urpm.2 between two such cells
TEMPLATE = "prim_res"
HEAD_POLY = round(rules.RES_HEAD - rules.XPC_INTO_BODY, 6)   # poly past the body at each end
MCON_PITCH = round(rules.CT_1 + rules.CT_2, 6)


@dataclasses.dataclass(frozen=True)
class ResSize:
    """N straight segments of one kit poly resistor in series: body width W, segment length L (um)."""
    model: str
    w: float
    l_segment: float
    segments: int

    @property
    def l_min(self) -> float:
        """The least segment L: the kit generator's lmin, or Magic's body width once the heads take their share."""
        return max(rules.RES_L_MIN, round(rules.RES_W_MIN + 2 * rules.XPC_INTO_BODY, 6))

    @property
    def l_total(self) -> float:
        """The bodies' length in series, um."""
        return round(self.l_segment * self.segments, 6)

    def check(self) -> None:
        if self.model not in MODELS:
            raise LayoutError(f"resistor model {self.model!r} is not one of {list(MODELS)}")
        if isinstance(self.segments, bool) or not isinstance(self.segments, int) or self.segments < 1:
            raise LayoutError(f"{self.model}: segment count {self.segments!r} must be a whole number >= 1")
        for name, value in (("W", self.w), ("L", self.l_segment)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LayoutError(f"{self.model}: {name} = {value!r} is not a number of um")
        if not any(abs(self.w - w) < 1e-9 for w in rules.RES_WIDTHS):
            raise LayoutError(f"{self.model}: W = {self.w} um is not one of the kit's widths "
                              f"{list(rules.RES_WIDTHS)} (its generator and fixed-width devices)")
        if self.l_segment < self.l_min - 1e-9:
            raise LayoutError(f"{self.model}: L = {self.l_segment} um per segment is under {self.l_min} um "
                              f"(the kit generator's lmin {rules.RES_L_MIN}; Magic's body width {rules.RES_W_MIN} "
                              f"left after the heads take {rules.XPC_INTO_BODY} at each end)")
        try:
            to_dbu(self.l_segment)
        except LayoutError:
            raise LayoutError(f"{self.model}: L = {self.l_segment} um is off the "
                              f"{rules.GRID * 1000:g} nm grid (x.1b)") from None


def _fill(start: float, span: float, size: float, pitch: float, margin: float) -> list[float]:
    """Lower edges of as many cuts as fit along [start, start + span], `margin` from each end, centred."""
    room = span - 2 * margin
    if room < size - 1e-9:
        raise LayoutError(f"no {size} um cut fits in {span} um with {margin} um margins")
    count = int(math.floor((room - size) / pitch + 1e-9)) + 1
    spare = room - ((count - 1) * pitch + size)
    first = start + margin + math.floor(spare / 2 / rules.GRID + 1e-9) * rules.GRID
    return [round(first + i * pitch, 6) for i in range(count)]


def _urpm() -> tuple[int, int]:
    """urpm's (layer, datatype), read here: the kit names it without a purpose, which tech.layers skips."""
    text = (kit_root() / LYP).read_text()
    found = re.search(r"<name>\s*urpm - (\d+)/(\d+)\s*</name>", text)
    if not found:
        raise LayoutError("the kit's layer properties have no urpm entry")
    return int(found[1]), int(found[2])


def _mark(cell: Cell, model: str, x0: float, y0: float, x1: float, y1: float) -> Box:
    """The precision-resistor implant marker: rpm for res_high_po, urpm for res_xhigh_po."""
    if model == "res_high_po":
        return cell.box("rpm", x0, y0, x1, y1)
    a, b, c, d = (to_dbu(v) for v in (x0, y0, x1, y1))
    cell.cell.shapes(cell.layout.layer(*_urpm())).insert(db.Box(a, b, c, d))
    return Box("urpm.drawing", x0, y0, x1, y1)


def _head(cell: Cell, x0: float, w: float, y0: float, y1: float, licon_y0: float) -> None:
    """One head's licon slots from licon_y0 and its mcons over y0..y1; the caller draws li1 and met1."""
    for x in _fill(x0, w, rules.LICON_1B, round(rules.LICON_1B + rules.LICON_RES_SPACE, 6), rules.XPC_INTO_BODY):
        cell.box("licon1", x, licon_y0, round(x + rules.LICON_1B, 6), round(licon_y0 + rules.LICON_1C, 6))
    for x in _fill(x0, w, rules.CT_1, MCON_PITCH, rules.M1_4):
        for y in _fill(y0, round(y1 - y0, 6), rules.CT_1, MCON_PITCH, rules.M1_5):
            cell.box("mcon", x, y, round(x + rules.CT_1, 6), round(y + rules.CT_1, 6))


def _poly_box(size: ResSize) -> tuple[float, float, float, float]:
    """The extent of the segments' poly, heads included, in the frame of draw()."""
    w, l, n = float(size.w), float(size.l_segment), size.segments
    right = round((n - 1) * (w + rules.RES_SPACE) + w, 6)
    return (0.0, round(-HEAD_POLY, 6), right, round(l + HEAD_POLY, 6))


def mark_box(size: ResSize) -> tuple[float, float, float, float]:
    """The rpm (urpm) box in the frame of draw(): the poly grown by rpm.3, at least rpm.1a wide."""
    size.check()
    px0, py0, px1, py1 = _poly_box(size)
    mx = max(rules.RPM_3, snap_up((rules.RPM_1A - (px1 - px0)) / 2))
    return (round(px0 - mx, 6), round(py0 - rules.RPM_3, 6), round(px1 + mx, 6), round(py1 + rules.RPM_3, 6))


def draw(layout, name: str, size: ResSize) -> Cell:
    """The segments in series in a new cell, segment 0's body from (0, 0); ports r0, r1 on met1, no tap."""
    size.check()
    cell = Cell(layout, name)
    w, l, n = float(size.w), float(size.l_segment), size.segments
    pitch = round(w + rules.RES_SPACE, 6)
    xs = [round(i * pitch, 6) for i in range(n)]
    bot = (round(-HEAD_POLY, 6), rules.XPC_INTO_BODY)            # li1 span of a bottom head
    top = (round(l - rules.XPC_INTO_BODY, 6), round(l + HEAD_POLY, 6))
    for x in xs:
        x1 = round(x + w, 6)
        cell.box("poly", x, round(-HEAD_POLY, 6), x1, round(l + HEAD_POLY, 6))
        cell.box("poly.res", x, 0.0, x1, l)
        _head(cell, x, w, *bot, licon_y0=round(-rules.LICON_1C, 6))
        _head(cell, x, w, *top, licon_y0=l)
    # Head joins, top and bottom in turn
    for i in range(n - 1):
        span = top if i % 2 == 0 else bot
        for metal in ("li1", "met1"):
            cell.box(metal, xs[i], span[0], round(xs[i + 1] + w, 6), span[1])
    # Ports on the heads left alone
    ends = {"r0": (xs[0], bot), "r1": (xs[-1], top if n % 2 == 1 else bot)}
    for port, (x, span) in ends.items():
        cell.box("li1", x, span[0], round(x + w, 6), span[1])
        cell.port(port, cell.box("met1", x, span[0], round(x + w, 6), span[1]))
    px0, py0, px1, py1 = _poly_box(size)
    e = rules.NPC_RES
    cell.box("npc", round(px0 - e, 6), round(py0 - e, 6), round(px1 + e, 6), round(py1 + e, 6))
    _mark(cell, size.model, *mark_box(size))
    return cell


def standalone(layout, name: str, size: ResSize) -> Cell:
    """The segments with a p tap strip (port b) poly.9 under their heads; ports r0, r1 on met1."""
    size.check()
    cell = Cell(layout, name)
    placed = cell.place(draw(layout, f"{name}_res", size), 0.0, 0.0)
    m0, _, m1, m3 = mark_box(size)
    e = rules.NSD_PSD_5A
    strip_y0 = round(-HEAD_POLY - rules.POLY_9 - tap.HEIGHT, 6)
    strip = tap.draw(layout, f"{name}_ptap", "p", round(m1 - m0 - 2 * e, 6))
    ptap = cell.place(strip, round(m0 + e, 6), strip_y0)
    cell.box("psdm", m0, round(strip_y0 - e, 6), m1, m3)
    for port in ("r0", "r1"):
        cell.port(port, placed.port(port))
    cell.port("b", ptap.port("b"))
    return cell


def subckt(name: str, size: ResSize) -> str:
    """.subckt NAME r0 r1 b: a kit device line a segment, in series from r0 to r1, third terminal on b."""
    size.check()
    nodes = ["r0"] + [f"n{i}" for i in range(1, size.segments)] + ["r1"]
    devices = [{"a": nodes[i], "b": nodes[i + 1]} for i in range(size.segments)]
    return render.render(TEMPLATE, {TEMPLATE: {
        "name": name, "model": f"sky130_fd_pr__{size.model}", "w": f"{size.w:g}", "l": f"{size.l_segment:g}",
        "segments": size.segments, "devices": devices}})


def body_res(size: ResSize, corner: str = "nom", temp: float = 27.0) -> float:
    """The bodies' R in Ohm as the hand analysis counts them (osslinkcells.tech.passives):
    rsh L / W per segment at the kit's sheet corner, times (1 + tc1 dT + tc2 dT^2).
    No heads and the drawn W: the kit model's own R is higher (its weff and heads)."""
    size.check()
    res = passives.resistor(size.model, corner)
    return size.segments * res.ohm_per_um(size.w) * size.l_segment * res.factor(temp)
