from __future__ import annotations

import dataclasses
import math

from ..layout import Cell, LayoutError
from ..layout.cell import to_dbu
from ..tech import rules

KINDS = {"nfet_01v8_lvt": ("nsdm", "n"), "pfet_01v8_lvt": ("psdm", "p")}

END = rules.LICON_11 + rules.LICON_1 + rules.LICON_5C     # end region: gate-contact space, contact, diff enclosure
assert END >= rules.POLY_7 - 1e-9                           # poly.7: diff extends past the gate by 0.25 at least
MID = 2 * rules.LICON_11 + rules.LICON_1                   # region between two gates
BAR = 0.34                                                  # met1 strap height: mcon + 2 x 0.085, holds a via (via.5a)
BAR_GAP = rules.M1_2                                        # m1.2 between the near and the outer bar
POLY_BAR = rules.LICON_1 + 2 * rules.LICON_8               # poly bar: contact with licon.8 above and below
# Poly bar above the diffusion: licon.9 + psdm.5a (p) or licon.14 (n), one value for both
POLY_BAR_Y = max(rules.LICON_14, rules.LICON_9) - rules.LICON_8


@dataclasses.dataclass(frozen=True)
class MosSize:
    """One device: the model, finger width W and length L in um, finger count."""
    model: str
    w: float
    l: float
    fingers: int = 1

    def check(self) -> None:
        if self.model not in KINDS:
            raise LayoutError(f"unknown MOS model {self.model!r}; this primitive draws {sorted(KINDS)}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"{self.model}: finger count {self.fingers!r} must be a whole number >= 1")
        if self.l < rules.LVT_L_MIN - 1e-9:
            raise LayoutError(f"{self.model}: L = {self.l} um is under {rules.LVT_L_MIN} um, "
                              "the shortest length the lvt models cover")
        if self.w < rules.LVT_W_MIN - 1e-9:
            raise LayoutError(f"{self.model}: W = {self.w} um per finger is under {rules.LVT_W_MIN} um: "
                              f"the kit's lvt models have no bin under {rules.LVT_W_MIN} um")
        for name, value in (("W", self.w), ("L", self.l)):
            to_dbu(value)  # raises off the grid


def _contacts(w: float) -> list[float]:
    """Centres of the contact column in a diffusion of height w (licon.2, licon.5c), on the grid."""
    room = w - 2 * rules.LICON_5C
    pitch = rules.LICON_1 + rules.LICON_2
    count = max(1, int(math.floor((room - rules.LICON_1) / pitch + 1e-9)) + 1)
    spare = room - ((count - 1) * pitch + rules.LICON_1)
    first = rules.LICON_5C + rules.LICON_1 / 2 + math.floor(spare / 2 / rules.GRID + 1e-9) * rules.GRID
    return [round(first + i * pitch, 6) for i in range(count)]


def draw(layout, name: str, size: MosSize, near: str = "d") -> Cell:
    """One device in a new cell; ports g, s, d on met1, strap `near` just below the diffusion.

    No well or tap: the caller draws them, so that pfets can share a well."""
    size.check()
    if near not in ("s", "d"):
        raise LayoutError(f"near must be 's' or 'd', not {near!r}")
    regions = ["s" if i % 2 == 0 else "d" for i in range(size.fingers + 1)]
    return strip(layout, name, size, regions, near)


def strip(layout, name: str, size: MosSize, regions, near: str, joined: bool = True) -> Cell:
    """One diffusion strip, a gate between each two regions; a met1 port per region net and gate.

    regions: nets left to right, None for no contacts; joined: one gate port g, else g0, g1, ..."""
    size.check()
    implant, _ = KINDS[size.model]
    cell = Cell(layout, name)
    w, l = size.w, size.l
    count = len(regions) - 1
    gates = [round(END + i * (l + MID), 6) for i in range(count)]
    width = round(2 * END + count * l + (count - 1) * MID, 6)
    cell.box("diff", 0, 0, width, w)
    half = rules.LICON_1 / 2
    # Region centres
    centres = [round(rules.LICON_5C + half, 6)]
    centres += [round(g + l + MID / 2, 6) for g in gates[:-1]]
    centres += [round(width - rules.LICON_5C - half, 6)]
    ys = _contacts(w)
    top_contact = ys[-1] + half
    near_y = (-BAR, 0.0)
    outer_y = (round(-2 * BAR - BAR_GAP, 6), round(-BAR - BAR_GAP, 6))
    for cx, net in zip(centres, regions):
        if net is None:
            continue
        for cy in ys:
            cell.box("licon1", round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6))
        bar = near_y if net == near else outer_y
        mcon_y = round((bar[0] + bar[1]) / 2, 6)
        bottom = round(mcon_y - rules.CT_1 / 2, 6)
        cell.box("li1", round(cx - half, 6), bottom, round(cx + half, 6), round(top_contact + rules.LI_5, 6))
        cell.box("mcon", round(cx - half, 6), bottom, round(cx + half, 6), round(mcon_y + rules.CT_1 / 2, 6))
    for net in dict.fromkeys(n for n in regions if n is not None):
        xs = [cx for cx, n in zip(centres, regions) if n == net]
        bar = near_y if net == near else outer_y
        x0, x1 = round(xs[0] - half - rules.M1_5, 6), round(xs[-1] + half + rules.M1_5, 6)
        cell.port(net, cell.box("met1", x0, bar[0], x1, bar[1]))
    # Gates and gate bars
    bar0 = round(w + POLY_BAR_Y, 6)
    bar1 = round(bar0 + POLY_BAR, 6)
    for g in gates:
        cell.box("poly", g, -rules.POLY_8, round(g + l, 6), bar1)
    if joined:
        cell.box("poly", gates[0], bar0, round(gates[-1] + l, 6), bar1)
    c0, c1 = round(bar0 + rules.LICON_8, 6), round(bar0 + rules.LICON_8 + rules.LICON_1, 6)

    def centre(g: float) -> float:
        """The gate's middle, snapped down to the grid (an L of an odd number of grid steps)."""
        return round(math.floor((g + l / 2) / rules.GRID + 1e-9) * rules.GRID, 6)

    for g in gates:
        cx = centre(g)
        cell.box("licon1", round(cx - half, 6), c0, round(cx + half, 6), c1)
        cell.box("mcon", round(cx - half, 6), c0, round(cx + half, 6), c1)
    # One npc over all the gate contacts: two boxes apart would sit closer than npc.2.
    npc_x0 = round(centre(gates[0]) - half - rules.LICON_15, 6)
    npc_x1 = round(centre(gates[-1]) + half + rules.LICON_15, 6)
    cell.box("npc", npc_x0, round(c0 - rules.LICON_15, 6), npc_x1, round(c1 + rules.LICON_15, 6))
    if joined:
        bars = [("g", gates[0], round(gates[-1] + l, 6))]
    else:
        bars = [(f"g{i}", g, round(g + l, 6)) for i, g in enumerate(gates)]
    for port, x0, x1 in bars:
        cell.box("li1", x0, c0, x1, c1)
        cell.port(port, cell.box("met1", x0, round(c0 - rules.M1_5, 6), x1, round(c1 + rules.M1_5, 6)))
    # Implant and lvtn
    e, v = rules.NSD_PSD_5A, rules.LVTN_4B
    cell.box(implant, -e, -e, round(width + e, 6), round(w + e, 6))
    cell.box("lvtn", -v, -v, round(width + v, 6), round(w + v, 6))
    return cell
