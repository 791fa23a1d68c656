from __future__ import annotations

import dataclasses
import json
from collections.abc import Mapping, Sequence
from pathlib import Path

from ..layout import Box, Cell, LayoutError
from ..layout.cell import snap_up, to_dbu
from ..tech import rules
from . import tap

KINDS = ("p", "n")
PORT = {"p": "b", "n": "w"}          # the substrate's tap is b, an nwell's is w
IMPLANT = tap.IMPLANT
WIDTH = tap.HEIGHT                   # band width: one contact with licon.7 on both sides
# Least hole side: nsd/psd.1 inside the implant band
MIN_HOLE = snap_up(rules.NSD_PSD_1 + 2 * rules.NSD_PSD_5A)


class RingError(ValueError):
    """A ring declaration or a rings file that cannot be read."""


def _box(value, what: str) -> tuple[float, float, float, float]:
    if (not isinstance(value, (list, tuple)) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise RingError(f"{what} must be four numbers [x0, y0, x1, y1] in um, not {value!r}")
    x0, y0, x1, y1 = (float(v) for v in value)
    if not (x0 < x1 and y0 < y1):
        raise RingError(f"{what} {list(value)} is empty: x0 < x1 and y0 < y1 are needed")
    return (x0, y0, x1, y1)


def _inside(a, b) -> bool:
    """Box a lies within box b (edges may touch)."""
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


@dataclasses.dataclass(frozen=True)
class RingDecl(Mapping):
    """One declared ring, in um; it reads as a mapping of its JSON object too."""
    name: str
    kind: str                                   # 'p' or 'n'
    outer: tuple[float, float, float, float]    # outer edge of the tap band
    inner: tuple[float, float, float, float]    # inner edge of the tap band: the hole
    guards: tuple[str, ...]                     # names of what is inside
    guarded: tuple[float, float, float, float]  # box of the guarded diffusion

    KEYS = ("name", "kind", "outer", "inner", "guards", "guarded")

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise RingError(f"a ring's name must be a non-empty string, not {self.name!r}")
        if self.kind not in KINDS:
            raise RingError(f"ring {self.name!r}: kind must be 'p' or 'n', not {self.kind!r}")
        guards = (self.guards,) if isinstance(self.guards, str) else self.guards
        if (not isinstance(guards, (list, tuple)) or not guards
                or not all(isinstance(g, str) and g for g in guards)):
            raise RingError(f"ring {self.name!r}: guards must name what it guards, not {self.guards!r}")
        object.__setattr__(self, "guards", tuple(guards))
        for key in ("outer", "inner", "guarded"):
            object.__setattr__(self, key, _box(getattr(self, key), f"ring {self.name!r}: {key}"))
        o, i = self.outer, self.inner
        if not (o[0] < i[0] and o[1] < i[1] and i[2] < o[2] and i[3] < o[3]):
            raise RingError(f"ring {self.name!r}: inner {list(i)} must lie strictly inside outer {list(o)}")

    def __getitem__(self, key):
        if key not in self.KEYS:
            raise KeyError(key)
        return getattr(self, key)

    def __iter__(self):
        return iter(self.KEYS)

    def __len__(self) -> int:
        return len(self.KEYS)

    def to_dict(self) -> dict:
        return {key: list(value) if isinstance(value, tuple) else value for key, value in self.items()}

    @classmethod
    def from_dict(cls, data) -> "RingDecl":
        if not isinstance(data, Mapping):
            raise RingError(f"a ring must be a JSON object, not {data!r}")
        keys = set(data)
        if keys != set(cls.KEYS):
            missing, extra = sorted(set(cls.KEYS) - keys), sorted(keys - set(cls.KEYS))
            raise RingError(f"ring {data.get('name', '?')!r}: keys must be {list(cls.KEYS)}"
                            + (f"; missing {missing}" if missing else "") + (f"; unknown {extra}" if extra else ""))
        return cls(**{key: data[key] for key in cls.KEYS})

    def moved(self, dx: float, dy: float, mirror_y: bool = False, mirror_x: bool = False,
              name: str | None = None) -> "RingDecl":
        """This declaration as its cell is placed (Cell.place: mirror, then move)."""
        def move(b):
            m = Box("x", *b).moved(dx, dy, mirror_y, mirror_x)
            return (min(m.x0, m.x1), min(m.y0, m.y1), max(m.x0, m.x1), max(m.y0, m.y1))
        return RingDecl(name or self.name, self.kind, move(self.outer), move(self.inner), self.guards,
                        move(self.guarded))


def _spread(a: int, b: int) -> list[int]:
    """Contact centres (nm) from a to b inclusive, evenly spread on the grid, tap.PITCH apart at least."""
    grid, pitch = to_dbu(rules.GRID), to_dbu(tap.PITCH)
    n = max(1, (b - a) // (pitch + grid))
    inner = [a + ((k * (b - a) // n) // grid) * grid for k in range(1, n)]
    return [a] + inner + [b]


def draw(layout, name: str, kind: str, inner, guards: Sequence[str] | str,
         guarded) -> tuple[Cell, RingDecl]:
    """A closed ring whose tap band's inner edge is the box inner, around the diffusion box guarded.

    Returns the ring's cell (port b or w on met1) and its declaration in the cell's own frame:
    a cell placed with a move needs its declaration moved too (RingDecl.moved)."""
    if kind not in KINDS:
        raise LayoutError(f"ring kind must be 'p' or 'n', not {kind!r}")
    x0, y0, x1, y1 = (float(v) for v in inner)
    for v in (x0, y0, x1, y1):
        to_dbu(v)  # raises off the grid
    side = min(x1 - x0, y1 - y0)
    if side < MIN_HOLE - 1e-9:
        raise LayoutError(f"ring hole {round(x1 - x0, 6)} x {round(y1 - y0, 6)} um: a side under "
                          f"{MIN_HOLE} um (nsd/psd.1 across the hole inside the implant band)")
    try:
        decl_guarded = _box(guarded, f"ring {name!r}: guarded")
    except RingError as err:
        raise LayoutError(str(err)) from None
    if not _inside(decl_guarded, (x0, y0, x1, y1)):
        raise LayoutError(f"ring {name!r}: the guarded box {list(decl_guarded)} is not inside the hole "
                          f"{[x0, y0, x1, y1]}")
    w = WIDTH
    X0, Y0, X1, Y1 = round(x0 - w, 6), round(y0 - w, 6), round(x1 + w, 6), round(y1 + w, 6)
    cell = Cell(layout, name)
    # Tap band in four pieces
    cell.box("tap", X0, Y0, X1, y0)
    cell.box("tap", X0, y1, X1, Y1)
    cell.box("tap", X0, y0, x0, y1)
    cell.box("tap", x1, y0, X1, y1)
    bands = {}
    for metal in ("li1", "met1"):
        bands[metal] = [cell.box(metal, X0, Y0, X1, y0), cell.box(metal, X0, y1, X1, Y1),
                        cell.box(metal, X0, y0, x0, y1), cell.box(metal, x1, y0, X1, y1)]
    # Contacts, corners first
    h = w / 2
    xs = [v / 1000 for v in _spread(to_dbu(round(X0 + h, 6)), to_dbu(round(X1 - h, 6)))]
    ys = [v / 1000 for v in _spread(to_dbu(round(Y0 + h, 6)), to_dbu(round(Y1 - h, 6)))]
    for cx in xs:
        for cy in (ys[0], ys[-1]):
            tap.contact(cell, round(cx, 6), round(cy, 6))
    for cy in ys[1:-1]:
        for cx in (xs[0], xs[-1]):
            tap.contact(cell, round(cx, 6), round(cy, 6))
    # Implant over the band
    e = rules.NSD_PSD_5A
    a0, b0, a1, b1 = round(X0 - e, 6), round(Y0 - e, 6), round(X1 + e, 6), round(Y1 + e, 6)
    c0, d0, c1, d1 = round(x0 + e, 6), round(y0 + e, 6), round(x1 - e, 6), round(y1 - e, 6)
    for box in ((a0, b0, a1, d0), (a0, d1, a1, b1), (a0, d0, c0, d1), (c1, d0, a1, d1)):
        cell.box(IMPLANT[kind], *box)
    if kind == "n":
        # nwell over ring and hole
        n = rules.NWELL_5
        cell.box("nwell", round(X0 - n, 6), round(Y0 - n, 6), round(X1 + n, 6), round(Y1 + n, 6))
    cell.port(PORT[kind], bands["met1"][0])
    decl = RingDecl(name, kind, (X0, Y0, X1, Y1), (x0, y0, x1, y1), guards, decl_guarded)
    return cell, decl


def write_rings(path, decls, cell: str | None = None) -> Path:
    """Write the declared rings (RingDecl or their dicts) of a GDS's top cell beside it, as JSON."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rings = [(d if isinstance(d, RingDecl) else RingDecl.from_dict(d)).to_dict() for d in decls]
    head = f'"cell": {json.dumps(cell)}, ' if cell is not None else ""
    body = ",\n".join(f"  {json.dumps(r)}" for r in rings)
    path.write_text(f'{{{head}"rings": [\n{body}\n]}}\n' if rings else f'{{{head}"rings": []}}\n')
    return path


def read_rings(path) -> tuple[str | None, list[RingDecl]]:
    """The top cell's name (None when not given) and the declared rings of a rings file.

    Raises RingError for a missing, non-JSON or malformed file; an empty list is returned (the check fails it)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise RingError(f"cannot read rings file {path}: {err.strerror or err}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise RingError(f"rings file {path} is not JSON: {err}") from None
    if not isinstance(data, dict) or not isinstance(data.get("rings"), list):
        raise RingError(f"rings file {path}: expected an object with a list 'rings'")
    unknown = sorted(set(data) - {"cell", "rings"})
    if unknown:
        raise RingError(f"rings file {path}: unknown keys {unknown}")
    cell = data.get("cell")
    if cell is not None and (not isinstance(cell, str) or not cell):
        raise RingError(f"rings file {path}: 'cell' must be a cell name, not {cell!r}")
    decls = [RingDecl.from_dict(ring) for ring in data["rings"]]
    names = [d.name for d in decls]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise RingError(f"rings file {path}: ring names declared twice: {twice}")
    return cell, decls
