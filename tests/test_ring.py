import klayout.db as db
import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import mos_cells, ring, tap
from osslinkcells.primitives.mos import MosSize
from osslinkcells.primitives.ring import RingError

DBU = 0.001
INNER = (0.0, 0.0, 3.0, 2.0)
GUARDED = (1.0, 0.5, 2.0, 1.5)


def _um(box):
    return tuple(round(v * DBU, 6) for v in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("kind, implant, port", [("p", "psdm.drawing", "b"), ("n", "nsdm.drawing", "w")])
def test_ring_closed_contacted_declared(kind, implant, port, read_back, region):
    cell, decl = ring.draw(new_layout(), "r", kind, INNER, ["dev"], GUARDED)
    layout, top = read_back(cell)
    taps = list(region(layout, top, "tap.drawing").each())
    assert len(taps) == 1 and taps[0].holes() == 1, "the tap is one piece with one hole"
    assert _um(taps[0].bbox()) == decl.outer
    hole = db.Polygon(list(taps[0].each_point_hole(0)))
    assert _um(hole.bbox()) == decl.inner == INNER
    assert decl.kind == kind and decl.guards == ("dev",) and decl.guarded == GUARDED
    band = db.Region(taps[0])
    for name in (implant, "li1.drawing", "met1.drawing"):
        assert (band - region(layout, top, name)).is_empty(), f"{name} does not cover the band"
    nwell = region(layout, top, "nwell.drawing")
    assert (band - nwell).is_empty() if kind == "n" else nwell.is_empty()
    # Contacts: on the band, a corner square's centre at each corner, licon.2/ct.2 kept.
    licon = region(layout, top, "licon1.drawing")
    assert (licon - band).is_empty()
    assert licon.space_check(round(tap.PITCH / DBU) - round(0.17 / DBU)).is_empty()
    x0, y0, x1, y1 = decl.outer
    h = ring.WIDTH / 2
    corners = {_um(p.bbox())[:2] for p in licon.each()}
    for cx, cy in ((x0 + h, y0 + h), (x1 - h, y0 + h), (x0 + h, y1 - h), (x1 - h, y1 - h)):
        assert (round(cx - 0.085, 6), round(cy - 0.085, 6)) in corners
    assert set(cell.ports) == {port} and cell.port_box(port).layer.split(".")[0] == "met1"


def test_hole_limit():
    """MIN_HOLE (nsd/psd.1 inside the implant band, 0.63 um) accepted, 5 nm less refused."""
    assert ring.MIN_HOLE == pytest.approx(0.63)
    ring.draw(new_layout(), "r", "p", (0, 0, 0.63, 0.63), ["dev"], (0.1, 0.1, 0.5, 0.5))
    with pytest.raises(LayoutError, match="0.625"):
        ring.draw(new_layout(), "r", "p", (0, 0, 0.625, 0.63), ["dev"], (0.1, 0.1, 0.5, 0.5))


@pytest.mark.parametrize("kind, inner, guarded, message", [
    ("x", INNER, GUARDED, "'x'"),
    ("p", (0, 0, 3.002, 2.0), GUARDED, "grid"),
    ("p", INNER, (2.5, 0.5, 3.005, 1.5), "not inside the hole"),     # 5 nm past the hole
    ("n", INNER, (-0.005, 0.5, 2.0, 1.5), "not inside the hole"),
])
def test_refused(kind, inner, guarded, message):
    with pytest.raises(LayoutError, match=message):
        ring.draw(new_layout(), "r", kind, inner, ["dev"], guarded)


def test_guarded_box_on_the_hole_edge_accepted():
    ring.draw(new_layout(), "r", "p", INNER, ["dev"], INNER)


def test_declaration_moves_with_its_cell():
    _, decl = ring.draw(new_layout(), "r", "p", INNER, ["dev"], GUARDED)
    moved = decl.moved(10.0, 1.0, mirror_y=True, mirror_x=True, name="r2")
    assert moved.name == "r2" and moved.inner == (7.0, -1.0, 10.0, 1.0)
    assert moved.guarded == (8.0, -0.5, 9.0, 0.5)
    assert dict(decl)["outer"] == decl.outer            # reads as a dict too


def test_rings_file_round_trip(tmp_path):
    _, a = ring.draw(new_layout(), "a", "p", INNER, ["dev_a"], GUARDED)
    b = a.moved(5.0, 0.0, name="b")
    path = ring.write_rings(tmp_path / "x.rings.json", [a, b.to_dict()], cell="top")
    assert ring.read_rings(path) == ("top", [a, b])


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    ('{"ring": []}', "list 'rings'"),
    ('{"rings": [{"name": "r", "kind": "p"}]}', "missing"),
    ('{"rings": [{"name": "r", "kind": "q", "outer": [0, 0, 4, 4], "inner": [1, 1, 3, 3], '
     '"guards": ["d"], "guarded": [1, 1, 2, 2]}]}', "'q'"),
    ('{"rings": [{"name": "r", "kind": "p", "outer": [1, 1, 3, 3], "inner": [0, 0, 4, 4], '
     '"guards": ["d"], "guarded": [1, 1, 2, 2]}]}', "strictly inside"),
    ('{"rings": [{"name": "r", "kind": "p", "outer": [0, 0, 4, 4], "inner": [1, 1, 3, "3"], '
     '"guards": ["d"], "guarded": [1, 1, 2, 2]}]}', "four numbers"),
    ('{"rings": [{"name": "r", "kind": "p", "outer": [0, 0, 4, 4], "inner": [1, 1, 3, 3], '
     '"guards": [], "guarded": [1, 1, 2, 2]}]}', "guards"),
])
def test_garbled_rings_file_refused(tmp_path, text, message):
    path = tmp_path / "bad.rings.json"
    path.write_text(text)
    with pytest.raises(RingError, match=message):
        ring.read_rings(path)


def test_missing_rings_file_refused(tmp_path):
    with pytest.raises(RingError, match="cannot read"):
        ring.read_rings(tmp_path / "none.rings.json")


SIZES = [MosSize("nfet_01v8_lvt", 0.42, 0.35, 1), MosSize("nfet_01v8_lvt", 1.0, 0.5, 2),
         MosSize("pfet_01v8_lvt", 0.42, 0.35, 1), MosSize("pfet_01v8_lvt", 1.0, 0.5, 2)]


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s.model}_{s.w}_{s.l}_{s.fingers}")
def test_standalone_cell(size, read_back, region):
    kind = mos_cells.kind_of(size)
    cell = mos_cells.standalone(new_layout(), "dut", size)
    assert list(cell.ports) == mos_cells.PORTS_BY_KIND[kind]
    assert all(boxes[0].layer.split(".")[0] == "met1" for boxes in cell.ports.values())
    [decl] = cell.rings
    assert decl.kind == mos_cells.RING[kind]
    layout, top = read_back(cell)
    diff = region(layout, top, "diff.drawing")
    assert _um(diff.bbox()) == decl.guarded
    # The device's whole extent keeps CLEAR from the tap's inner edge.
    hole = db.Box(*(round(v / DBU) for v in decl.inner))
    device = layout.cell("dut_" + kind).bbox()
    assert hole.enlarged(-round(mos_cells.CLEAR / DBU)).contains(device.p1)
    assert hole.enlarged(-round(mos_cells.CLEAR / DBU)).contains(device.p2)
    words = [line.split() for line in mos_cells.subckt("dut", size).splitlines()]
    assert words[0][:2] == ["*", "dut:"] and "Rendered" in words[0]
    assert words[1] == [".subckt", "dut"] + mos_cells.PORTS_BY_KIND[kind]
    assert words[2][:6] == ["XM1"] + mos_cells.PORTS_BY_KIND[kind] + [f"sky130_fd_pr__{size.model}"]
    assert words[2][6:] == [f"W={size.w:g}", f"L={size.l:g}", "nf=1", f"mult={size.fingers}", f"m={size.fingers}"]
    assert words[3] == [".ends", "dut"]


def test_standalone_refuses_the_other_model():
    with pytest.raises(LayoutError, match="pfet_01v8_lvt"):
        mos_cells.nfet(new_layout(), "dut", SIZES[2])
    with pytest.raises(LayoutError, match="model"):
        mos_cells.standalone(new_layout(), "dut", MosSize("nfet_03v3_nvt", 1.0, 0.5, 1))


def test_halos():
    """Half of the spacing rule of each cell's outermost layer: psd.1 for the nfet's psdm, nwell.2a for the pfet's nwell."""
    assert mos_cells.HALOS == {"nfet": 0.19, "pfet": 0.635}
