"""sky130_fd_pr__cap_mim_m3_1: one MIM capacitor of capm over a met3 bottom plate.

Drawn, with W along x and L along y:

    met3 bottom plate: the capm grown by capm.3 on every side (port bot)
    capm: W x L, the top plate and the device (Magic extracts W and L from it)
    via3 array over the capm, held capm.4 inside its edge at via3.1/via3.2 pitch
    met4 top plate: the via3 array grown by m4.3 (port top), inside the capm

The met4 stays inside the capm, as the kit's own MIM generator draws it, so no
met4 reaches past the capm over the bottom plate. Magic's extraction still
counts the met4 over the met3 (it does not take the capm for a shield): about
4% of the device's C, top to bottom, besides the device line. A MIM needs no
tap: it has no diffusion.

Two standalone cells side by side keep their bottom plates capm.2b (1.2 um)
apart, and a met3 of any other cell 1.2 um from this plate is capm.11's
1.34 um from the capm in Magic's full rules: HALO is capm.2b on each side.
"""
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
    """Lower edges of the via3 cuts along a capm side starting at 0: capm.4 from each end, via3.2 apart,
    the spare split evenly and put on the grid."""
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
    """The kit model's C in F for this W and L: ca (W + dw) (L + dw), mismatch off (design review, R6)."""
    size.check()
    return passives.mim(corner).cap(size.w, size.l)
