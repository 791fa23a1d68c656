from __future__ import annotations

from ..layout import Box, Cell, via_stack
from ..primitives import mos, tap
from ..tech import rules

RAIL_GAP = 0.20          # strap to rail: li.3 and m1.2
# n to p diffusion across the gate bars: two npc boxes npc.2 apart
GATE_GAP = 1.30
assert GATE_GAP >= 2 * (mos.POLY_BAR_Y + rules.LICON_8 + rules.LICON_1 + rules.LICON_15) + 0.27 - 1e-9
COLUMN_GAP = 0.80        # diffusion to diffusion side by side: psd.1 and lvtn.2
MARGIN = 0.20            # rails and wells past the outermost device
STRAPS = 2 * mos.BAR + mos.BAR_GAP   # depth of the near and the outer bar below a diffusion


class Rows:
    """y of the nfet and pfet diffusions and of the rails in one cell."""

    def __init__(self, wn: float, wp: float):
        self.y_n = round(STRAPS + RAIL_GAP + tap.HEIGHT, 6)          # nfet diffusion bottom
        self.y_ntop = round(self.y_n + wn, 6)
        self.y_p = round(self.y_ntop + GATE_GAP + wp, 6)               # pfet diffusion top (mirror origin)
        self.y_vdd = round(self.y_p + STRAPS + RAIL_GAP, 6)            # n tap bottom

    def rails(self, cell: Cell, x0: float, x1: float) -> tuple[Box, Box]:
        """The p tap (vss) at y = 0, the n tap (vdd) on top and the nwell; returns their met1 rails."""
        layout = cell.layout
        ptap = cell.place(tap.draw(layout, f"{cell.name}_ptap", "p", round(x1 - x0, 6)), x0, 0)
        ntap = cell.place(tap.draw(layout, f"{cell.name}_ntap", "n", round(x1 - x0, 6)), x0, self.y_vdd)
        # nwell over pfets and n tap
        bottom = round(self.y_ntop + rules.DIFF_NWELL + 0.16, 6)
        assert bottom <= self.y_ntop + GATE_GAP - rules.NWELL_5
        top = round(self.y_vdd + tap.HEIGHT + rules.NWELL_5, 6)
        cell.box("nwell", round(x0 - rules.NWELL_5, 6), bottom, round(x1 + rules.NWELL_5, 6), top)
        return ptap.port("b"), ntap.port("b")

    def nfet(self, cell: Cell, name: str, size: mos.MosSize, x: float, near: str = "d"):
        return cell.place(mos.draw(cell.layout, name, size, near), x, self.y_n)

    def pfet(self, cell: Cell, name: str, size: mos.MosSize, x: float, near: str = "d"):
        return cell.place(mos.draw(cell.layout, name, size, near), x, self.y_p, mirror_y=True)


def jumper(cell: Cell, bar: Box, rail: Box) -> Box:
    """met1 from a strap bar straight to a rail above or below it, over the bar's width."""
    y0, y1 = (rail.y1, bar.y0) if rail.y1 <= bar.y0 else (bar.y1, rail.y0)
    return cell.box("met1", bar.x0, y0, bar.x1, y1)


def join_vertical(cell: Cell, lower: Box, upper: Box) -> Box:
    """met1 between two boxes one above the other, over the x range they share."""
    x0, x1 = max(lower.x0, upper.x0), min(lower.x1, upper.x1)
    return cell.box("met1", x0, lower.y1, x1, upper.y0)


def join_horizontal(cell: Cell, left: Box, right: Box) -> Box:
    """met1 between two boxes side by side, over the y range they share."""
    y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
    return cell.box("met1", left.x1, y0, right.x0, y1)


def met2_link(cell: Cell, a: tuple[float, float], b: tuple[float, float]) -> Box:
    """Vias met1->met2 at a and b joined in met2, vertical at a's x then horizontal; returns the vertical."""
    pad = via_stack(cell, "met1", "met2", *a)["met2"]
    via_stack(cell, "met1", "met2", *b)
    h = pad.width / 2
    lo, hi = sorted((a[1], b[1]))
    vertical = cell.box("met2", round(a[0] - h, 6), round(lo - h, 6), round(a[0] + h, 6), round(hi + h, 6))
    if abs(a[0] - b[0]) > 1e-9:
        x0, x1 = sorted((a[0], b[0]))
        cell.box("met2", round(x0 - h, 6), round(b[1] - h, 6), round(x1 + h, 6), round(b[1] + h, 6))
    return vertical


def device_width(size: mos.MosSize) -> float:
    return round(2 * mos.END + size.fingers * size.l + (size.fingers - 1) * mos.MID, 6)


def drain_x(placed, size: mos.MosSize) -> float:
    """x of the first drain stripe of a placed device, not mirrored about y."""
    assert abs(mos.MID / 2 - (mos.END - rules.LICON_5C - rules.LICON_1 / 2)) < 1e-9
    return round(placed.dx + mos.END + size.l + mos.MID / 2, 6)
