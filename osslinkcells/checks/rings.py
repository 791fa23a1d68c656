from __future__ import annotations

import sys

import klayout.db as db

from ..primitives import tap
from ..primitives.ring import RingDecl, RingError, read_rings
from ..tech import TechError, layer, rules
from . import CheckError, read_gds

# Longest gap between contacts, um
MAX_GAP = 2.0
assert rules.RDN * MAX_GAP / (4 * tap.HEIGHT) <= rules.RCN
assert rules.RDP * MAX_GAP / (4 * tap.HEIGHT) <= rules.RCP
LAYERS = ("tap", "licon1", "diff", "psdm", "nsdm", "nwell")


def _um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def _where(box: db.Box, dbu: float) -> str:
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)})-({_um(box.right, dbu)}, {_um(box.top, dbu)}) um"


def _regions(layout: db.Layout, top: db.Cell) -> dict[str, db.Region]:
    out = {}
    for name in LAYERS:
        index = layout.find_layer(*layer(name))
        out[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return out


def _box(values, dbu: float) -> db.Box:
    return db.Box(*(int(round(v / dbu)) for v in values))


def _sides(o: db.Box, i: db.Box) -> list[tuple[str, db.Box, str, int, int, int, int]]:
    """Each side's strip, axis, centre-line ends and own span between the corner squares."""
    mx0, mx1 = (o.left + i.left) // 2, (i.right + o.right) // 2
    my0, my1 = (o.bottom + i.bottom) // 2, (i.top + o.top) // 2
    return [("bottom", db.Box(o.left, o.bottom, o.right, i.bottom), "x", mx0, mx1, i.left, i.right),
            ("top", db.Box(o.left, i.top, o.right, o.top), "x", mx0, mx1, i.left, i.right),
            ("left", db.Box(o.left, o.bottom, i.left, o.top), "y", my0, my1, i.bottom, i.top),
            ("right", db.Box(i.right, o.bottom, o.right, o.top), "y", my0, my1, i.bottom, i.top)]


def _contact_problems(band: db.Region, regions, o: db.Box, i: db.Box, dbu: float) -> list[str]:
    on_band = regions["licon1"].inside(band & regions["tap"])
    centres = [p.bbox().center() for p in on_band.each()]
    gap, half = int(round(MAX_GAP / dbu)), int(round(MAX_GAP / 2 / dbu))
    problems = []
    for side, strip, axis, end0, end1, own0, own1 in _sides(o, i):
        at = sorted(c.x if axis == "x" else c.y for c in centres if strip.contains(c))
        if not any(own0 < v < own1 for v in at):
            problems.append(f"no contact of its own on its {side} side (licon1 on the tap, "
                            f"between the corner squares)")
            continue
        if at[0] - end0 > half or end1 - at[-1] > half:
            far = max(at[0] - end0, end1 - at[-1])
            problems.append(f"the {side} side's end contact is {_um(far, dbu)} um from the band's corner "
                            f"(most allowed {MAX_GAP / 2:g} um)")
        for a, b in zip(at, at[1:]):
            if b - a > gap:
                problems.append(f"contacts on its {side} side {_um(b - a, dbu)} um apart between "
                                f"{axis} = {_um(a, dbu)} and {_um(b, dbu)} um (most allowed {MAX_GAP:g} um)")
    return problems


def ring_problems(decl: RingDecl, regions: dict[str, db.Region], dbu: float) -> list[str]:
    """What is wrong with one declared ring in the flattened layers (empty: it passes)."""
    o, i = _box(decl.outer, dbu), _box(decl.inner, dbu)
    band = db.Region(o) - db.Region(i)
    tap_region = regions["tap"]
    if (band & tap_region).is_empty():
        return [f"missing: no tap on its band {_where(o, dbu)} less {_where(i, dbu)}"]
    problems = []
    lack = band - tap_region
    if not lack.is_empty():
        problems.append(f"open: its band has no tap over {_where(lack.bbox(), dbu)} "
                        f"({lack.count()} gap(s))")
    else:
        holes = [p.holes() for p in (tap_region & db.Region(o)).merged().interacting(band).each()]
        if holes != [1]:
            problems.append(f"its tap is not one piece with one hole around the inner box "
                            f"({len(holes)} piece(s), holes {holes})")
    for name in ("psdm",) if decl.kind == "p" else ("nsdm", "nwell"):
        off = band - regions[name]
        if not off.is_empty():
            problems.append(f"its band is not under {name} over {_where(off.bbox(), dbu)}")
    if decl.kind == "p" and not (band & regions["nwell"]).is_empty():
        problems.append(f"its band lies in nwell over {_where((band & regions['nwell']).bbox(), dbu)}: "
                        "a p ring ties the substrate")
    problems += _contact_problems(band, regions, o, i, dbu)
    g = _box(decl.guarded, dbu)
    what = ", ".join(decl.guards)
    if not i.contains(g.p1) or not i.contains(g.p2):
        problems.append(f"what it guards ({what}, {_where(g, dbu)}) is not inside its hole {_where(i, dbu)}")
    drawn = regions["diff"].interacting(db.Region(g))
    if (regions["diff"] & db.Region(g)).is_empty():
        problems.append(f"no diffusion drawn where it declares {what} ({_where(g, dbu)})")
    else:
        out = drawn - db.Region(i)
        if not out.is_empty():
            problems.append(f"the diffusion of {what} reaches outside its hole over {_where(out.bbox(), dbu)}")
    return problems


def run(gds_path, rings_path) -> tuple[int, list[str]]:
    """(number of declared rings, problems) for one GDS and its rings file."""
    try:
        cell_name, decls = read_rings(rings_path)
    except RingError as err:
        return 0, [str(err)]
    if not decls:
        return 0, [f"rings file {rings_path} declares no rings"]
    try:
        layout, top = read_gds(gds_path, cell_name, named_by="the rings file")
        regions = _regions(layout, top)
    except (CheckError, TechError) as err:
        return len(decls), [str(err)]
    problems = []
    for decl in decls:
        for problem in ring_problems(decl, regions, layout.dbu):
            problems.append(f"ring {decl.name!r} ({decl.kind}, guarding {', '.join(decl.guards)}): {problem}")
    return len(decls), problems


def check(gds_path, rings_path) -> list[str]:
    """The problems of one GDS against its declared rings; empty when every ring passes."""
    return run(gds_path, rings_path)[1]


USAGE = "usage: python3 -m osslinkcells.checks.rings GDS RINGS.json [GDS RINGS.json ...]"


def main(argv: list[str]) -> int:
    if not argv or len(argv) % 2:
        print(f"ring check: FAIL no GDS and rings file pairs given ({len(argv)} argument(s)); {USAGE}")
        return 2
    total, failed = 0, 0
    for gds_path, rings_path in zip(argv[::2], argv[1::2]):
        count, problems = run(gds_path, rings_path)
        total += count
        failed += bool(problems)
        for problem in problems:
            print(f"ring check: FAIL {gds_path}: {problem}")
    layouts = len(argv) // 2
    if failed:
        print(f"ring check: FAIL in {failed} of {layouts} layout(s)")
        return 1
    print(f"ring check: PASS {total} rings in {layouts} layout(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
