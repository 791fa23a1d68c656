from __future__ import annotations

import itertools
import math
import sys

import klayout.db as db

from ..tech import TechError, layer
from . import CheckError, read_gds

LIMIT = 0.005           # um
LABELS = ("met3", "met4", "met5")
PURPOSES = ("label", "pin")      # texts on either purpose name a net


def _index(layout: db.Layout, name: str) -> int:
    """The layout's index of a kit layer, created empty if the GDS lacks it."""
    return layout.layer(*layer(name))


def _inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon: its bbox centre when inside, else a trapezoid's."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in db.Region(polygon).decompose_trapezoids():
        return piece.bbox().center()
    raise CheckError(f"capm polygon {polygon} has no inside")


def _um(value: float, dbu: float) -> float:
    return round(value * dbu, 6)


def trace(gds_path, names: list[str]) -> dict:
    """{"units": {name: [(um2, x, y), ...]}, "dummies": n, "others": {label: n}, "problems": [...]} of a GDS.

    Raises CheckError if the GDS can't be read."""
    layout, top = read_gds(gds_path)
    top.flatten(True)
    dbu = layout.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {n: l2n.make_layer(_index(layout, n), n) for n in ("met3", "capm", "via3", "met4", "via4", "met5")}
    texts = {(n, k): l2n.make_text_layer(_index(layout, f"{n}.{k}"), f"{n}_{k}") for n in LABELS for k in PURPOSES}
    via3_top = regions["via3"] & regions["capm"]
    via3_bot = regions["via3"] - regions["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_bot, "via3_bot")
    for n in ("met3", "capm", "met4", "met5"):
        l2n.connect(regions[n])
    l2n.connect(regions["capm"], via3_top)
    l2n.connect(via3_top, regions["met4"])
    l2n.connect(regions["met3"], via3_bot)
    l2n.connect(via3_bot, regions["met4"])
    l2n.connect(regions["met4"], regions["via4"])
    l2n.connect(regions["via4"], regions["met5"])
    for (n, _), text in texts.items():
        l2n.connect(regions[n], text)
    l2n.extract_netlist()

    # Label nets
    label_nets: dict[str, set[int]] = {}
    for n, k in texts:
        shapes = top.shapes(_index(layout, f"{n}.{k}"))
        for shape in shapes.each():
            if not shape.is_text():
                continue
            net = l2n.probe_net(regions[n], shape.text.trans.disp)
            if net is not None:
                label_nets.setdefault(shape.text.string, set()).add(net.cluster_id)
    problems = []
    wanted: dict[int, str] = {}
    for name in names:
        nets = label_nets.get(name)
        if not nets:
            problems.append(f"no label {name!r} on {', '.join(LABELS)} (label or pin) over metal in the top cell "
                            f"(labels: {', '.join(sorted(label_nets)) or 'none'})")
            continue
        if len(nets) > 1:
            problems.append(f"label {name!r} sits on {len(nets)} separate nets")
        for net in nets:
            if net in wanted:
                problems.append(f"{wanted[net]} and {name} are one net: their top plates are shorted")
            wanted[net] = name
    named = {net: label for label, nets in label_nets.items() for net in nets}

    units: dict[str, list] = {name: [] for name in names}
    dummies, others = 0, {}
    capm = db.Region(top.begin_shapes_rec(_index(layout, "capm"))).merged()
    for polygon in capm.each():
        point = _inner_point(polygon)
        top_net = l2n.probe_net(regions["capm"], point)
        bot_net = l2n.probe_net(regions["met3"], point)
        where = f"({_um(point.x, dbu):g}, {_um(point.y, dbu):g}) um"
        if top_net is None:
            problems.append(f"capm at {where}: no net found")
            continue
        if bot_net is not None and bot_net.cluster_id == top_net.cluster_id:
            dummies += 1
            continue
        if bot_net is None:
            problems.append(f"capm at {where} has no met3 bottom plate under it")
        area = polygon.area() * dbu * dbu
        if top_net.cluster_id in wanted:
            centre = _centre(polygon)
            units[wanted[top_net.cluster_id]].append((area, centre[0] * dbu, centre[1] * dbu))
        elif top_net.cluster_id in named:
            label = named[top_net.cluster_id]
            others[label] = others.get(label, 0) + 1
        elif not l2n.shapes_of_net(top_net, regions["met3"], True).is_empty():
            others["unlabelled"] = others.get("unlabelled", 0) + 1
        else:
            problems.append(f"capm at {where} has a floating top plate: on no labelled net, not "
                            f"shorted to its bottom plate and wired nowhere (a unit that lost its "
                            f"wiring, or an untied dummy)")
    return {"units": units, "dummies": dummies, "others": others, "problems": problems}


def _ring(points: list[db.Point]) -> tuple[float, float, float]:
    """Twice the area and the first moments (times 6) of one closed ring, by the shoelace sum."""
    a = mx = my = 0.0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a += cross
        mx += (p.x + q.x) * cross
        my += (p.y + q.y) * cross
    sign = 1.0 if a >= 0 else -1.0
    return a * sign, mx * sign, my * sign


def _centre(polygon: db.Polygon) -> tuple[float, float]:
    """Area centroid of a polygon in database units: its hull less its holes."""
    a, mx, my = _ring(list(polygon.each_point_hull()))
    for k in range(polygon.holes()):
        ha, hx, hy = _ring(list(polygon.each_point_hole(k)))
        a, mx, my = a - ha, mx - hx, my - hy
    return (mx / (3 * a), my / (3 * a))


def centroid(units: list[tuple[float, float, float]]) -> tuple[float, float]:
    """Area-weighted mean of unit centres (um)."""
    total = sum(a for a, _, _ in units)
    return (sum(a * x for a, x, _ in units) / total, sum(a * y for a, _, y in units) / total)


def worst_pair(centroids: dict[str, tuple[float, float]]) -> tuple[str, str, float]:
    """The two capacitors whose centroids lie furthest apart, and that distance (um)."""
    best = None
    for a, b in itertools.combinations(centroids, 2):
        (xa, ya), (xb, yb) = centroids[a], centroids[b]
        d = math.hypot(xa - xb, ya - yb)
        if best is None or d > best[2]:
            best = (a, b, d)
    return best


def run(gds_path, names: list[str]) -> tuple[list[str], str]:
    """(problems, summary) for one GDS; problems empty when it passes."""
    try:
        found = trace(gds_path, names)
    except (CheckError, TechError) as err:
        return [str(err)], ""
    problems = list(found["problems"])
    centroids = {}
    for name in names:
        units = found["units"][name]
        if not units:
            problems.append(f"{name}: no units found (no capm whose top plate is on its net)")
        else:
            centroids[name] = centroid(units)
    where = ", ".join(f"{n} ({len(found['units'][n])} units) at ({x:.4f}, {y:.4f}) um"
                      for n, (x, y) in centroids.items())
    if len(centroids) >= 2:
        a, b, d = worst_pair(centroids)
        if d > LIMIT + 1e-9:
            problems.append(f"centroids of {a} and {b} are {d * 1000:.1f} nm apart "
                            f"(most allowed {LIMIT * 1000:g} nm): {where}")
        summary = (f"{where}; furthest apart {a} and {b}, {d * 1000:.1f} nm (most allowed {LIMIT * 1000:g} nm); "
                   f"{found['dummies']} dummies")
    else:
        summary = where
    if found["others"]:
        summary += "; left out: " + ", ".join(f"{k} ({v} capm)" for k, v in sorted(found["others"].items()))
    return problems, summary


def check(gds_path, names: list[str]) -> list[str]:
    """The problems of one GDS; empty when the centroids coincide."""
    return run(gds_path, names)[0]


USAGE = "usage: python3 -m osslinkcells.checks.centroid GDS NAME1 NAME2 [NAME ...]"


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print(f"centroid check: FAIL a GDS and at least two capacitor names are needed "
              f"({len(argv)} argument(s)); {USAGE}")
        return 2
    gds_path, names = argv[0], argv[1:]
    if len(set(names)) != len(names):
        print(f"centroid check: FAIL a capacitor is named twice in {names}; {USAGE}")
        return 2
    problems, summary = run(gds_path, names)
    for problem in problems:
        print(f"centroid check: FAIL {gds_path}: {problem}")
    if problems:
        return 1
    print(f"centroid check: PASS {gds_path}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
