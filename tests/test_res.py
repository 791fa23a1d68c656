from __future__ import annotations

import re

import klayout.db as db
import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import res
from osslinkcells.primitives.res import ResSize
from osslinkcells.tech import rules

DBU = 0.001


def _n(um: float) -> int:
    return round(um / DBU)


@pytest.fixture(scope="module")
def layers(regions, kit_text):
    """name -> region of each layer the resistor draws, urpm (named without a purpose) included."""
    found = re.search(r"<name>urpm - (\d+)/(\d+)</name>", kit_text("libs.tech/klayout/tech/sky130A.lyp"))
    assert found, "the kit's layer properties name no urpm"
    urpm = int(found[1]), int(found[2])

    def read(layout, top) -> dict[str, db.Region]:
        got = regions(layout, top, ("poly", "poly.res", "licon1", "li1", "mcon", "met1", "npc", "rpm", "psdm", "tap"))
        got["urpm"] = db.Region(top.begin_shapes_rec(layout.layer(*urpm))).merged()
        return got
    return read


# W and L swapped between the first two (both legal), so a generator that swaps them fails one.
SIZES = [ResSize("res_high_po", 1.41, 0.69, 3), ResSize("res_high_po", 0.69, 1.41, 2),
         ResSize("res_xhigh_po", 0.35, 10.0, 4), ResSize("res_high_po", 0.35, 20.0, 20),
         ResSize("res_xhigh_po", 5.73, 0.51, 1)]


@pytest.mark.parametrize("size", SIZES)
def test_bodies_read_back(size, read_back, layers):
    layout, top = read_back(res.standalone(new_layout(), "dut", size))
    d = layers(layout, top)
    bodies = [p.bbox() for p in d["poly.res"].each()]
    assert len(bodies) == size.segments
    for box in bodies:
        assert (box.width() * DBU, box.height() * DBU) == (pytest.approx(size.w, abs=1e-9),
                                                           pytest.approx(size.l_segment, abs=1e-9))
    # One straight poly strip per body, no bend: each strip a rectangle holding one body.
    strips = list(d["poly"].each())
    assert len(strips) == size.segments and all(s.is_box() for s in strips)
    assert (d["poly.res"] - d["poly"]).is_empty()


@pytest.mark.parametrize("size", SIZES)
def test_device_layers(size, read_back, layers):
    """Magic's xhrpoly (rpm, no urpm) or uhrpoly (urpm, no rpm): marker layers, heads and licon slots."""
    layout, top = read_back(res.draw(new_layout(), "dut", size))
    d = layers(layout, top)
    mark, other = ("rpm", "urpm") if size.model == "res_high_po" else ("urpm", "rpm")
    assert d[other].is_empty()
    bodies, poly = d["poly.res"], d["poly"]
    for layer_name in ("npc", mark):
        assert (bodies - d[layer_name]).is_empty(), f"a body lies outside {layer_name}"
    assert (poly.sized(_n(rules.RPM_3)) - d[mark]).is_empty(), "rpm.3"
    assert d[mark].count() == 1 and d[mark].width_check(_n(rules.RPM_1A)).is_empty(), "rpm.1a"
    assert (poly.sized(_n(rules.NPC_RES)) - d["npc"]).is_empty()
    heads = poly - bodies
    assert heads.count() == 2 * size.segments
    for head in heads.each():
        box = head.bbox()
        assert box.height() == _n(rules.RES_HEAD - rules.XPC_INTO_BODY)
        assert box.width() == _n(size.w)
    licons = [c.bbox() for c in d["licon1"].each()]
    assert licons and all((c.width(), c.height()) == (_n(rules.LICON_1B), _n(rules.LICON_1C)) for c in licons)
    assert (d["licon1"] - heads).is_empty()
    assert (d["licon1"] - heads.sized(-_n(rules.XPC_INTO_BODY))).count() == len(licons), \
        "each slot reaches the body's edge, inside the poly by 0.08 elsewhere"
    # Within a head the slots stand LICON_RES_SPACE apart, as Magic writes them; across heads licon.2 holds.
    for head in heads.each():
        assert (d["licon1"] & db.Region(head)).space_check(_n(rules.LICON_RES_SPACE)).is_empty()
    assert d["licon1"].space_check(_n(rules.LICON_2)).is_empty()
    assert d["poly"].space_check(_n(rules.RES_SPACE)).is_empty()


def test_psdm_over_body_and_strip(read_back, layers):
    size = ResSize("res_high_po", 0.35, 10.0, 4)
    cell = res.standalone(new_layout(), "dut", size)
    layout, top = read_back(cell)
    d = layers(layout, top)
    assert (d["poly"].sized(_n(rules.PSD_RES)) - d["psdm"]).is_empty()
    assert (d["tap"].sized(_n(rules.NSD_PSD_5A)) - d["psdm"]).is_empty()
    assert d["psdm"].count() == 1
    # poly.9: the strip's tap stays 0.48 from every poly
    assert d["tap"].separation_check(d["poly"], _n(rules.POLY_9)).is_empty()
    assert not d["tap"].separation_check(d["poly"], _n(rules.POLY_9) + 5).is_empty(), "the strip sits at poly.9"
    # The bbox is the psdm, so HALO holds from the outermost implant and rpm.
    psdm = d["psdm"].bbox()
    assert cell.bbox() == pytest.approx(tuple(v * DBU for v in (psdm.left, psdm.bottom, psdm.right, psdm.top)),
                                        abs=1e-9)
    assert res.HALO == pytest.approx(rules.RPM_2 / 2)


def _chain(cell, layout, top, layers) -> list[int]:
    """The segments in the order the li1 joins take them from r0's head to r1's."""
    d = layers(layout, top)
    bodies = sorted((b.bbox() for b in d["poly.res"].each()), key=lambda b: b.left)
    heads = []
    for i, body in enumerate(bodies):
        for end in ("bottom", "top"):
            y = body.bottom - 1 if end == "bottom" else body.top + 1
            heads.append((i, end, db.Box(body.left, y, body.right, y + (1 if end == "top" else -1))))
    links = {}
    for piece in (d["li1"] & d["poly"].sized(_n(rules.RES_SPACE))).merged().each():
        over = [(i, end) for i, end, probe in heads if piece.bbox().overlaps(probe)]
        assert 1 <= len(over) <= 2, f"an li1 piece over {len(over)} heads"
        for h in over:
            assert h not in links, f"head {h} under two li1 pieces"
            links[h] = [o for o in over if o != h]
    ends = [h for h, others in links.items() if not others]
    assert len(ends) == 2, f"{len(ends)} heads alone; a series chain has two"

    def at(port):
        box = cell.port_box(port)
        probe = db.Box(_n(box.x0), _n(box.y0), _n(box.x1), _n(box.y1))
        return [(i, end) for i, end, b in heads if probe.overlaps(b)]

    (start,), (finish,) = at("r0"), at("r1")
    assert {start, finish} == set(ends)
    order, head = [], start
    while True:
        i, end = head
        order.append(i)
        head = (i, "top" if end == "bottom" else "bottom")
        if head == finish:
            return order
        (head,) = links[head]


@pytest.mark.parametrize("segments", [1, 2, 3, 4, 7])
def test_segments_in_series(segments, read_back, layers):
    cell = res.standalone(new_layout(), "dut", ResSize("res_high_po", 0.35, 2.0, segments))
    layout, top = read_back(cell)
    assert _chain(cell, layout, top, layers) == list(range(segments))


def test_ports_on_met1(read_back, layers):
    cell = res.standalone(new_layout(), "dut", ResSize("res_xhigh_po", 0.35, 10.0, 4))
    assert res.PORTS == ["r0", "r1", "b"] and set(cell.ports) == set(res.PORTS)
    layout, top = read_back(cell)
    d = layers(layout, top)
    for name in res.PORTS:
        box = cell.port_box(name)
        assert box.layer == "met1"
        assert (db.Region(db.Box(_n(box.x0), _n(box.y0), _n(box.x1), _n(box.y1))) - d["met1"]).is_empty()
    b = cell.port_box("b")
    assert not (d["tap"] & db.Region(db.Box(_n(b.x0), _n(b.y0), _n(b.x1), _n(b.y1)))).is_empty()


# Each limit: just past it refused (the message names the value), at it accepted.
REFUSED = [
    (ResSize("res_high_po", 0.345, 10.0, 1), "W = 0.345"),      # under Magic's xhrpoly width
    (ResSize("res_high_po", 0.355, 10.0, 1), "W = 0.355"),      # between the kit's widths
    (ResSize("res_xhigh_po", 5.735, 10.0, 1), "W = 5.735"),     # past the widest
    (ResSize("res_high_po", 0.35, 0.505, 1), "L = 0.505"),      # body under 0.35 after the heads
    (ResSize("res_high_po", 0.35, 10.0025, 1), "L = 10.0025"),  # x.1b
    (ResSize("res_high_po", 0.35, 10.0, 0), "count 0"),
    (ResSize("res_high_po", 0.35, 10.0, 1.5), "count 1.5"),
    (ResSize("res_high_po", 0.35, 10.0, True), "count True"),
    (ResSize("res_generic_po", 0.35, 10.0, 1), "'res_generic_po'"),
    (ResSize("res_high_po", "0.35", 10.0, 1), "'0.35'"),
]
ACCEPTED = [ResSize("res_high_po", w, 0.51, 1) for w in rules.RES_WIDTHS] + [ResSize("res_xhigh_po", 0.35, 0.51, 1)]


@pytest.mark.parametrize("size, value", REFUSED)
def test_check_refuses(size, value):
    with pytest.raises(LayoutError, match=re.escape(value)):
        size.check()


@pytest.mark.parametrize("size, value", REFUSED)
def test_refused_leaves_no_cell(size, value):
    layout = new_layout()
    for fn in (res.draw, res.standalone):
        with pytest.raises(LayoutError, match=re.escape(value)):
            fn(layout, "dut", size)
    assert layout.cells() == 0
    with pytest.raises(LayoutError, match=re.escape(value)):
        res.subckt("dut", size)


@pytest.mark.parametrize("size", ACCEPTED)
def test_limits_accepted(size):
    size.check()
    assert set(res.standalone(new_layout(), "dut", size).ports) == set(res.PORTS)


def test_least_length():
    assert ResSize("res_high_po", 0.35, 1.0, 1).l_min == pytest.approx(0.51)


def test_urpm_missing_refused(tmp_path, monkeypatch):
    lyp = tmp_path / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    lyp.parent.mkdir(parents=True)
    lyp.write_text("<layer-properties><properties><name>rpm.drawing - 86/20</name>"
                   "<source>86/20@1</source></properties></layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="no urpm"):
        res._urpm()


# ------------------------------------------------------------ netlist

@pytest.mark.parametrize("size", [ResSize("res_high_po", 0.35, 10.0, 4), ResSize("res_xhigh_po", 1.41, 0.69, 1),
                                  ResSize("res_high_po", 0.69, 1.41, 3)])
def test_subckt_in_series(size):
    text = res.subckt("rr", size)
    assert text.startswith("* rr: ") and "Rendered by" in text.splitlines()[0]
    assert re.search(r"^\.subckt rr r0 r1 b\s*$", text, re.M)
    assert re.search(r"^\.ends rr\s*$", text, re.M)
    devices = [line.split() for line in text.splitlines() if line[:1].upper() == "X"]
    assert len(devices) == size.segments
    chain = ["r0"]
    for name, a, b, sub, model, *params in devices:
        assert a == chain[-1], "each device starts where the one before ends"
        chain.append(b)
        assert sub == "b" and model == f"sky130_fd_pr__{size.model}"
        values = dict(p.upper().split("=") for p in params)
        assert float(values["W"]) == size.w and float(values["L"]) == size.l_segment
        assert values.get("MULT", "1") == "1" and "M" not in values
    assert chain[-1] == "r1" and len(set(chain)) == len(chain)


# ------------------------------------------------------------ the kit's values

def test_rule_values_are_the_decks(kit_text):
    tech = kit_text("libs.tech/magic/sky130A.tech")
    deck = kit_text("libs.tech/klayout/drc/sky130A_mr.drc")
    assert int(re.search(r"width xhrpoly (\d+)", tech)[1]) / 1000 == rules.RES_W_MIN
    assert int(re.search(r"width uhrpoly (\d+)", tech)[1]) / 1000 == rules.RES_W_MIN
    assert int(re.search(r"extend\s+xpc/a xhrpoly,uhrpoly (\d+)", tech)[1]) / 1000 == rules.RES_HEAD
    assert int(re.search(r"spacing xhrpoly,uhrpoly,xpc xhrpoly,uhrpoly,xpc (\d+)", tech)[1]) / 1000 == rules.RES_SPACE
    assert int(re.search(r"spacing xhrpoly,uhrpoly,xpc alldiff (\d+)", tech)[1]) / 1000 == rules.POLY_9
    assert int(re.search(r"layer RPM\s+bloat-all xhrpoly xpc\s+grow (\d+)", tech)[1]) / 1000 == rules.RPM_3
    assert int(re.search(r"layer URPM\s+bloat-all uhrpoly xpc\s+grow (\d+)", tech)[1]) / 1000 == rules.RPM_3
    assert int(re.search(r"layer NPC xpc,xhrpoly,uhrpoly\s+#[^\n]*\n\s+grow (\d+)", tech)[1]) / 1000 == rules.NPC_RES
    assert int(re.search(r"or\s+xhrpoly,uhrpoly,xpc\s+grow\s+(\d+)", tech)[1]) / 1000 == rules.PSD_RES
    assert int(re.search(r"templayer xpolyterm[^\n]*\n(?:[^\n]*\n){3}\s*grow (\d+)", tech)[1]) / 1000 \
        == rules.XPC_INTO_BODY
    slots = re.search(r"slots 80 (\d+) (\d+) 80 (\d+) 350", tech)
    assert (int(slots[1]), int(slots[2]), int(slots[3])) == (
        _n(rules.LICON_1B), _n(rules.LICON_RES_SPACE), _n(rules.LICON_1C))
    # Magic extracts l = body + 0.16: the body less a head's 0.08 at each end, so L is the poly.res length.
    assert re.search(r"sky130_fd_pr__res_high_po_0p35 xhrpoly \\\s+xpc [^\n]* l=l\+0\.16", tech)
    assert 2 * rules.XPC_INTO_BODY == pytest.approx(0.16)
    assert float(re.search(r"rpm\.width\(([\d.]+)", deck)[1]) == rules.RPM_1A
    assert float(re.search(r"rpm\.space\(([\d.]+)", deck)[1]) == rules.RPM_2
    assert float(re.search(r"urpm\.width\(([\d.]+)", deck)[1]) == rules.RPM_1A
    assert float(re.search(r"urpm\.space\(([\d.]+)", deck)[1]) == rules.RPM_2


def test_widths_and_lmin_are_the_generators(kit_text):
    tcl = kit_text("libs.tech/magic/sky130A.tcl")
    for model in res.MODELS:
        widths, lmins = [], set()
        for tag in ("0p35", "0p69", "1p41", "2p85", "5p73"):
            block = re.search(rf"proc sky130::sky130_fd_pr__{model}_{tag}_defaults \{{\}} \{{(.*?)\n\}}", tcl, re.S)[1]
            widths.append(float(re.search(r"\bwmin ([\d.]+)", block)[1]))
            lmins.add(float(re.search(r"\blmin ([\d.]+)", block)[1]))
        assert tuple(widths) == rules.RES_WIDTHS
        assert lmins == {rules.RES_L_MIN}


def test_body_res_by_hand(kit_text):
    nom = kit_text("libs.tech/combined/continuous/parameters_res_nom.spice")
    models = kit_text("libs.tech/combined/continuous/models_resistors.spice")
    rsh = float(re.search(r"^\.param sw_sky130_fd_pr__res_high_po_rs = \{([\d.]+)\+corner_factor", nom, re.M)[1])
    tc1 = float(re.search(r"^\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", models, re.M)[1])
    tc2 = float(re.search(r"^\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", models, re.M)[1])
    assert rsh == 325.0
    factor = 1 + tc1 * (27 - 30) + tc2 * (27 - 30) ** 2     # rbody_model's tnom = 30
    # W and L enter apart: 1.41 x 0.69 and 0.69 x 1.41 differ by (1.41 / 0.69)^2.
    a = res.body_res(ResSize("res_high_po", 1.41, 0.69, 3))
    b = res.body_res(ResSize("res_high_po", 0.69, 1.41, 3))
    assert a == pytest.approx(3 * rsh * 0.69 / 1.41 * factor, rel=1e-12)
    assert b == pytest.approx(3 * rsh * 1.41 / 0.69 * factor, rel=1e-12)
    assert res.body_res(ResSize("res_high_po", 0.35, 10.0, 4)) == pytest.approx(37086.0, rel=1e-4)
