import pytest

from osslinkcells.cells import nor2
from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize

METALS = ["li1", "met1", "met2", "met3", "met4"]


def _sizes(nw, nl, pw, pl, fingers=1):
    return {"n": MosSize("nfet_01v8_lvt", nw, nl, fingers), "p": MosSize("pfet_01v8_lvt", pw, pl, fingers)}


# Unequal n and p and their swap: a mix-up fails one
SIZES = {
    "unequal": _sizes(0.5, 0.4, 1.0, 0.35),
    "swapped": _sizes(1.0, 0.35, 0.5, 0.4),
}


@pytest.fixture(params=["design", *SIZES])
def sizes(request, design_sizes):
    return design_sizes["nor2"] if request.param == "design" else SIZES[request.param]


def test_four_gates_at_their_sizes(sizes, read_back, region, gates_of):
    layout, top = read_back(nor2.draw(new_layout(), sizes))
    gates = [(kind, w, l) for kind, _, w, l in gates_of(layout, top)]
    assert len(gates) == 4
    for kind in ("n", "p"):
        drawn = [(w, l) for k, w, l in gates if k == kind]
        assert len(drawn) == 2, f"{kind}fets drawn: {drawn}"
        for w, l in drawn:
            assert w == pytest.approx(sizes[kind].w, abs=1e-9)
            assert l == pytest.approx(sizes[kind].l, abs=1e-9)
    # The two series pfets share one diffusion, as do the two nfets: one strip per row.
    assert region(layout, top, "diff.drawing").count() == 2


def test_ports_on_metal_and_labelled(ports_labelled):
    ports_labelled(nor2.draw(new_layout(), SIZES["unequal"]), nor2.PORTS, METALS)


def test_refuses_a_second_finger():
    with pytest.raises(LayoutError, match="2 fingers"):
        nor2.draw(new_layout(), _sizes(0.42, 0.35, 0.84, 0.35, fingers=2))


# b gates overlap by 2 L_short - L_long, at least m1.1: 0.56 drawn, 0.565 refused
@pytest.mark.parametrize("nl, pl", [(0.35, 0.56), (0.56, 0.35)])
def test_gate_lengths_at_the_limit_drawn(nl, pl, read_back, gates_of):
    layout, top = read_back(nor2.draw(new_layout(), _sizes(0.42, nl, 0.84, pl)))
    assert len(gates_of(layout, top)) == 4


@pytest.mark.parametrize("nl, pl", [(0.35, 0.565), (0.565, 0.35)])
def test_gate_lengths_past_the_limit_refused(nl, pl):
    with pytest.raises(LayoutError, match="m1.1"):
        nor2.draw(new_layout(), _sizes(0.42, nl, 0.84, pl))


def test_render_ports_and_sizes(sizes, subckt):
    ports, devices = subckt(render.render("nor2", {"nor2": sizes}), "nor2")
    assert ports == nor2.PORTS
    assert len(devices) == 4
    for device in devices.values():
        kind = "n" if "nfet_01v8_lvt" in device["model"] else "p"
        assert device["model"] == f"sky130_fd_pr__{sizes[kind].model}"
        assert (device["W"], device["L"], device["mult"], device["m"]) == \
            pytest.approx((sizes[kind].w, sizes[kind].l, 1, 1))


def test_render_topology(subckt):
    _, devices = subckt(render.render("nor2", {"nor2": SIZES["unequal"]}), "nor2")
    n = [d for d in devices.values() if "nfet" in d["model"]]
    p = [d for d in devices.values() if "pfet" in d["model"]]
    assert len(n) == 2 and len(p) == 2
    # Parallel nfets: each from y to vss, one gated by a, the other by b.
    for d in n:
        assert {d["d"], d["s"]} == {"y", "vss"} and d["b"] == "vss"
    assert sorted(d["g"] for d in n) == ["a", "b"]
    # Series pfets: vdd to one inner net to y, each gated by its own input.
    assert sorted(d["g"] for d in p) == ["a", "b"]
    assert all(d["b"] == "vdd" for d in p)
    ends = [{d["d"], d["s"]} for d in p]
    inner = set.intersection(*ends)
    assert len(inner) == 1
    mid = inner.pop()
    assert mid not in nor2.PORTS
    assert sorted(tuple(sorted(e - {mid})) for e in ends) == [("vdd",), ("y",)]
    # Nothing else touches the inner net.
    assert sum([d["d"], d["g"], d["s"], d["b"]].count(mid) for d in devices.values()) == 2
