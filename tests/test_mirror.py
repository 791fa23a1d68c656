import klayout.db as db
import pytest

from osslinkcells.composites import mirror
from osslinkcells.composites.mirror import MirrorSize
from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.tech import layer

DBU = 0.001
CONDUCTORS = ("diff", "poly", "licon1", "li1", "mcon", "met1")


def read_fingers(cell, read_back):
    """Each gate left to right as (gate net, left net, right net, W, L), nets by port name (None: no port).

    Traced on the flattened read-back GDS, diffusion cut by the gates, up to met1."""
    layout, top = read_back(cell)
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lay = {name: l2n.make_layer(layout.layer(*layer(name)), name) for name in CONDUCTORS}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for region in (*lay.values(), sd):
        l2n.connect(region)
    for a, b in (("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1")):
        l2n.connect(lay[a], lay[b])
    l2n.connect(sd, lay["licon1"])
    l2n.extract_netlist()

    def net(region, x, y):
        found = l2n.probe_net(region, db.DPoint(x, y))
        return found.cluster_id if found else None

    names = {}
    for port, boxes in cell.ports.items():
        names[net(lay["met1"], boxes[0].cx, boxes[0].cy)] = port
    assert len(names) == len(cell.ports), f"two ports on one net: {cell.ports}"
    found = []
    for gate in sorted((lay["poly"] & lay["diff"]).each(), key=lambda p: p.bbox().left):
        box = gate.bbox()
        y = box.center().y * DBU
        found.append((names.get(net(lay["poly"], box.center().x * DBU, y)),
                      names.get(net(sd, box.left * DBU - 0.01, y)), names.get(net(sd, box.right * DBU + 0.01, y)),
                      round(box.height() * DBU, 6), round(box.width() * DBU, 6)))
    return found


def letters(fingers, code):
    """The pattern of read-back fingers: code maps (gate net, drain net) to a letter, d a dummy (all on s)."""
    out = []
    for gate, left, right, _, _ in fingers:
        if gate == left == right == "s":
            out.append("d")
            continue
        assert (left == "s") != (right == "s"), f"a unit finger must have s on one side: {left} {right}"
        out.append(code[gate, right if left == "s" else left])
    return "".join(out)


MIRROR_CODE = {("in", "in"): "R", ("in", "out"): "O"}
# A ratio of each sign: few ref among many out, few out among many ref.
SIZES = [MirrorSize("nfet_01v8_lvt", 0.42, 2.0, 2, 4), MirrorSize("pfet_01v8_lvt", 0.42, 2.0, 1, 3),
         MirrorSize("pfet_01v8_lvt", 0.5, 0.35, 3, 1), MirrorSize("nfet_01v8_lvt", 1.0, 0.5, 1, 1)]


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s.model[:4]}_{s.ref_units}to{s.out_units}")
def test_units_and_ratio_read_back(size, read_back):
    cell = mirror.standalone(new_layout(), "dut", size)
    fingers = read_fingers(cell, read_back)
    drawn = letters(fingers, MIRROR_CODE)
    assert drawn == cell.pattern == mirror.pattern(size)
    assert drawn.count("R") == 2 * size.ref_units and drawn.count("O") == 2 * size.out_units
    assert drawn[0] == drawn[-1] == "d" and drawn.count("d") == 2
    assert drawn.count("O") / drawn.count("R") == pytest.approx(size.out_units / size.ref_units)
    assert all((w, l) == (size.w, size.l) for *_, w, l in fingers)
    assert list(cell.ports) == mirror.ports(size)
    assert all(boxes[0].layer.split(".")[0] == "met1" for boxes in cell.ports.values())
    [decl] = cell.rings
    assert decl.kind == {"nfet_01v8_lvt": "p", "pfet_01v8_lvt": "n"}[size.model]


@pytest.mark.parametrize("ref, out, units", [(2, 4, "OROORO"), (1, 3, "OROO"), (3, 1, "RORR"), (4, 2, "RORROR"),
                                             (2, 2, "ORRO"), (1, 1, "RO")])
def test_units_spread(ref, out, units):
    assert mirror.units(MirrorSize("nfet_01v8_lvt", 0.42, 0.35, ref, out)) == units


def test_spread_symmetric_wherever_it_can_be():
    """Every count of each up to 10; the row reads the same both ways unless both counts are odd."""
    for ref in range(1, 11):
        for out in range(1, 11):
            units = mirror.units(MirrorSize("nfet_01v8_lvt", 0.42, 0.35, ref, out))
            assert (units.count("R"), units.count("O")) == (ref, out)
            if ref % 2 == 0 or out % 2 == 0:
                assert units == units[::-1], (ref, out, units)


REFUSED = [
    (MirrorSize("nfet_01v8_lvt", 0.42, 0.35, 0, 1), "ref_units 0"),
    (MirrorSize("nfet_01v8_lvt", 0.42, 0.35, 1, 0), "out_units 0"),
    (MirrorSize("nfet_01v8_lvt", 0.42, 0.35, 1.5, 1), "ref_units 1.5"),
    (MirrorSize("nfet_01v8_lvt", 0.42, 0.35, 1, True), "out_units True"),
    (MirrorSize("nfet_01v8_lvt", 0.415, 0.35, 1, 1), "0.415"),      # W under 0.42 per finger
    (MirrorSize("pfet_01v8_lvt", 0.42, 0.345, 1, 1), "0.345"),      # L under 0.35
    (MirrorSize("nfet_01v8_lvt", 0.4225, 0.35, 1, 1), "0.4225"),    # x.1b: off the 5 nm grid
    (MirrorSize("nfet_01v8_lvt", 0.42, 0.3525, 1, 1), "0.3525"),
    (MirrorSize("nfet_03v3_nvt", 0.42, 0.5, 1, 1), "nfet_03v3_nvt"),
]


@pytest.mark.parametrize("size, message", REFUSED)
def test_refused(size, message):
    for call in (size.check, lambda: mirror.standalone(new_layout(), "dut", size), lambda: mirror.subckt("dut", size)):
        with pytest.raises(LayoutError, match=message):
            call()


def test_limits_accepted():
    mirror.standalone(new_layout(), "dut", MirrorSize("nfet_01v8_lvt", 0.42, 0.35, 1, 1))


@pytest.mark.parametrize("size", SIZES[:2], ids=["nfet", "pfet"])
def test_subckt(size):
    kind = mirror.kind_of(size)
    body = mirror.PORTS_BY_KIND[kind][-1]
    words = [line.split() for line in mirror.subckt("dut", size).splitlines()]
    assert words[0][:2] == ["*", "dut:"] and "Rendered" in words[0]
    assert words[1] == [".subckt", "dut", "in", "out", "s", body]
    assert words[-1] == [".ends", "dut"]
    devices = words[2:-1]
    assert len(devices) == size.ref_units + size.out_units + 2
    model = f"sky130_fd_pr__{size.model}"
    refs = [d for d in devices if d[0].startswith("XR")]
    outs = [d for d in devices if d[0].startswith("XO")]
    dummies = [d for d in devices if d[0].startswith("XD")]
    assert len(refs) == size.ref_units and len(outs) == size.out_units and len(dummies) == 2
    assert all(d[1:6] == ["in", "in", "s", body, model] and d[9:] == ["mult=2", "m=2"] for d in refs)
    assert all(d[1:6] == ["out", "in", "s", body, model] and d[9:] == ["mult=2", "m=2"] for d in outs)
    assert all(d[1:6] == ["s", "s", "s", body, model] and d[9:] == ["mult=1", "m=1"] for d in dummies)
    assert all(d[6:9] == [f"W={size.w:g}", f"L={size.l:g}", "nf=1"] for d in devices)


def test_halos():
    """The ring's outermost layer, as the MOS cells: psd.1 / 2 for the p ring's psdm, nwell.2a / 2 for the nwell."""
    assert mirror.HALOS == {"nmirror": 0.19, "pmirror": 0.635}
    assert mirror.PORTS_BY_KIND == {"nmirror": ["in", "out", "s", "b"], "pmirror": ["in", "out", "s", "w"]}
