from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from osslinkcells import sizes
from osslinkcells.composites import cap_array as ca
from osslinkcells.composites.cap_array import DUMMY, ArraySize
from osslinkcells.layout import LayoutError, new_layout, write_gds
from osslinkcells.primitives import mim
from osslinkcells.tech import rules

DBU = 0.001


def _centroid(grid, name):
    """Exact (row, col) centroid, counted here apart from the module's own."""
    at = [(r, c) for r, row in enumerate(grid) for c, v in enumerate(row) if v == name]
    return Fraction(sum(r for r, _ in at), len(at)), Fraction(sum(c for _, c in at), len(at))


# Equal, half, single, both orders, three capacitors, and a large pair
COUNTS = [
    (("C1", 5), ("C2", 5)),
    (("C1", 5), ("C2", 2)),
    (("C2", 2), ("C1", 5)),
    (("C1", 5), ("C2", 3)),
    (("C1", 4), ("C2", 4)),
    (("C1", 3), ("C2", 1)),
    (("C1", 1), ("C2", 3)),
    (("C1", 2), ("C2", 6)),
    (("A", 1), ("B", 3), ("C", 5)),
    (("C1", 53), ("C2", 25)),
]


@pytest.mark.parametrize("counts", COUNTS)
def test_place_centroids_coincide_at_the_centre(counts):
    grid = ca.place(counts)
    rows, cols = len(grid), len(grid[0])
    assert all(len(row) == cols for row in grid)
    centre = (Fraction(rows - 1, 2), Fraction(cols - 1, 2))
    for name, n in counts:
        assert sum(row.count(name) for row in grid) == n
        assert _centroid(grid, name) == centre, name
    held = sum(n for _, n in counts)
    assert sum(v is DUMMY for row in grid for v in row) == rows * cols - held


@pytest.mark.parametrize("counts", COUNTS)
def test_place_ring_of_dummies_complete(counts):
    grid = ca.place(counts)
    edge = list(grid[0]) + list(grid[-1]) + [row[0] for row in grid] + [row[-1] for row in grid]
    assert edge and all(v is DUMMY for v in edge)


def test_place_grids_of_the_main_cases():
    # 5 and 5: odd counts need a centre cell, and 3 x 3 inner holds only 9 units: 3 x 5.
    assert (len(ca.place((("C1", 5), ("C2", 5)))), len(ca.place((("C1", 5), ("C2", 5)))[0])) == (5, 7)
    # 5 and 2 fit 3 x 3 inner.
    assert (len(ca.place((("C1", 5), ("C2", 2)))), len(ca.place((("C1", 5), ("C2", 2)))[0])) == (5, 5)
    # Even counts need no centre: 4 and 4 in 2 x 4 inner.
    assert (len(ca.place((("C1", 4), ("C2", 4)))), len(ca.place((("C1", 4), ("C2", 4)))[0])) == (4, 6)


def test_place_is_deterministic():
    assert ca.place((("C1", 5), ("C2", 5))) == ca.place((("C1", 5), ("C2", 5)))


@pytest.mark.parametrize("counts, why", [
    ((("C1", 5), ("C2", 0)), "C2: unit count 0"),
    ((("C1", -1), ("C2", 5)), "C1: unit count -1"),
    ((("C1", 5), ("C2", 2.0)), "C2: unit count 2.0"),
    ((("C1", True), ("C2", 5)), "C1: unit count True"),
    ((("C1", 1), ("C2", 1)), "two capacitors of one unit"),
    ((), "empty"),
    ((("C1", 5), ("c1", 5)), "taken"),
    ((("bot", 5), ("C2", 5)), "taken"),
    ((("1C", 5), ("C2", 5)), "letter"),
])
def test_place_refuses(counts, why):
    with pytest.raises(LayoutError, match=re.escape(why)):
        ca.place(counts)


# ------------------------------------------------------------------ drawn views

def _drawn(tmp_path, size, name="arr"):
    layout = new_layout()
    top = ca.top_cell(layout, name, size)
    path = write_gds(top, tmp_path / f"{name}.gds")
    read = db.Layout()
    read.read(str(path))
    return top, read, read.cell(name)


def _region(layout, top, kit_pairs, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit_pairs[name]))).merged()


def _units_per_port(layout, top, kit_pairs):
    """The count of capm reached by via3 from each labelled met4 net, and all the capm."""
    met4 = _region(layout, top, kit_pairs, "met4.drawing")
    capm = _region(layout, top, kit_pairs, "capm.drawing")
    via3 = _region(layout, top, kit_pairs, "via3.drawing")
    out = {}
    for shape in top.shapes(layout.layer(*kit_pairs["met4.label"])).each():
        at = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
        net = met4.interacting(at)
        out[shape.text.string] = capm.interacting(via3.interacting(net)).count()
    return out, capm.count()


@pytest.mark.parametrize("c2", [5, 2, 3])
def test_drawn_unit_counts_per_top_net(c2, tmp_path, kit_pairs):
    size = ArraySize(2.0, 2.0, (("C1", 5), ("C2", c2)))
    top, layout, cell = _drawn(tmp_path, size)
    per_port, total = _units_per_port(layout, cell, kit_pairs)
    assert per_port == {"c1": 5, "c2": c2}
    grid = ca.place(size.counts)
    assert total == len(grid) * len(grid[0])


def test_subckt_unit_counts(tmp_path):
    size = ArraySize(2.0, 2.0, (("C1", 5), ("C2", 2)))
    text = ca.subckt("arr", size)
    assert text.startswith("* arr: ") and "Rendered by" in text.splitlines()[0]
    assert re.search(r"^\.subckt arr c1 c2 bot\s*$", text, re.M)
    assert re.search(r"^\.ends arr\s*$", text, re.M)
    devices = [line.split() for line in text.splitlines() if line[:1].upper() == "X"]
    per = {}
    for name, top, bot, model, *params in devices:
        values = dict(p.upper().split("=") for p in params)
        assert (bot, model) == ("bot", mim.MODEL)
        assert float(values["W"]) == 2.0 and float(values["L"]) == 2.0
        per[top] = per.get(top, 0) + int(values.get("M", "1"))
    assert per == {"c1": 5, "c2": 2}


def test_unit_w_and_l_read_back(tmp_path, kit_pairs):
    # W along x and L along y: unequal so a swap shows.
    size = ArraySize(4.0, 2.0, (("C1", 2), ("C2", 2)))
    _, layout, cell = _drawn(tmp_path, size)
    capm = _region(layout, cell, kit_pairs, "capm.drawing")
    sides = {(round(p.bbox().width() * DBU, 3), round(p.bbox().height() * DBU, 3)) for p in capm.each()}
    assert sides == {(4.0, 2.0)}


def test_top_plates_on_met4_only_and_dummies_shorted(tmp_path, kit_pairs):
    size = ArraySize(2.0, 2.0, (("C1", 5), ("C2", 5)))
    _, layout, cell = _drawn(tmp_path, size)
    for name in ("via4.drawing", "met5.drawing"):
        assert _region(layout, cell, kit_pairs, name).is_empty(), name
    capm = _region(layout, cell, kit_pairs, "capm.drawing")
    via3 = _region(layout, cell, kit_pairs, "via3.drawing")
    met4 = _region(layout, cell, kit_pairs, "met4.drawing")
    landing = via3 - capm
    # Dummy plates on landings; two capacitor nets left
    shorted = [p for p in met4.each() if not landing.interacting(db.Region(p)).is_empty()]
    grid = ca.place(size.counts)
    assert len(shorted) == sum(v is DUMMY for row in grid for v in row)
    for piece in shorted:
        assert capm.interacting(via3.interacting(db.Region(piece)) & capm).count() == 1
    assert met4.count() - len(shorted) == 2


def test_ports_and_halo():
    size = ArraySize(2.0, 2.0, (("C1", 5), ("C2", 2)))
    cell = ca.standalone(new_layout(), "arr", size)
    assert ca.ports(size) == ca.PORTS == ["c1", "c2", "bot"]
    assert set(cell.ports) == {"c1", "c2", "bot"}
    assert cell.port_box("c1").layer == "met4" and cell.port_box("c2").layer == "met4"
    assert cell.port_box("bot").layer == "met3"
    # The C1 bus left of the C2 bus.
    assert cell.port_box("c1").x1 < cell.port_box("c2").x0
    assert ca.HALO == rules.CAPM_2B


@pytest.mark.parametrize("size, why", [
    (ArraySize(0.995, 2.0, (("C1", 5), ("C2", 5))), "capm.1"),
    (ArraySize(2.0, 2.0025, (("C1", 5), ("C2", 5))), "grid"),
    (ArraySize(2.0, 2.0, (("C1", 5), ("C2", 0))), "unit count 0"),
    (ArraySize(2.0, 2.0, (("A", 2), ("B", 2), ("C", 2))), "two capacitors at most"),
])
def test_draw_refuses(size, why):
    with pytest.raises(LayoutError, match=re.escape(why)):
        ca.draw(new_layout(), "arr", size)


def test_build_from_the_sizing(tmp_path):
    block = sizes.block()
    written = ca.build(tmp_path / "gds", tmp_path / "netlist")
    names = sorted(Path(p).name for p in written)
    assert names == ["cap_array.gds", "cap_array.spice", "cap_array_c2_half.gds", "cap_array_c2_half.spice"]
    half = (tmp_path / "netlist" / "cap_array_c2_half.spice").read_text()
    assert sum(1 for line in half.splitlines() if line.startswith("XC2_")) == max(1, block["c_units"] // 2)
    full = (tmp_path / "netlist" / "cap_array.spice").read_text()
    assert sum(1 for line in full.splitlines() if line.startswith("XC1_")) == block["c_units"]
    assert sum(1 for line in full.splitlines() if line.startswith("XC2_")) == block["c_units"]
