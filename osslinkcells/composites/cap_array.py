from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from ..layout import Cell, LayoutError, new_layout, write_gds
from ..layout.cell import snap_up
from ..netlist import render
from ..primitives import mim
from ..primitives.mim import MimSize
from ..tech import rules

PORTS = ["c1", "c2", "bot"]     # the ramp's C1 and C2; ports(size) for other names
HALO = rules.CAPM_2B
TEMPLATE = "comp_cap_array"
DUMMY = None                    # a grid cell held by no capacitor
TRACK = rules.M4_1              # width of a met4 track, stub and bus
GAP_X = rules.CAPM_2A           # capm to capm across a column gap
# Dummy's via3 landing fits a column gap
assert 2 * rules.CAPM_5 + rules.VIA3_1 <= GAP_X
MARGIN = round(GAP_X / 2 + rules.VIA3_1 / 2 + rules.VIA3_5, 6)   # sheet beyond the outer capm edges
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclasses.dataclass(frozen=True)
class ArraySize:
    """Unit MIMs of unit_w x unit_l um (W along x) and the unit counts ((name, count), ...), C1 first."""
    unit_w: float
    unit_l: float
    counts: tuple

    @property
    def unit(self) -> MimSize:
        return MimSize(self.unit_w, self.unit_l)

    @property
    def names(self) -> list[str]:
        return [name for name, _ in self.counts]

    def check(self) -> None:
        self.unit.check()
        _counts(self.counts)


def _counts(counts) -> list[tuple[str, int]]:
    """The counts as a checked list of (name, count)."""
    try:
        items = [(name, n) for name, n in counts]
    except (TypeError, ValueError):
        raise LayoutError(f"counts {counts!r} must be (name, count) pairs") from None
    if not items:
        raise LayoutError("no capacitors: counts is empty")
    seen = set()
    for name, n in items:
        if not isinstance(name, str) or not NAME.match(name):
            raise LayoutError(f"capacitor name {name!r} must be a letter then letters, digits or _")
        if name.lower() == "bot" or name.lower() in seen:
            raise LayoutError(f"capacitor name {name!r} is taken (bot, or a name twice in any case)")
        seen.add(name.lower())
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise LayoutError(f"capacitor {name}: unit count {n!r} must be a whole number >= 1")
    if sum(1 for _, n in items if n == 1) > 1:
        raise LayoutError("two capacitors of one unit each: both would need the centre cell, "
                          "so their centroids cannot coincide")
    return items


def ports(size: ArraySize) -> list[str]:
    """Port order: each capacitor's top plate (its name in lower case), then bot."""
    return [name.lower() for name in size.names] + ["bot"]


# ------------------------------------------------------------------ placement

def _order(p: tuple[int, int]) -> tuple:
    """Cells from the centre outwards, then by angle: the search's fixed order."""
    return (p[0] ** 2 + p[1] ** 2, math.atan2(p[0], p[1]))


def _neg(p: tuple[int, int]) -> tuple[int, int]:
    return (-p[0], -p[1])


def _fill(rows: int, cols: int, counts: list[tuple[str, int]]):
    """The inner grid, row 0 at the bottom, every centroid at its centre; None if the counts do not fit."""
    free = {(2 * i - (rows - 1), 2 * j - (cols - 1)) for i in range(rows) for j in range(cols)}
    has_centre = rows % 2 == 1 and cols % 2 == 1
    take: dict[str, list] = {name: [] for name, _ in counts}
    odd = [name for name, n in counts if n % 2]
    if odd and not has_centre:
        return None
    if has_centre:
        free.discard((0, 0))
        ones = [name for name in odd if dict(counts)[name] == 1]
        rest = [name for name in odd if dict(counts)[name] > 1]
        centre = ones[0] if ones else (rest[0] if len(rest) % 2 else None)
        if centre is not None:
            take[centre].append((0, 0))
            if centre in rest:
                rest.remove(centre)
        order = sorted(free, key=_order)
        while rest:
            found = None
            for a in order:
                for b in order:
                    c = (-a[0] - b[0], -a[1] - b[1])
                    triple = {a, b, c}
                    if len(triple) == 3 and triple <= free and {_neg(p) for p in triple} <= free:
                        found = [a, b, c]
                        break
                if found:
                    break
            if found is None:
                return None
            free -= set(found) | {_neg(p) for p in found}
            take[rest.pop(0)] += found
            if rest:
                take[rest.pop(0)] += [_neg(p) for p in found]
    pairs = sorted({max(p, _neg(p)) for p in free if _neg(p) in free}, key=_order)
    need = {name: (n - len(take[name])) // 2 for name, n in counts}
    if sum(need.values()) > len(pairs):
        return None
    left = dict(need)
    for p in pairs:
        behind = [name for name, _ in counts if left[name] > 0]
        if not behind:
            break
        name = max(behind, key=lambda k: left[k] / need[k])     # first in order on a tie
        take[name] += [p, _neg(p)]
        left[name] -= 1
    grid = [[DUMMY] * cols for _ in range(rows)]
    for name, cells in take.items():
        for y, x in cells:
            grid[(y + rows - 1) // 2][(x + cols - 1) // 2] = name
    return grid


def place(counts) -> tuple[tuple, ...]:
    """The grid, ring of dummies included: grid[row][col] a name or DUMMY, row 0 at the bottom, col 0 left."""
    items = _counts(counts)
    total = sum(n for _, n in items)
    odd = any(n % 2 for _, n in items)
    # Bounded by count: inner sides up to 2 n + 4 cells for n units.
    limit = 2 * total + 5
    shapes = sorted(((r + 2) * (c + 2), c - r, r, c)
                    for r in range(1, limit) for c in range(r, limit)
                    if r * c >= total and (not odd or (r % 2 and c % 2)))
    for _, _, rows, cols in shapes:
        inner = _fill(rows, cols, items)
        if inner is not None:
            ring = [DUMMY] * (cols + 2)
            return tuple([tuple(ring)] + [tuple([DUMMY] + row + [DUMMY]) for row in inner] + [tuple(ring)])
    raise LayoutError(f"no grid of up to {limit} x {limit} cells holds the counts {items}")


def grid(size: ArraySize) -> list[list]:
    """The per-unit placement that draw() follows: grid[row][col] -> name or DUMMY."""
    return [list(row) for row in place(size.counts)]


def centroid(cells, name: str) -> tuple[float, float]:
    """(row, col) centroid of one capacitor's cells in a grid."""
    at = [(r, c) for r, row in enumerate(cells) for c, v in enumerate(row) if v == name]
    if not at:
        raise LayoutError(f"no cell of {name!r} in the grid")
    return (sum(r for r, _ in at) / len(at), sum(c for _, c in at) / len(at))


# ------------------------------------------------------------------ drawing

def _gap_y(plate_h: float, l: float) -> float:
    """capm to capm across a row channel."""
    return snap_up(max(rules.CAPM_2A, rules.CAPM_2B + 2 * rules.CAPM_3,
                       2 * rules.M4_5B + TRACK - (l - plate_h)))


def draw(layout, name: str, size: ArraySize) -> Cell:
    """The array in a new cell: ports c1 and c2 (met4 buses), bot (met3); cell.grid is the placement drawn."""
    size.check()
    names = size.names
    if len(names) > 2:
        raise LayoutError(f"draw wires two capacitors at most on met4 ({len(names)} given: {names}); "
                          "place() takes more")
    cells = grid(size)
    unit_cell = mim.draw(layout, f"{name}_unit", size.unit)
    cell = Cell(layout, name)
    e, g = rules.CAPM_3, rules.GRID
    w, l = size.unit_w, size.unit_l
    plate = unit_cell.port_box("top")                 # met4 top plate in the unit's frame
    px, py = round(w + GAP_X, 6), round(l + _gap_y(plate.height, l), 6)
    rows, cols = len(cells), len(cells[0])

    def at(v: float, k: int, pitch: float) -> float:
        return round(v + k * pitch, 6)

    for r in range(rows):
        for c in range(cols):
            cell.place(unit_cell, at(0.0, c, px), at(0.0, r, py))

    # Bottom plate strips
    x0, y0 = round(e - MARGIN, 6), round(e - MARGIN, 6)
    x1, y1 = at(e + w + MARGIN, cols - 1, px), at(l + 2 * e, rows - 1, py)
    for r in range(rows):
        cell.box("met3", x0, at(0.0, r, py), x1, at(l + 2 * e, r, py))
    cell.box("met3", x0, y0, 0.0, y1)
    cell.box("met3", at(w + 2 * e, cols - 1, px), y0, x1, y1)
    bot = cell.box("met3", x0, y0, x1, 0.0)

    # Dummies tied to bot
    vias_y = [round(e + v, 6) for v in mim.vias(l)]
    for r in range(rows):
        for c in range(cols):
            if cells[r][c] is not DUMMY:
                continue
            vx = round(at(e, c, px) - GAP_X / 2 - rules.VIA3_1 / 2, 6)
            for vy in vias_y:
                cell.box("via3", vx, at(vy, r, py), round(vx + rules.VIA3_1, 6), at(vy + rules.VIA3_1, r, py))
            cell.box("met4", round(vx - rules.M4_3, 6), at(plate.y0, r, py), at(plate.x1, c, px), at(plate.y1, r, py))

    # Buses, m4.5ab from the dummies' plates
    ext_left = round(e - GAP_X / 2 - rules.VIA3_1 / 2 - rules.M4_3, 6)
    left = (round(ext_left - rules.M4_5B - TRACK, 6), round(ext_left - rules.M4_5B, 6))
    capm_x1 = at(e + w, cols - 1, px)
    right = (round(capm_x1 + e - left[1], 6), round(capm_x1 + e - left[0], 6))
    # Tracks: channel k to capacitor k % 2
    tracks: dict[int, list] = {k: [] for k in range(len(names))}
    for k in range(rows - 1):
        owner = k % 2
        if owner >= len(names):
            continue
        below, above = at(plate.y1, k, py), at(plate.y0, k + 1, py)
        ty0 = round(math.floor(((below + above) / 2 - TRACK / 2) / g + 1e-9) * g, 6)
        span = (left[0], at(plate.x1, cols - 2, px)) if owner == 0 else (at(plate.x0, 1, px), right[1])
        tracks[owner].append(cell.box("met4", span[0], ty0, span[1], round(ty0 + TRACK, 6)))
    # Stubs to the unit's own track
    stub_x = plate.x0 + math.floor((plate.width - TRACK) / 2 / g + 1e-9) * g
    for r in range(1, rows - 1):
        for c in range(1, cols - 1):
            if cells[r][c] is DUMMY:
                continue
            owner = names.index(cells[r][c])
            sx = at(stub_x, c, px)
            if (r - 1) % 2 == owner:
                track = tracks[owner][(r - 1) // 2]
                cell.box("met4", sx, track.y0, round(sx + TRACK, 6), at(plate.y0 + TRACK, r, py))
            else:
                track = tracks[owner][r // 2]
                cell.box("met4", sx, at(plate.y1 - TRACK, r, py), round(sx + TRACK, 6), track.y1)
    buses = [cell.box("met4", left[0], tracks[0][0].y0, left[1], tracks[0][-1].y1)]
    if len(names) > 1:
        buses.append(cell.box("met4", right[0], tracks[1][0].y0, right[1], tracks[1][-1].y1))
    for port, bus in zip(ports(size), buses):
        cell.port(port, bus)
    cell.port("bot", bot)
    cell.grid = cells
    cell.pitch = (px, py)
    return cell


def standalone(layout, name: str, size: ArraySize) -> Cell:
    """The array is its own standalone cell: MIMs have no diffusion, so no tap or ring."""
    return draw(layout, name, size)


def subckt(name: str, size: ArraySize) -> str:
    """.subckt NAME <ports>: a kit device line a unit, top plate first; no dummies (LVS drops a shorted device)."""
    size.check()
    caps = [{"name": cap, "port": cap.lower(), "count": n} for cap, n in size.counts]
    return render.render(TEMPLATE, {TEMPLATE: {
        "name": name, "ports": ports(size), "caps": caps, "model": mim.MODEL,
        "w": f"{size.unit_w:g}", "l": f"{size.unit_l:g}",
        "dummies": sum(v is DUMMY for row in place(size.counts) for v in row)}})


# ------------------------------------------------------------------ build

def top_cell(layout, name: str, size: ArraySize) -> Cell:
    """The array as a top cell: ports labelled, boundary HALO outside its shapes."""
    cell = standalone(layout, name, size)
    cell.label_ports()
    x0, y0, x1, y1 = cell.bbox()
    cell.box("prBoundary.boundary", round(x0 - HALO, 3), round(y0 - HALO, 3),
             round(x1 + HALO, 3), round(y1 + HALO, 3))
    return cell


def arrays(path=None) -> dict[str, ArraySize]:
    """The project's arrays from the sizing file: C1 and C2 equal, and C2 at half its units."""
    from .. import sizes
    block = sizes.block(path) if path else sizes.block()
    n = block["c_units"]
    w, l = block["c_unit_w"], block["c_unit_l"]
    return {"cap_array": ArraySize(w, l, (("C1", n), ("C2", n))),
            "cap_array_c2_half": ArraySize(w, l, (("C1", n), ("C2", max(1, n // 2))))}


def build(gds_dir: Path, netlist_dir: Path, sizing_path=None) -> list[Path]:
    written = []
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for name, size in arrays(sizing_path).items():
        written.append(write_gds(top_cell(new_layout(), name, size), gds_dir / f"{name}.gds"))
        path = netlist_dir / f"{name}.spice"
        path.write_text(subckt(name, size))
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    from .. import sizes
    parser = argparse.ArgumentParser(prog="python3 -m osslinkcells.composites.cap_array",
                                     description="Build the C1/C2 arrays' GDS and schematics.")
    parser.add_argument("--gds", type=Path, default=sizes.ROOT / "build" / "gds")
    parser.add_argument("--netlist", type=Path, default=sizes.ROOT / "build" / "netlist")
    parser.add_argument("--sizing", type=Path, default=None)
    args = parser.parse_args(argv)
    for path in build(args.gds, args.netlist, args.sizing):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
