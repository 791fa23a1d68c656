from __future__ import annotations

import dataclasses

from ..layout import Cell, LayoutError
from ..netlist import render
from ..primitives import mos_cells
from ..primitives.mos import MosSize
from . import check_count, check_model, draw_row, fingers, ringed, spread

MODELS = {"nmirror": "nfet_01v8_lvt", "pmirror": "pfet_01v8_lvt"}
PORTS_BY_KIND = {"nmirror": ["in", "out", "s", "b"], "pmirror": ["in", "out", "s", "w"]}
HALOS = {"nmirror": mos_cells.HALOS["nfet"], "pmirror": mos_cells.HALOS["pfet"]}
HALO = max(HALOS.values())
REF, OUT = "R", "O"

__all__ = ["HALO", "HALOS", "MODELS", "MirrorSize", "PORTS_BY_KIND", "kind_of", "pattern", "ports",
           "standalone", "subckt", "units"]


@dataclasses.dataclass(frozen=True)
class MirrorSize:
    """A mirror: the model, each finger's W and L in um, and the unit counts of in and out."""
    model: str
    w: float
    l: float
    ref_units: int
    out_units: int

    def check(self) -> None:
        check_model(self.model, self.w, self.l)
        check_count(f"{self.model} mirror: ref_units", self.ref_units)
        check_count(f"{self.model} mirror: out_units", self.out_units)

    @property
    def unit(self) -> MosSize:
        """One unit as a device: W/L, two fingers."""
        return MosSize(self.model, self.w, self.l, 2)


def kind_of(size: MirrorSize) -> str:
    for kind, model in MODELS.items():
        if size.model == model:
            return kind
    raise LayoutError(f"no mirror of model {size.model!r}; these are {sorted(MODELS.values())}")


def ports(size: MirrorSize) -> list[str]:
    return list(PORTS_BY_KIND[kind_of(size)])


def units(size: MirrorSize) -> str:
    """The unit pattern left to right: R a ref unit, O an out unit."""
    size.check()
    if size.ref_units <= size.out_units:
        return spread(OUT, REF, size.out_units, size.ref_units)
    return spread(REF, OUT, size.ref_units, size.out_units)


def pattern(size: MirrorSize) -> str:
    """The finger pattern left to right: d a dummy, R a ref finger, O an out finger."""
    return fingers(units(size))


def standalone(layout, name: str, size: MirrorSize) -> Cell:
    """The mirror in its guard ring; ports in out s and b (nfet) or w (pfet) on met1."""
    size.check()
    row = draw_row(layout, f"{name}_row", size.model, size.w, size.l, units(size),
                   drain={REF: "in", OUT: "out"}, gate={REF: "in", OUT: "in"},
                   diff_bars=["in", "out", "s"], gate_bars=["in"], diode="in")
    return ringed(layout, name, row, size.model, ports(size))


def subckt(name: str, size: MirrorSize) -> str:
    """.subckt NAME in out s b|w: a kit device line a unit and one a dummy."""
    size.check()
    kind = kind_of(size)
    return render.render("comp_mirror", {"comp_mirror": {
        "name": name, "size": size, "unit": size.unit, "dummy": MosSize(size.model, size.w, size.l, 1),
        "body": PORTS_BY_KIND[kind][-1], "units": units(size)}})
