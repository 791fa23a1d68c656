from __future__ import annotations

import dataclasses
import math

from ..layout import Cell, LayoutError
from ..layout.cell import DBU, to_dbu
from ..netlist import render
from ..tech import layer, rules
from . import mos, tap

MODEL = "nfet_03v3_nvt"
PORTS = ["d", "g", "s", "b"]
# hvi.2a and hvi.5 whatever the neighbour's halo
HALO = max(rules.HVI_2A, rules.HVI_5)
# Drawn as the lvt nfet, then marked
THIN = "nfet_01v8_lvt"


@dataclasses.dataclass(frozen=True)
class NvtSize:
    """One native device: finger width W and length L in um, finger count."""
    w: float
    l: float
    fingers: int = 1

    model = MODEL   # for osslinkcells.netlist.render.mos

    def check(self) -> None:
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"{MODEL}: finger count {self.fingers!r} must be a whole number >= 1")
        if self.l < rules.NVT_L_MIN - 1e-9:
            raise LayoutError(f"{MODEL}: L = {self.l} um is under {rules.NVT_L_MIN} um, "
                              "the shortest length with a bin in the kit's model (lmin)")
        if self.l > rules.NVT_L_END - 1e-9:
            raise LayoutError(f"{MODEL}: L = {self.l} um is not under {rules.NVT_L_END} um, "
                              "where the kit model's bins end (lmax)")
        if self.w < rules.NVT_W_MIN - 1e-9:
            raise LayoutError(f"{MODEL}: W = {self.w} um per finger is under {rules.NVT_W_MIN} um, "
                              "the narrowest finger with a bin in the kit's model (wmin)")
        if self.w > rules.NVT_W_END - 1e-9:
            raise LayoutError(f"{MODEL}: W = {self.w} um per finger is not under {rules.NVT_W_END} um, "
                              "where the kit model's bins end (wmax)")
        for name, value in (("W", self.w), ("L", self.l)):
            try:
                to_dbu(value)
            except LayoutError:
                raise LayoutError(f"{MODEL}: {name} = {value} um is off the "
                                  f"{rules.GRID * 1000:g} nm grid (x.1b)") from None


def _extent(cell: Cell, name: str) -> tuple[float, float, float, float]:
    """The bounding box of everything on one layer of a cell, in um."""
    box = cell.cell.bbox(cell.layout.layer(*layer(name)))
    if box.empty():
        raise LayoutError(f"cell {cell.name} has nothing on {name}")
    return tuple(round(v * DBU, 6) for v in (box.left, box.bottom, box.right, box.top))


def _grown(extent, by: float) -> tuple[float, float, float, float]:
    x0, y0, x1, y1 = extent
    return (round(x0 - by, 6), round(y0 - by, 6), round(x1 + by, 6), round(y1 + by, 6))


def draw(layout, name: str, size: NvtSize, near: str = "d") -> Cell:
    """One native device in a new cell; ports g, s, d on met1, body the substrate (the caller's tap)."""
    size.check()
    cell = mos.draw(layout, name, mos.MosSize(THIN, size.w, size.l, size.fingers), near)
    diff = _extent(cell, "diff")
    poly = _extent(cell, "poly")
    cell.box("hvntm", *_grown(diff, rules.HVNTM_3))
    both = (min(diff[0], poly[0]), min(diff[1], poly[1]), max(diff[2], poly[2]), max(diff[3], poly[3]))
    cell.box("hvi", *_grown(both, rules.HVDIFFTAP_22))
    cell.box("areaid.lvNative", *_extent(cell, "lvtn"))
    return cell


def standalone(layout, name: str, size: NvtSize) -> Cell:
    """The device with a p tap strip under its straps; ports d, g, s (met1) and b (the tap's met1)."""
    size.check()
    cell = Cell(layout, name)
    dev = draw(layout, f"{name}_dev", size)
    placed = cell.place(dev, 0.0, 0.0)
    diff = _extent(dev, "diff")
    # Tap strip top: m1.2, hvdifftap.23, hvntm.6a
    top = min(_extent(dev, "met1")[1] - rules.M1_2,
              _extent(dev, "hvi")[1] - rules.HVDIFFTAP_23,
              _extent(dev, "hvntm")[1] - rules.HVNTM_6A)
    top = round(rules.GRID * math.floor(top / rules.GRID + 1e-6), 6)
    strip = tap.draw(layout, f"{name}_ptap", "p", round(diff[2] - diff[0], 6))
    ptap = cell.place(strip, diff[0], round(top - tap.HEIGHT, 6))
    for port in ("d", "g", "s"):
        cell.port(port, placed.port(port))
    cell.port("b", ptap.port("b"))
    return cell


def subckt(name: str, size: NvtSize) -> str:
    """.subckt NAME d g s b with the kit's device line."""
    size.check()
    return render.render("prim_nvt", {"prim_nvt": {"name": name, "ports": PORTS, "dev": size}})
