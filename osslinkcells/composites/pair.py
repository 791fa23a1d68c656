from __future__ import annotations

import dataclasses

from ..layout import Cell, LayoutError
from ..netlist import render
from ..primitives import mos_cells
from ..primitives.mos import MosSize
from . import check_count, check_model, draw_row, fingers, ringed

MODELS = {"npair": "nfet_01v8_lvt", "ppair": "pfet_01v8_lvt"}
PORTS_BY_KIND = {"npair": ["d1", "d2", "g1", "g2", "s", "b"], "ppair": ["d1", "d2", "g1", "g2", "s", "w"]}
HALOS = {"npair": mos_cells.HALOS["nfet"], "ppair": mos_cells.HALOS["pfet"]}
HALO = max(HALOS.values())

__all__ = ["HALO", "HALOS", "MODELS", "PORTS_BY_KIND", "PairSize", "kind_of", "pattern", "ports", "standalone",
           "subckt", "units"]


@dataclasses.dataclass(frozen=True)
class PairSize:
    """A matched pair: the model, each finger's W and L in um, and the units on each side."""
    model: str
    w: float
    l: float
    units: int

    def check(self) -> None:
        check_model(self.model, self.w, self.l)
        check_count(f"{self.model} pair: units", self.units)

    @property
    def unit(self) -> MosSize:
        """One unit as a device: W/L, two fingers."""
        return MosSize(self.model, self.w, self.l, 2)


def kind_of(size: PairSize) -> str:
    for kind, model in MODELS.items():
        if size.model == model:
            return kind
    raise LayoutError(f"no pair of model {size.model!r}; these are {sorted(MODELS.values())}")


def ports(size: PairSize) -> list[str]:
    return list(PORTS_BY_KIND[kind_of(size)])


def units(size: PairSize) -> str:
    """The unit pattern left to right: A a d1/g1 unit, B a d2/g2 unit."""
    size.check()
    return "ABBA" * (size.units // 2) + "AB" * (size.units % 2)


def pattern(size: PairSize) -> str:
    """The finger pattern left to right: d a dummy, A and B a finger of each side."""
    return fingers(units(size))


def standalone(layout, name: str, size: PairSize) -> Cell:
    """The pair in its guard ring; ports d1 d2 g1 g2 s and b (nfet) or w (pfet) on met1."""
    size.check()
    row = draw_row(layout, f"{name}_row", size.model, size.w, size.l, units(size),
                   drain={"A": "d1", "B": "d2"}, gate={"A": "g1", "B": "g2"},
                   diff_bars=["d1", "d2", "s"], gate_bars=["g1", "g2"])
    return ringed(layout, name, row, size.model, ports(size))


def subckt(name: str, size: PairSize) -> str:
    """.subckt NAME d1 d2 g1 g2 s b|w: a kit device line a unit and one a dummy."""
    size.check()
    kind = kind_of(size)
    return render.render("comp_pair", {"comp_pair": {
        "name": name, "size": size, "unit": size.unit, "dummy": MosSize(size.model, size.w, size.l, 1),
        "body": PORTS_BY_KIND[kind][-1], "units": units(size)}})
