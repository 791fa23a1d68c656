import pytest

from osslinkcells.cells import dff
from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize

METALS = ["li1", "met1", "met2", "met3", "met4"]
DEVICES = 22   # 7 inverters (2 clock, 2 per latch, 1 output) and 4 transmission gates, two devices each


def _sizes(nw, nl, pw, pl, fingers=1):
    return {"n": MosSize("nfet_01v8_lvt", nw, nl, fingers), "p": MosSize("pfet_01v8_lvt", pw, pl, fingers)}


# Unequal n and p and their swap, L apart from W: a mix-up fails one
SIZES = {
    "unequal": _sizes(0.5, 0.4, 0.84, 0.4),
    "swapped": _sizes(0.84, 0.4, 0.5, 0.4),
}


@pytest.fixture(params=["design", *SIZES])
def sizes(request, design_sizes):
    return design_sizes["dff"] if request.param == "design" else SIZES[request.param]


def test_gates_at_their_sizes(sizes, read_back, region, gates_of):
    layout, top = read_back(dff.draw(new_layout(), sizes))
    gates = [(kind, w, l) for kind, _, w, l in gates_of(layout, top)]
    assert len(gates) == DEVICES
    for kind in ("n", "p"):
        drawn = [(w, l) for k, w, l in gates if k == kind]
        assert len(drawn) == DEVICES // 2, f"{kind}fets drawn: {drawn}"
        for w, l in drawn:
            assert w == pytest.approx(sizes[kind].w, abs=1e-9)
            assert l == pytest.approx(sizes[kind].l, abs=1e-9)
    # One diffusion per device: no two devices share a strip.
    assert region(layout, top, "diff.drawing").count() == DEVICES


def test_ports_on_metal_and_labelled(ports_labelled):
    ports_labelled(dff.draw(new_layout(), SIZES["unequal"]), dff.PORTS, METALS)


def test_refuses_a_second_finger():
    with pytest.raises(LayoutError, match="2 fingers"):
        dff.draw(new_layout(), _sizes(0.42, 0.35, 0.42, 0.35, fingers=2))


def test_refuses_unequal_lengths():
    # One 5 nm step apart already breaks the straight edge lines; both orders.
    with pytest.raises(LayoutError, match="equal n and p gate lengths"):
        dff.draw(new_layout(), _sizes(0.42, 0.355, 0.42, 0.35))
    with pytest.raises(LayoutError, match="equal n and p gate lengths"):
        dff.draw(new_layout(), _sizes(0.42, 0.35, 0.42, 0.355))


# The template.

KINDS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}


def _parse(subckt, text):
    """(ports, devices) of the dff subckt: a device is (name, kind 'n'/'p', d, g, s, b, W, L, mult, m)."""
    ports, devices = subckt(text, "dff")
    return ports, [(name, KINDS[v["model"]], v["d"], v["g"], v["s"], v["b"], v["W"], v["L"], v["mult"], v["m"])
                   for name, v in devices.items()]


def test_template_ports_devices_and_sizes(sizes, subckt):
    ports, devices = _parse(subckt, render.render("dff", {"dff": sizes}))
    assert ports == dff.PORTS
    assert len(devices) == DEVICES
    for name, kind, d, g, s, b, w, l, mult, m in devices:
        fingers = sizes[kind].fingers
        assert (w, l, mult, m) == (pytest.approx(sizes[kind].w), pytest.approx(sizes[kind].l), fingers, fingers), name
        assert b == {"n": "vss", "p": "vdd"}[kind], f"{name}: body on {b}"
    assert sum(1 for dev in devices if dev[1] == "n") == DEVICES // 2
    # Transmission gates: an nfet and a pfet off the rails, on opposite phases
    gates = {}
    for name, kind, d, g, s, *_ in devices:
        if {d, s} & {"vdd", "vss"}:
            continue
        gates.setdefault(frozenset((d, s)), {})[kind] = g
    assert len(gates) == 4
    for ends, pair in gates.items():
        assert set(pair) == {"n", "p"} and {pair["n"], pair["p"]} == {"clkb", "clkp"}, f"gate {set(ends)}: {pair}"


# Switch-level model: a net takes what conducting devices join it to (both
# values: unknown) or keeps its charge; each device adds one step of delay.

UNKNOWN = None


def _settle(devices, forced, values, limit=100):
    values = {**values, **forced}
    for _ in range(limit):
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net

        feeds = []   # (net, value): a conducting device from a rail or an input; those nets are not merged
        for _, kind, d, g, s, *_ in devices:
            for net in (d, s):
                if net not in forced:
                    find(net)
            if values.get(g) != (1 if kind == "n" else 0):
                continue
            if d in forced and s not in forced:
                feeds.append((s, forced[d]))
            elif s in forced and d not in forced:
                feeds.append((d, forced[s]))
            elif d not in forced and s not in forced:
                parent[find(d)] = find(s)
        driven = {}
        for net, value in feeds:
            driven.setdefault(find(net), set()).add(value)
        new = dict(values)
        for root in {find(net) for net in parent}:
            members = [net for net in parent if find(net) == root]
            held = {values.get(net) for net in members}
            drive = driven.get(root, set())
            value = drive.pop() if len(drive) == 1 else (UNKNOWN if drive else
                                                        (held.pop() if len(held) == 1 else UNKNOWN))
            for net in members:
                new[net] = value
        if new == values:
            return values
        values = new
    raise AssertionError(f"the model did not settle in {limit} steps")


def _q_trace(devices, sequence):
    """q after each (clk, d) of sequence, from every net unknown."""
    values = {}
    trace = []
    for clk, d in sequence:
        values = _settle(devices, {"vdd": 1, "vss": 0, "clk": clk, "d": d}, values)
        trace.append(values.get("q"))
    return trace


# (clk, d): load 1 at a fall; d to 0 while clk is low; clk rises (q holds 1);
# falls (q = 0); d to 1 while clk is high (q holds 0); falls (q = 1); d to 0 and
# clk rises (q holds 1).
SEQUENCE = [(1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0)]
EXPECTED = [UNKNOWN, 1, 1, 1, 0, 0, 0, 1, 1, 1]


def test_takes_d_at_the_fall_only(sizes, subckt):
    _, devices = _parse(subckt, render.render("dff", {"dff": sizes}))
    assert _q_trace(devices, SEQUENCE) == EXPECTED


def test_model_sees_swapped_phases(design_sizes, subckt):
    _, devices = _parse(subckt, render.render("dff", {"dff": design_sizes["dff"]}))
    swap = {"clkb": "clkp", "clkp": "clkb"}
    swapped = [(name, kind, d, swap.get(g, g) if not {d, s} & {"vdd", "vss"} else g, s, *rest)
               for name, kind, d, g, s, *rest in devices]
    trace = _q_trace(swapped, SEQUENCE)
    assert trace != EXPECTED
    # A rising-edge flip-flop: q = 0 right after the rise that follows d = 0.
    assert trace[3] == 0
