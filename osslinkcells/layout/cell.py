from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import klayout.db as db

from ..tech import layer, rules

DBU = 0.001  # um per database unit


class LayoutError(ValueError):
    """An illegal drawing request: off grid, empty box, unknown port."""


def to_dbu(value: float) -> int:
    """um to database units, refusing anything off the 5 nm grid (x.1b)."""
    steps = value / rules.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"coordinate {value} um is off the {rules.GRID * 1000:g} nm grid")
    return int(round(value / DBU))


def snap_up(value: float) -> float:
    """The next grid point at or above value (for sizes computed from rules)."""
    return round(math.ceil(value / rules.GRID - 1e-6) * rules.GRID, 6)


@dataclasses.dataclass(frozen=True)
class Box:
    """A rectangle in um on one layer name (name.purpose, as in the kit's map)."""
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return round((self.x0 + self.x1) / 2, 6)

    @property
    def cy(self) -> float:
        return round((self.y0 + self.y1) / 2, 6)

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 6)

    def moved(self, dx: float, dy: float, mirror_y: bool = False, mirror_x: bool = False) -> "Box":
        """This box after mirroring about the axes (y -> -y, x -> -x) and then moving."""
        x0, x1 = (-self.x1, -self.x0) if mirror_x else (self.x0, self.x1)
        y0, y1 = (-self.y1, -self.y0) if mirror_y else (self.y0, self.y1)
        return Box(self.layer, round(x0 + dx, 6), round(y0 + dy, 6), round(x1 + dx, 6), round(y1 + dy, 6))


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    return layout


class Cell:
    """One klayout.db cell, drawn in um, with named ports on metal."""

    def __init__(self, layout: db.Layout, name: str):
        if layout.has_cell(name):
            raise LayoutError(f"cell {name!r} is already in this layout")
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.ports: dict[str, list[Box]] = {}
        self.rings: list[dict] = []

    def _index(self, name: str) -> int:
        number, datatype = layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        """Draw a rectangle; its corners must lie on the grid and it must not be empty."""
        a, b, c, d = (to_dbu(v) for v in (x0, y0, x1, y1))
        if c <= a or d <= b:
            raise LayoutError(f"empty box on {name}: ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self._index(name)).insert(db.Box(a, b, c, d))
        return Box(name, x0, y0, x1, y1)

    def port(self, name: str, box: Box) -> None:
        """Record a port on a metal box already drawn (li1, met1..met4)."""
        if box.layer.split(".")[0] not in ("li1", "met1", "met2", "met3", "met4"):
            raise LayoutError(f"port {name} must lie on metal, not on {box.layer}")
        self.ports.setdefault(name, []).append(box)

    def port_box(self, name: str) -> Box:
        if name not in self.ports:
            raise LayoutError(f"cell {self.name} has no port {name!r}; it has {sorted(self.ports)}")
        return self.ports[name][0]

    def label_ports(self) -> None:
        """Write each port as a pin shape and a text label on its metal.

        Top cell only: a label left in a subcell names a net twice after flattening."""
        for name, boxes in self.ports.items():
            metal = boxes[0].layer.split(".")[0]
            box = boxes[0]
            self.box(f"{metal}.pin", box.x0, box.y0, box.x1, box.y1)
            number, datatype = layer(f"{metal}.label")
            # The label's point on the grid: a box's centre can fall between grid points.
            cx, cy = (round(round(v / rules.GRID) * rules.GRID, 6) for v in (box.cx, box.cy))
            text = db.Text(name, db.Trans(db.Vector(to_dbu(cx), to_dbu(cy))))
            self.cell.shapes(self.layout.layer(number, datatype)).insert(text)

    def bbox(self) -> tuple[float, float, float, float]:
        """The extent of everything drawn, in um."""
        box = self.cell.bbox()
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def boundary(self) -> Box:
        """The cell's boundary (prBoundary) around everything drawn."""
        x0, y0, x1, y1 = (round(v, 3) for v in self.bbox())
        return self.box("prBoundary.boundary", x0, y0, x1, y1)

    def place(self, child: "Cell", dx: float, dy: float, mirror_y: bool = False, mirror_x: bool = False) -> "Placed":
        """Place a child cell, mirrored about its x axis (y -> -y) and/or y axis, then moved."""
        if mirror_y and mirror_x:
            rot = db.Trans.R180
        elif mirror_y:
            rot = db.Trans.M0
        elif mirror_x:
            rot = db.Trans.M90
        else:
            rot = db.Trans.R0
        trans = db.Trans(rot, db.Vector(to_dbu(dx), to_dbu(dy)))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        return Placed(child, dx, dy, mirror_y, mirror_x)


@dataclasses.dataclass
class Placed:
    """A child cell as placed in its parent: its ports in the parent's um."""
    child: Cell
    dx: float
    dy: float
    mirror_y: bool
    mirror_x: bool

    def port(self, name: str) -> Box:
        return self.child.port_box(name).moved(self.dx, self.dy, self.mirror_y, self.mirror_x)

    def bbox(self) -> tuple[float, float, float, float]:
        corner = Box("x", *self.child.bbox()).moved(self.dx, self.dy, self.mirror_y, self.mirror_x)
        return (corner.x0, corner.y0, corner.x1, corner.y1)


def write_gds(top: Cell, path: Path) -> Path:
    """Write the layout of a top cell (and its children) to GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells()
    top.layout.write(str(path), options)
    return path
