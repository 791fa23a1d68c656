from __future__ import annotations

import dataclasses
import importlib
from pathlib import Path
from typing import Callable

import klayout.db as db

from ..layout import Box, Cell
from ..layout.cell import to_dbu
from ..tech import rules
from ..tech import layer

SIDES = ("right", "left", "above", "below")
FLIPS = ((False, False), (True, False), (False, True), (True, True))   # (mirror_y, mirror_x) of the neighbour
ISLAND_GAP = 4.0      # um between islands: past nwell.2a (1.27) with the halos, so islands never interact
ISLANDS_PER_ROW = 8
SUBSTRATE = "vss"     # every p tap's net: the one p substrate
MIRROR_CURRENT = "100n"   # A into a mirror's reference: weak inversion in its 0.42/4.0 units
PAIR_CURRENT = "100n"     # A into each side of a pair


@dataclasses.dataclass(frozen=True)
class Prim:
    """One primitive as the library signs it off, its sizes given or from its module's `source` function."""
    kind: str
    module: str                     # osslinkcells.<package>.<module>
    standalone: str                 # name of its standalone function in the module
    subckt: str                     # name of its subckt function
    sizes: tuple                    # constructor arguments of its size class
    size_class: str
    source: str = ""

    def _mod(self):
        return importlib.import_module(f"osslinkcells.{self.module}")

    def _named(self) -> list[tuple[str, object]]:
        if self.source:
            return list(getattr(self._mod(), self.source)().items())
        cls = getattr(self._mod(), self.size_class, None)
        if cls is None:
            from .mos import MosSize
            cls = MosSize if self.size_class == "MosSize" else None
        named = []
        for args in self.sizes:
            numbers = [v for v in args if not isinstance(v, str)]
            # kind_WxLx...: e.g. nfet_0p42x0p35x1 (um, p for the point)
            named.append((f"{self.kind}_" + "x".join(f"{v:g}".replace(".", "p") for v in numbers), cls(*args)))
        return named

    @property
    def count(self) -> int:
        return len(self._named())

    @property
    def halo(self) -> float:
        mod = self._mod()
        return getattr(mod, "HALOS", {}).get(self.kind, getattr(mod, "HALO", None))

    @property
    def ports(self) -> list[str]:
        mod = self._mod()
        return list(getattr(mod, "PORTS_BY_KIND", {}).get(self.kind, getattr(mod, "PORTS", [])))

    def size(self, index: int):
        return self._named()[index][1]

    def cell_name(self, index: int) -> str:
        return self._named()[index][0]

    def draw(self, layout, name: str, index: int) -> Cell:
        return getattr(self._mod(), self.standalone)(layout, name, self.size(index))

    def spice(self, name: str, index: int) -> str:
        return getattr(self._mod(), self.subckt)(name, self.size(index))


# Signed-off sizes; the sweeps take the first
PRIMS: list[Prim] = [
    Prim("nfet", "primitives.mos_cells", "nfet", "subckt",
         (("nfet_01v8_lvt", 0.42, 0.35, 1), ("nfet_01v8_lvt", 1.0, 0.5, 2), ("nfet_01v8_lvt", 2.0, 1.0, 4)), "MosSize"),
    Prim("pfet", "primitives.mos_cells", "pfet", "subckt",
         (("pfet_01v8_lvt", 0.42, 0.35, 1), ("pfet_01v8_lvt", 1.0, 0.5, 2), ("pfet_01v8_lvt", 2.0, 1.0, 4)), "MosSize"),
    Prim("nvt", "primitives.nvt", "standalone", "subckt", ((0.42, 0.5, 1), (2.0, 0.6, 2), (1.0, 0.9, 3)), "NvtSize"),
    Prim("mim", "primitives.mim", "standalone", "subckt", ((2.0, 2.0), (4.0, 4.0), (2.0, 6.0)), "MimSize"),
    Prim("nmirror", "composites.mirror", "standalone", "subckt", (("nfet_01v8_lvt", 0.42, 4.0, 2, 4),), "MirrorSize"),
    Prim("pmirror", "composites.mirror", "standalone", "subckt", (("pfet_01v8_lvt", 0.42, 4.0, 1, 3),), "MirrorSize"),
    Prim("npair", "composites.pair", "standalone", "subckt", (("nfet_01v8_lvt", 1.0, 1.0, 2),), "PairSize"),
    Prim("ppair", "composites.pair", "standalone", "subckt", (("pfet_01v8_lvt", 1.0, 1.0, 2),), "PairSize"),
    Prim("cap_array", "composites.cap_array", "standalone", "subckt", (), "ArraySize", source="arrays"),
    Prim("res_high", "primitives.res", "standalone", "subckt",
         (("res_high_po", 0.35, 10.0, 4), ("res_high_po", 0.35, 20.0, 20)), "ResSize"),
    Prim("res_xhigh", "primitives.res", "standalone", "subckt", (("res_xhigh_po", 0.35, 10.0, 4),), "ResSize"),
]


def cells() -> list[str]:
    """Every cell the primitives configuration signs off: each size alone, then each sweep."""
    return [p.cell_name(i) for p in PRIMS for i in range(p.count)] + [f"sweep_{p.kind}" for p in PRIMS]


def label(top: Cell, text: str, box: Box) -> None:
    """A pin shape and a text label on the box's metal, in the top cell."""
    metal = box.layer.split(".")[0]
    top.box(f"{metal}.pin", box.x0, box.y0, box.x1, box.y1)
    number, datatype = layer(f"{metal}.label")
    top.cell.shapes(top.layout.layer(number, datatype)).insert(
        db.Text(text, db.Trans(db.Vector(to_dbu(snap(box.cx)), to_dbu(snap(box.cy))))))


def snap(value: float) -> float:
    """A label's point on the grid: a box's centre can fall between grid points."""
    return round(round(value / rules.GRID) * rules.GRID, 6)


def net(port: str, prefix: str) -> str:
    """The net a standalone port lands on in a sweep: p taps on vss, the rest per island."""
    return SUBSTRATE if port == "b" else f"{prefix}_{port}"


def standalone_top(layout, prim: Prim, index: int) -> tuple[Cell, str]:
    """A top cell of one standalone primitive, ports labelled, boundary HALO out; and its schematic."""
    name = prim.cell_name(index)
    inner = prim.draw(layout, f"{name}_core", index)
    top = Cell(layout, name)
    placed = top.place(inner, 0.0, 0.0)
    for port in prim.ports:
        box = placed.port(port)
        top.port(port, box)
        label(top, port, box)
    x0, y0, x1, y1 = inner.bbox()
    h = prim.halo
    top.box("prBoundary.boundary", round(x0 - h, 3), round(y0 - h, 3), round(x1 + h, 3), round(y1 + h, 3))
    top.rings = list(getattr(inner, "rings", []))
    core = prim.spice(f"{name}_core", index)
    ports = " ".join(prim.ports)
    lines = [f"* {name}: standalone {prim.kind}. Rendered by osslinkcells.primitives.library.",
             core.rstrip(), f".subckt {name} {ports}", f"x1 {ports} {name}_core", f".ends {name}", ""]
    return top, "\n".join(lines)


def _flipped_bbox(cell: Cell, mirror_y: bool, mirror_x: bool) -> tuple[float, float, float, float]:
    b = Box("x", *cell.bbox()).moved(0.0, 0.0, mirror_y, mirror_x)
    return (min(b.x0, b.x1), min(b.y0, b.y1), max(b.x0, b.x1), max(b.y0, b.y1))


def neighbour_offset(a_bbox, b_bbox, side: str, gap: float) -> tuple[float, float]:
    """The move that puts a neighbour of bbox b_bbox on `side` of a_bbox, gap um apart, lower or left edges aligned."""
    ax0, ay0, ax1, ay1 = a_bbox
    bx0, by0, bx1, by1 = b_bbox
    if side == "right":
        return ax1 + gap - bx0, ay0 - by0
    if side == "left":
        return ax0 - gap - bx1, ay0 - by0
    if side == "above":
        return ax0 - bx0, ay1 + gap - by0
    if side == "below":
        return ax0 - bx0, ay0 - gap - by1
    raise ValueError(f"side {side!r} is not one of {SIDES}")


def sweep_top(layout, prim: Prim, prims: list[Prim]) -> tuple[Cell, str]:
    """The abutment sweep of `prim` against each of `prims` on each side in each flip; and its schematic."""
    top = Cell(layout, f"sweep_{prim.kind}")
    children: dict[str, Cell] = {}
    spice: dict[str, str] = {}

    def child(p: Prim) -> Cell:
        name = f"sw_{prim.kind}__{p.kind}"
        if name not in children:
            children[name] = p.draw(layout, name, 0)
            spice[name] = p.spice(name, 0)
        return children[name]

    islands = []
    for other in prims:
        for side in SIDES:
            for flip in FLIPS:
                islands.append((other, side, flip))
    a = child(prim)
    a_box = a.bbox()
    x_cursor, y_cursor, row_height, in_row = 0.0, 0.0, 0.0, 0
    instances, ports_order, rings = [], [], []
    for k, (other, side, (my, mx)) in enumerate(islands):
        b = child(other)
        b_box = _flipped_bbox(b, my, mx)
        gap = round(prim.halo + other.halo, 3)
        bdx, bdy = neighbour_offset(a_box, b_box, side, gap)
        # Island extent, then its slot
        xs = [a_box[0], a_box[2], b_box[0] + bdx, b_box[2] + bdx]
        ys = [a_box[1], a_box[3], b_box[1] + bdy, b_box[3] + bdy]
        ix0, iy0, ix1, iy1 = min(xs), min(ys), max(xs), max(ys)
        if in_row == ISLANDS_PER_ROW:
            x_cursor, y_cursor, row_height, in_row = 0.0, y_cursor + row_height + ISLAND_GAP, 0.0, 0
        sx, sy = round(x_cursor - ix0, 3), round(y_cursor - iy0, 3)
        pa = top.place(a, sx, sy)
        pb = top.place(b, round(sx + bdx, 3), round(sy + bdy, 3), mirror_y=my, mirror_x=mx)
        for tag, placed, p, cell in (("a", pa, prim, a), ("b", pb, other, b)):
            prefix = f"i{k}{tag}"
            nets = []
            for port in p.ports:
                name = net(port, prefix)
                label(top, name, placed.port(port))
                nets.append(name)
                if name not in ports_order:
                    ports_order.append(name)
            instances.append(f"x{prefix} {' '.join(nets)} {cell.name}")
            for ring in getattr(cell, "rings", []):
                rings.append(ring.moved(placed.dx, placed.dy, placed.mirror_y, placed.mirror_x,
                                        name=f"{prefix}_{ring.name}"))
        x_cursor += (ix1 - ix0) + ISLAND_GAP
        row_height = max(row_height, iy1 - iy0)
        in_row += 1
    x0, y0, x1, y1 = top.bbox()
    top.box("prBoundary.boundary", round(x0 - 1, 3), round(y0 - 1, 3), round(x1 + 1, 3), round(y1 + 1, 3))
    top.rings = rings
    lines = [f"* sweep_{prim.kind}: abutment sweep of {prim.kind}, {len(islands)} islands. "
             "Rendered by osslinkcells.primitives.library from the same island list as its layout."]
    lines += [text.rstrip() for text in spice.values()]
    lines += [f".subckt sweep_{prim.kind} {' '.join(ports_order)}"] + instances + [f".ends sweep_{prim.kind}", ""]
    return top, "\n".join(lines)


def render_benches(out: Path) -> list[Path]:
    """The primitive benches (benches/*.sp.j2) rendered with every standalone cell."""
    import jinja2
    root = Path(__file__).resolve().parents[2] / "benches"
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(root), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True)
    lists: dict[str, list] = {"prim_mos": [], "prim_mim": [], "comp_mirror": [], "comp_pair": [], "comp_cap": [],
                              "prim_res": []}
    for p in PRIMS:
        for i in range(p.count):
            size, name = p.size(i), p.cell_name(i)
            model = getattr(size, "model", "nfet_03v3_nvt")
            polarity = "p" if model.startswith("pfet") else "n"
            if p.kind == "mim":
                lists["prim_mim"].append({"name": name, "w": f"{size.w:g}", "l": f"{size.l:g}"})
            elif p.kind in ("nfet", "pfet", "nvt"):
                lists["prim_mos"].append({"name": name, "polarity": polarity, "model": model,
                                          "w": f"{size.w:g}", "l": f"{size.l:g}", "m": size.fingers})
            elif p.kind in ("nmirror", "pmirror"):
                lists["comp_mirror"].append({"name": name, "polarity": polarity, "i_design": MIRROR_CURRENT,
                                             "ratio": f"{size.out_units / size.ref_units:.6g}"})
            elif p.kind in ("npair", "ppair"):
                lists["comp_pair"].append({"name": name, "polarity": polarity, "i_design": PAIR_CURRENT})
            elif p.kind in ("res_high", "res_xhigh"):
                lists["prim_res"].append({"name": name, "model": size.model, "segments": size.segments,
                                          "w": f"{size.w:g}", "l": f"{size.l_segment:g}"})
            elif p.kind == "cap_array":
                counts = dict(size.counts)
                lists["comp_cap"].append({"name": name, "ratio": f"{counts['C2'] / counts['C1']:.6g}"})
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, cells in lists.items():
        path = out / f"{name}.sp"
        path.write_text(env.get_template(f"{name}.sp.j2").render(cells=cells, vgs=0.6))
        written.append(path)
    return written


def build(gds_dir: Path, netlist_dir: Path, bench_dir: Path) -> list[Path]:
    """Every primitive cell's GDS, schematic and declared rings, and the benches."""
    from ..layout import new_layout, write_gds
    from . import ring
    written = []
    tops = []
    for p in PRIMS:
        for i in range(p.count):
            layout = new_layout()
            tops.append(standalone_top(layout, p, i))
    for p in PRIMS:
        layout = new_layout()
        tops.append(sweep_top(layout, p, PRIMS))
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for top, spice in tops:
        written.append(write_gds(top, gds_dir / f"{top.name}.gds"))
        path = netlist_dir / f"{top.name}.spice"
        path.write_text(spice)
        written.append(path)
        if top.rings:
            written.append(ring.write_rings(gds_dir / f"{top.name}.rings.json", top.rings, cell=top.name))
    written += render_benches(bench_dir)
    return written
