from __future__ import annotations

from ..layout import Cell, LayoutError
from ..layout.cell import DBU, snap_up
from ..netlist import render
from ..tech import layer, rules
from . import mos, ring
from .mos import MosSize

MODELS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}
RING = {"nfet": "p", "pfet": "n"}
PORTS_BY_KIND = {"nfet": ["d", "g", "s", "b"], "pfet": ["d", "g", "s", "w"]}
HALOS = {"nfet": round(rules.NSD_PSD_1 / 2, 3), "pfet": round(rules.NWELL_2A / 2, 3)}
HALO = max(HALOS.values())      # one value that serves either kind
# Device extent to the tap's inner edge
CLEAR = rules.NSD_PSD_1

__all__ = ["CLEAR", "HALO", "HALOS", "MODELS", "MosSize", "PORTS_BY_KIND", "kind_of", "nfet", "pfet",
           "ports", "standalone", "subckt"]


def kind_of(size: MosSize) -> str:
    """'nfet' or 'pfet' for the size's model; anything else is refused."""
    for kind, model in MODELS.items():
        if size.model == model:
            return kind
    raise LayoutError(f"no standalone cell for model {size.model!r}; these are {sorted(MODELS.values())}")


def ports(size: MosSize) -> list[str]:
    return list(PORTS_BY_KIND[kind_of(size)])


def _diff_box(dev: Cell) -> tuple[float, float, float, float]:
    box = dev.cell.bbox_per_layer(dev.layout.layer(*layer("diff")))
    return tuple(round(v * DBU, 3) for v in (box.left, box.bottom, box.right, box.top))


def _draw(layout, name: str, size: MosSize, kind: str) -> Cell:
    if kind_of(size) != kind:
        raise LayoutError(f"{kind} standalone takes {MODELS[kind]}, not {size.model}")
    cell = Cell(layout, name)
    dev = mos.draw(layout, f"{name}_{kind}", size, near="d")
    placed = cell.place(dev, 0.0, 0.0)
    x0, y0, x1, y1 = (round(v, 3) for v in dev.bbox())
    inner = (-snap_up(-x0 + CLEAR), -snap_up(-y0 + CLEAR), snap_up(x1 + CLEAR), snap_up(y1 + CLEAR))
    ring_cell, decl = ring.draw(layout, f"{name}_ring", RING[kind], inner, guards=[f"{name}_{kind}"],
                                guarded=_diff_box(dev))
    rung = cell.place(ring_cell, 0.0, 0.0)
    for port in ("d", "g", "s"):
        cell.port(port, placed.port(port))
    well = ring.PORT[RING[kind]]
    cell.port(well, rung.port(well))
    cell.rings = [decl]
    return cell


def nfet(layout, name: str, size: MosSize) -> Cell:
    """nfet_01v8_lvt inside a p guard ring; ports d g s b on met1."""
    return _draw(layout, name, size, "nfet")


def pfet(layout, name: str, size: MosSize) -> Cell:
    """pfet_01v8_lvt in an nwell inside an n guard ring; ports d g s w on met1."""
    return _draw(layout, name, size, "pfet")


def standalone(layout, name: str, size: MosSize) -> Cell:
    """The standalone cell of the size's model: nfet or pfet."""
    return _draw(layout, name, size, kind_of(size))


def subckt(name: str, size: MosSize) -> str:
    """.subckt NAME d g s b|w with the kit's device line, from prim_nfet or prim_pfet.spice.j2."""
    size.check()
    template = f"prim_{kind_of(size)}"
    return render.render(template, {template: {"name": name, "size": size}})
