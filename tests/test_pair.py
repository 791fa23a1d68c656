import pytest

from osslinkcells.composites import pair
from osslinkcells.composites.pair import PairSize
from osslinkcells.layout import LayoutError, new_layout
from test_mirror import letters, read_fingers

PAIR_CODE = {("g1", "d1"): "A", ("g2", "d2"): "B"}
SIZES = [PairSize("nfet_01v8_lvt", 1.0, 1.0, 2), PairSize("pfet_01v8_lvt", 1.0, 1.0, 2),
         PairSize("nfet_01v8_lvt", 0.42, 0.35, 1), PairSize("pfet_01v8_lvt", 2.0, 0.5, 3)]


def centroid(drawn: str, side: str) -> float:
    places = [i for i, f in enumerate(drawn) if f == side]
    return sum(places) / len(places)


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s.model[:4]}_{s.units}")
def test_units_read_back(size, read_back):
    cell = pair.standalone(new_layout(), "dut", size)
    fingers = read_fingers(cell, read_back)
    drawn = letters(fingers, PAIR_CODE)
    assert drawn == cell.pattern == pair.pattern(size)
    assert drawn.count("A") == drawn.count("B") == 2 * size.units
    assert drawn[0] == drawn[-1] == "d" and drawn.count("d") == 2
    assert all((w, l) == (size.w, size.l) for *_, w, l in fingers)
    # Even counts share one centroid; odd ones are 1/units of a unit (two fingers) apart.
    gap = 0.0 if size.units % 2 == 0 else 2 / size.units
    assert abs(centroid(drawn, "A") - centroid(drawn, "B")) == pytest.approx(gap)
    assert list(cell.ports) == pair.ports(size)
    assert all(boxes[0].layer.split(".")[0] == "met1" for boxes in cell.ports.values())
    [decl] = cell.rings
    assert decl.kind == {"nfet_01v8_lvt": "p", "pfet_01v8_lvt": "n"}[size.model]


@pytest.mark.parametrize("units, pattern", [(1, "AB"), (2, "ABBA"), (3, "ABBAAB"), (4, "ABBAABBA")])
def test_units_pattern(units, pattern):
    size = PairSize("nfet_01v8_lvt", 0.42, 0.35, units)
    assert pair.units(size) == pattern
    assert pair.pattern(size) == "d" + "".join(u * 2 for u in pattern) + "d"


REFUSED = [
    (PairSize("nfet_01v8_lvt", 0.42, 0.35, 0), "units 0"),
    (PairSize("nfet_01v8_lvt", 0.42, 0.35, 2.0), "units 2.0"),
    (PairSize("nfet_01v8_lvt", 0.42, 0.35, False), "units False"),
    (PairSize("pfet_01v8_lvt", 0.415, 0.35, 1), "0.415"),       # W under 0.42 per finger
    (PairSize("nfet_01v8_lvt", 0.42, 0.345, 1), "0.345"),       # L under 0.35
    (PairSize("pfet_01v8_lvt", 1.0025, 1.0, 1), "1.0025"),      # x.1b: off the 5 nm grid
    (PairSize("nfet_01v8", 1.0, 1.0, 1), "nfet_01v8"),
]


@pytest.mark.parametrize("size, message", REFUSED)
def test_refused(size, message):
    for call in (size.check, lambda: pair.standalone(new_layout(), "dut", size), lambda: pair.subckt("dut", size)):
        with pytest.raises(LayoutError, match=message):
            call()


def test_limits_accepted():
    pair.standalone(new_layout(), "dut", PairSize("pfet_01v8_lvt", 0.42, 0.35, 1))


@pytest.mark.parametrize("size", SIZES[:2], ids=["nfet", "pfet"])
def test_subckt(size):
    body = pair.PORTS_BY_KIND[pair.kind_of(size)][-1]
    words = [line.split() for line in pair.subckt("dut", size).splitlines()]
    assert words[0][:2] == ["*", "dut:"] and "Rendered" in words[0]
    assert words[1] == [".subckt", "dut", "d1", "d2", "g1", "g2", "s", body]
    assert words[-1] == [".ends", "dut"]
    devices = words[2:-1]
    assert len(devices) == 2 * size.units + 2
    model = f"sky130_fd_pr__{size.model}"
    for prefix, nets, fingers, count in (("XA", ["d1", "g1", "s"], 2, size.units),
                                         ("XB", ["d2", "g2", "s"], 2, size.units),
                                         ("XD", ["s", "s", "s"], 1, 2)):
        group = [d for d in devices if d[0].startswith(prefix)]
        assert len(group) == count
        assert all(d[1:6] == nets + [body, model] and d[9:] == [f"mult={fingers}", f"m={fingers}"] for d in group)
    assert all(d[6:9] == [f"W={size.w:g}", f"L={size.l:g}", "nf=1"] for d in devices)


def test_halos():
    assert pair.HALOS == {"npair": 0.19, "ppair": 0.635}
    assert pair.PORTS_BY_KIND == {"npair": ["d1", "d2", "g1", "g2", "s", "b"],
                                  "ppair": ["d1", "d2", "g1", "g2", "s", "w"]}
