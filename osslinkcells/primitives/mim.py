from __future__ import annotations

import dataclasses
import math

from ..layout import Cell, LayoutError
from ..layout.cell import to_dbu
from ..netlist import render
from ..tech import passives, rules

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["top", "bot"]          # top plate first (signoff's LVS; c0 of the kit's model)
HALO = rules.CAPM_2B            # capm.2b / capm.2b_a, and capm.11 = capm.2b + capm.3
TEMPLATE = "prim_mim"
PITCH = round(rules.VIA3_1 + rules.VIA3_2, 6)


@dataclasses.dataclass(frozen=True)
class MimSize:
    """One MIM: the capm's width W (along x) and length L (along y), in um."""
    w: float
    l: float

    def check(self) -> None:
        for name, value in (("W", self.w), ("L", self.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LayoutError(f"MIM {name} = {value!r} is not a number of um")
            if value < rules.CAPM_1 - 1e-9:
                raise LayoutError(f"MIM {name} = {value} um is under {rules.CAPM_1} um, "
                                  "the least capm width (capm.1)")
            if value > rules.MIM_SIDE_MAX + 1e-9:
                raise LayoutError(f"MIM {name} = {value} um is over {rules.MIM_SIDE_MAX} um, "
                                  "the largest side the kit's MIM generator draws (its wmax/lmax)")
            try:
                to_dbu(value)
            except LayoutError:
                raise LayoutError(f"MIM {name} = {value} um is off the {rules.GRID * 1000:g} nm grid (x.1b)") from None


def vias(side: float) -> list[float]:
    """Lower edges of the via3 cuts along a capm side from 0: capm.4 from each end, via3.2 apart, centred on the grid."""
    room = side - 2 * rules.CAPM_4
    count = int(math.floor((room - rules.VIA3_1) / PITCH + 1e-9)) + 1
    spare = room - ((count - 1) * PITCH + rules.VIA3_1)
    first = rules.CAPM_4 + math.floor(spare / 2 / rules.GRID + 1e-9) * rules.GRID
    return [round(first + i * PITCH, 6) for i in range(count)]


def draw(layout, name: str, size: MimSize) -> Cell:
    """One MIM in a new cell of layout: met3 plate from (0, 0), capm at (capm.3, capm.3); ports top (met4) and bot (met3)."""
    size.check()
    cell = Cell(layout, name)
    e = rules.CAPM_3
    x0, y0 = e, e
    x1, y1 = round(e + size.w, 6), round(e + size.l, 6)
    bot = cell.box("met3", 0, 0, round(x1 + e, 6), round(y1 + e, 6))
    cell.box("capm", x0, y0, x1, y1)
    xs = [round(x0 + v, 6) for v in vias(size.w)]
    ys = [round(y0 + v, 6) for v in vias(size.l)]
    for x in xs:
        for y in ys:
            cell.box("via3", x, y, round(x + rules.VIA3_1, 6), round(y + rules.VIA3_1, 6))
    m = rules.M4_3
    top = cell.box("met4", round(xs[0] - m, 6), round(ys[0] - m, 6),
                   round(xs[-1] + rules.VIA3_1 + m, 6), round(ys[-1] + rules.VIA3_1 + m, 6))
    cell.port("top", top)
    cell.port("bot", bot)
    return cell


def standalone(layout, name: str, size: MimSize) -> Cell:
    """The MIM alone is the standalone cell: no diffusion, so no tap or ring."""
    return draw(layout, name, size)


def subckt(name: str, size: MimSize) -> str:
    """.subckt NAME top bot with the kit's device line, top plate first."""
    size.check()
    return render.render(TEMPLATE, {TEMPLATE: {"name": name, "model": MODEL, "w": f"{size.w:g}", "l": f"{size.l:g}"}})


def model_cap(size: MimSize, corner: str = "nom") -> float:
    """The kit model's C in F for this W and L: ca (W + dw) (L + dw), mismatch off."""
    size.check()
    return passives.mim(corner).cap(size.w, size.l)
