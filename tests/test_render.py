import pytest

from osslinkcells import sizes
from osslinkcells.cells import CELLS
from osslinkcells.layout import new_layout
from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize

PORTS = {"inv": ["in", "out", "vdd", "vss"], "clinv": ["in", "out", "vbias", "vdd", "vss"],
         "nor2": ["a", "b", "y", "vdd", "vss"], "schmitt": ["sin", "bpsk", "vdd", "vss"],
         "dff": ["d", "clk", "q", "vdd", "vss"]}


def _parse(text, cell):
    """(ports, devices) of the one subckt: a device is name -> dict of d, g, s, b, model, W, L, mult, m."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [i for i, words in enumerate(lines) if words[0].lower() == ".subckt"]
    assert len(heads) == 1, f"{cell}: expected one .subckt line"
    head = heads[0]
    assert lines[head][1] == cell
    end = next(i for i, words in enumerate(lines) if words[0].lower() == ".ends")
    devices = {}
    for words in lines[head + 1:end]:
        assert words[0].upper().startswith("X"), f"{cell}: not a subcircuit device: {words}"
        values = dict(word.split("=", 1) for word in words[6:])
        devices[words[0]] = {"d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
                             "W": float(values["W"]), "L": float(values["L"]), "mult": int(values["mult"]),
                             "m": int(values["m"])}
    return lines[head][2:], devices


def _size_of(device, size):
    assert device["model"] == f"sky130_fd_pr__{size.model}"
    assert device["W"] == pytest.approx(size.w, abs=1e-9)
    assert device["L"] == pytest.approx(size.l, abs=1e-9)
    assert device["mult"] == size.fingers and device["m"] == size.fingers
    return True


def test_mos_fingers_are_mult_and_m():
    size = MosSize("nfet_01v8_lvt", 0.42, 4.0, 4)
    assert render.mos("X1", "d", "g", "s", "b", size) == \
        "X1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1 mult=4 m=4"
    assert render.mos("X1", "d", "g", "s", "b", MosSize("pfet_01v8_lvt", 1.0, 0.35)).endswith(" nf=1 mult=1 m=1")


@pytest.fixture(params=["design", "case"])
def cell_sizes(request, case_sizes):
    return sizes.load() if request.param == "design" else case_sizes


@pytest.mark.parametrize("cell", ["inv", "clinv"])
def test_subckt_ports_in_order(cell, cell_sizes):
    ports, _ = _parse(render.render(cell, cell_sizes), cell)
    assert ports == PORTS[cell]


def test_inv_devices(cell_sizes):
    _, devices = _parse(render.render("inv", cell_sizes), "inv")
    n = [d for d in devices.values() if "nfet_01v8_lvt" in d["model"]]
    p = [d for d in devices.values() if "pfet_01v8_lvt" in d["model"]]
    assert len(n) == 1 and len(p) == 1 and len(devices) == 2
    n, p = n[0], p[0]
    _size_of(n, cell_sizes["inv"]["n"])
    _size_of(p, cell_sizes["inv"]["p"])
    assert (n["d"], n["g"], n["s"], n["b"]) == ("out", "in", "vss", "vss")
    assert (p["d"], p["g"], p["s"], p["b"]) == ("out", "in", "vdd", "vdd")


def test_clinv_limiter_in_series(cell_sizes):
    _, devices = _parse(render.render("clinv", cell_sizes), "clinv")
    assert len(devices) == 3
    n = [d for d in devices.values() if "nfet_01v8_lvt" in d["model"]]
    lim = [d for d in devices.values() if "pfet_01v8_lvt" in d["model"] and d["g"] == "vbias"]
    p = [d for d in devices.values() if "pfet_01v8_lvt" in d["model"] and d["g"] == "in"]
    assert len(n) == 1 and len(lim) == 1 and len(p) == 1
    n, lim, p = n[0], lim[0], p[0]
    _size_of(n, cell_sizes["clinv"]["n"])
    _size_of(p, cell_sizes["clinv"]["p"])
    _size_of(lim, cell_sizes["clinv"]["lim"])
    # vdd -> limiter -> inverter pfet -> out: the node between them is internal.
    assert lim["s"] == "vdd" and lim["b"] == "vdd"
    assert lim["d"] == p["s"]
    assert lim["d"] not in PORTS["clinv"]
    assert (p["d"], p["b"]) == ("out", "vdd")
    assert (n["d"], n["g"], n["s"], n["b"]) == ("out", "in", "vss", "vss")
    # Nothing else touches the internal node.
    assert sum(list(d.values()).count(lim["d"]) for d in devices.values()) == 2


def test_case_sizes_tell_devices_apart(case_sizes):
    """The case file gives each device of a cell its own size, so the checks above see a mix-up."""
    for cell in ("inv", "clinv"):
        devices = [v for v in case_sizes[cell].values() if not isinstance(v, float)]
        assert len({(s.w, s.l, s.fingers) for s in devices}) == len(devices)
        assert all(s.w != s.l for s in devices)


@pytest.mark.parametrize("cell", ["inv", "clinv"])
def test_drawn_ports_match_subckt(cell, case_sizes):
    ports, _ = _parse(render.render(cell, case_sizes), cell)
    assert set(CELLS[cell].PORTS) == set(ports)
    drawn = CELLS[cell].draw(new_layout(), case_sizes[cell])
    assert set(drawn.ports) == set(ports)


def test_params_carry_every_size(case_sizes):
    text = render.params(case_sizes)
    assert ".param clinv_lim_w=0.5 clinv_lim_l=1.5 clinv_lim_m=1" in text
    assert ".param inv_p_w=1.26 inv_p_l=0.35 inv_p_m=3" in text
    assert ".param clinv_i_lim_na=250" in text


# The build step: python3 -m osslinkcells.build gds, into a folder of the test's own.
METALS = ["li1", "met1", "met2", "met3", "met4"]


def _texts(layout, cell, kit_pairs):
    """(text, label layer name, x, y in dbu) of every text on a metal label layer, in this cell only."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*kit_pairs[f"{metal}.label"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, f"{metal}.label", shape.text_pos.x, shape.text_pos.y))
    return found


def test_build_gds_labels_every_port(tmp_path, cell_sizes, kit_pairs, region):
    import klayout.db as db
    from osslinkcells import build

    names = list(CELLS)
    written = build.gds(names, cell_sizes, out=tmp_path)
    assert written == [tmp_path / f"{name}.gds" for name in names]
    for name in names:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        tops = layout.top_cells()
        assert [top.name for top in tops] == [name]
        top = tops[0]
        ports = CELLS[name].draw(new_layout(), cell_sizes[name]).ports
        texts = _texts(layout, top, kit_pairs)
        assert sorted(t[0] for t in texts) == sorted(ports), f"{name}: labels {texts}, ports {sorted(ports)}"
        for text, label, x, y in texts:
            metal = ports[text][0].layer.split(".")[0]
            assert label == f"{metal}.label", f"{name}: {text} labelled on {label}, its port is on {metal}"
            # The label sits on its metal, flattened, and on the pin shape of that metal.
            spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            assert not region(layout, top, f"{metal}.drawing").interacting(spot).is_empty(), \
                f"{name}: label {text} is not on {metal}"
            assert not region(layout, top, f"{metal}.pin").interacting(spot).is_empty(), \
                f"{name}: label {text} has no {metal}.pin under it"
        # Only the top cell labels: a label in a child would name a net twice when flattened.
        for child in top.each_child_cell():
            assert _texts(layout, layout.cell(child), kit_pairs) == [], f"{name}: a child cell carries a label"
        assert not region(layout, top, "prBoundary.boundary").is_empty()


def test_build_netlists(tmp_path, cell_sizes):
    from osslinkcells import build

    written = build.netlists(list(CELLS), cell_sizes, out=tmp_path)
    assert written == [tmp_path / f"{name}.spice" for name in CELLS]
    for name in CELLS:
        assert _parse((tmp_path / f"{name}.spice").read_text(), name)[0] == PORTS[name]
    assert (tmp_path / "sizing.spice").read_text() == render.params(cell_sizes)


def test_build_refuses_unknown_cell(capsys):
    from osslinkcells import build

    assert build.main(["gds", "nocell"]) == 2
    assert "nocell" in capsys.readouterr().err
    assert build.main([]) == 2
