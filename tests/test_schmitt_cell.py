import klayout.db as db
import pytest

from osslinkcells.cells import schmitt
from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize

METALS = ["li1", "met1", "met2", "met3", "met4"]
KEYS = ("n1", "n2", "n3", "p1", "p2", "p3")
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def _sizes(n12, n3, p12, p3, l1=None, l2=None, lp1=None, lp2=None):
    """A set of sizes: n12 and p12 are (W, L) of both stack devices, with each stack's L overridable."""
    return {
        "n1": MosSize(NFET, n12[0], l1 or n12[1]), "n2": MosSize(NFET, n12[0], l2 or n12[1]),
        "n3": MosSize(NFET, *n3),
        "p1": MosSize(PFET, p12[0], lp1 or p12[1]), "p2": MosSize(PFET, p12[0], lp2 or p12[1]),
        "p3": MosSize(PFET, *p3),
    }


# Every device its own W and L, feedback devices swapped: a mix-up fails
SIZES = {
    "unequal": _sizes((0.84, 1.2), (0.6, 0.45), (1.2, 0.84), (0.45, 0.6), l2=1.0, lp2=0.9),
    "swapped": _sizes((1.2, 0.84), (0.45, 0.6), (0.84, 1.2), (0.6, 0.45), l2=0.9, lp2=1.0),
}


@pytest.fixture(params=["design", *SIZES])
def sizes(request, design_sizes):
    return design_sizes["schmitt"] if request.param == "design" else SIZES[request.param]


def test_six_gates_at_their_sizes_in_order(sizes, read_back, gates_of):
    layout, top = read_back(schmitt.draw(new_layout(), sizes))
    gates = gates_of(layout, top)
    assert len(gates) == 6
    # Left to right: MN1 MN2 MN3 in the nfet row, MP3 MP1 MP2 in the pfet row.
    order = {"n": ("n1", "n2", "n3"), "p": ("p3", "p1", "p2")}
    for kind, keys in order.items():
        row = sorted((x, w, l) for k, x, w, l in gates if k == kind)
        assert len(row) == 3, f"{kind}fets drawn: {row}"
        for (_, w, l), key in zip(row, keys):
            assert (w, l) == pytest.approx((sizes[key].w, sizes[key].l), abs=1e-9), key


def test_each_stack_on_one_strip(read_back, region):
    """Four diffusion strips: one per input stack, holding its two gates, and one per feedback device."""
    layout, top = read_back(schmitt.draw(new_layout(), SIZES["unequal"]))
    diff = region(layout, top, "diff.drawing")
    gates = region(layout, top, "poly.drawing") & diff
    strips = list(diff.each())
    assert len(strips) == 4
    held = sorted(gates.interacting(db.Region(strip)).count() for strip in strips)
    assert held == [1, 1, 2, 2]


def test_ports_on_metal_and_labelled(kit_pairs, region, port_on_metal):
    cell = schmitt.draw(new_layout(), SIZES["unequal"])
    assert set(cell.ports) == set(schmitt.PORTS)
    cell.label_ports()
    layout, top = cell.layout, cell.cell
    texts = {}
    for metal in METALS:
        index = layout.find_layer(*kit_pairs[f"{metal}.label"])
        if index is None:
            continue
        drawn = region(layout, top, f"{metal}.drawing")
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = metal
                at = shape.text_pos
                spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
                assert (spot - drawn).is_empty(), f"label {shape.text_string} is not on {metal}"
    assert texts == {name: cell.port_box(name).layer.split(".")[0] for name in schmitt.PORTS}
    for name in schmitt.PORTS:
        assert port_on_metal(cell, layout, top, name), f"port {name} is not drawn on {cell.port_box(name).layer}"


# The stack's two devices share a strip: equal widths drawn, 5 nm apart refused, in both orders.
@pytest.mark.parametrize("lower, upper", [("n1", "n2"), ("n2", "n1"), ("p1", "p2"), ("p2", "p1")])
def test_unequal_stack_widths_refused(lower, upper):
    sizes = dict(SIZES["unequal"])
    size = sizes[lower]
    sizes[lower] = MosSize(size.model, round(size.w + 0.005, 6), size.l)
    with pytest.raises(LayoutError, match="same width"):
        schmitt.draw(new_layout(), sizes)


@pytest.mark.parametrize("key", KEYS)
def test_second_finger_refused(key):
    sizes = dict(SIZES["unequal"])
    size = sizes[key]
    sizes[key] = MosSize(size.model, size.w, size.l, 2)
    with pytest.raises(LayoutError, match="2 fingers"):
        schmitt.draw(new_layout(), sizes)


def test_illegal_size_refused():
    sizes = dict(SIZES["unequal"])
    sizes["n3"] = MosSize(NFET, 0.415, 0.5)
    with pytest.raises(LayoutError, match="0.415"):
        schmitt.draw(new_layout(), sizes)


def test_missing_size_refused():
    sizes = dict(SIZES["unequal"])
    del sizes["p3"]
    with pytest.raises(LayoutError, match="p3 missing"):
        schmitt.draw(new_layout(), sizes)


# Drain, gate, source, body of each device (osslinkcells.analysis.schmitt: the cell's topology).
TOPOLOGY = {
    "XMN1": ("xn", "sin", "vss", "vss", "n1"), "XMN2": ("bpsk", "sin", "xn", "vss", "n2"),
    "XMN3": ("vdd", "bpsk", "xn", "vss", "n3"), "XMP1": ("xp", "sin", "vdd", "vdd", "p1"),
    "XMP2": ("bpsk", "sin", "xp", "vdd", "p2"), "XMP3": ("vss", "bpsk", "xp", "vdd", "p3"),
}


def test_render_ports_and_devices(sizes, subckt):
    ports, devices = subckt(render.render("schmitt", {"schmitt": sizes}), "schmitt")
    assert ports == schmitt.PORTS
    assert set(devices) == set(TOPOLOGY)
    for name, (d, g, s, b, key) in TOPOLOGY.items():
        device, size = devices[name], sizes[key]
        assert (device["d"], device["g"], device["s"], device["b"]) == (d, g, s, b), name
        assert device["model"] == f"sky130_fd_pr__{size.model}"
        assert (device["W"], device["L"], device["mult"], device["m"]) == \
            (pytest.approx(size.w), pytest.approx(size.l), size.fingers, size.fingers)


def test_render_missing_size_fails():
    sizes = dict(SIZES["unequal"])
    del sizes["n3"]
    with pytest.raises(Exception, match="n3"):
        render.render("schmitt", {"schmitt": sizes})
