from __future__ import annotations

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from osslinkcells import sizes
from osslinkcells.layout import write_gds
from osslinkcells.tech import layers

CASES = Path(__file__).resolve().parent / "cases"
LYP = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")
DBU = 0.001
# Taken before any test points PDK_ROOT elsewhere.
PDK_ROOT = os.environ.get("PDK_ROOT", "")

# One entry of the layer properties: "<name>met1.drawing - 68/20</name>" then "<source>68/20@1</source>".
ENTRY = re.compile(r"<name>\s*(\w+\.\w+) - \d+/\d+\s*</name>\s*<source>\s*(\d+)/(\d+)@\d+\s*</source>")


@pytest.fixture(scope="session")
def kit_text():
    """A file of the kit (a path under sky130A) as text. PDK_ROOT unset fails, never skips."""
    def read(path: str) -> str:
        assert PDK_ROOT, "PDK_ROOT is not set: the tests need the sky130A kit"
        return (Path(PDK_ROOT) / "sky130A" / path).read_text()
    return read


@pytest.fixture(scope="session")
def kit_pairs() -> dict[str, tuple[int, int]]:
    """name.purpose -> (layer, datatype) by a regular expression, apart from tech.layers' reader; PDK_ROOT unset fails."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the tests need the sky130A kit"
    text = (Path(root) / LYP).read_text()
    pairs: dict[str, tuple[int, int]] = {}
    for name, number, datatype in ENTRY.findall(text):
        pairs.setdefault(name, (int(number), int(datatype)))
    assert "met1.drawing" in pairs, "the tests' own parse found no met1.drawing in the kit"
    return pairs


@pytest.fixture
def fresh_layers():
    """The layer map's reader is cached on the lyp path; clear it around tests that change PDK_ROOT."""
    layers._read.cache_clear()
    yield
    layers._read.cache_clear()


@pytest.fixture
def read_back(tmp_path):
    """Write a drawn cell to GDS in tmp_path and read it back: (layout, top cell)."""
    def read(cell):
        path = write_gds(cell, tmp_path / f"{cell.name}.gds")
        layout = db.Layout()
        layout.read(str(path))
        return layout, layout.cell(cell.name)
    return read


@pytest.fixture(scope="session")
def region(kit_pairs):
    """Everything on one kit layer (name.purpose) in a cell and its children, merged."""
    def shapes(layout, top, name):
        index = layout.layer(*kit_pairs[name])
        return db.Region(top.begin_shapes_rec(index)).merged()
    return shapes


@pytest.fixture(scope="session")
def regions(region):
    """name -> region of each kit layer named; a name without a purpose is its drawing."""
    def shapes(layout, top, names) -> dict[str, db.Region]:
        return {name: region(layout, top, name if "." in name else f"{name}.drawing") for name in names}
    return shapes


@pytest.fixture(scope="session")
def gates_of(region):
    """(kind, x, W, L) of each gate, poly over diffusion, in um; a gate inside the nwell is a pfet's."""
    def find(layout, top) -> list[tuple[str, float, float, float]]:
        nwell = region(layout, top, "nwell.drawing")
        found = []
        for gate in (region(layout, top, "poly.drawing") & region(layout, top, "diff.drawing")).each():
            assert gate.is_box()
            box = gate.bbox()
            inside = (db.Region(box) - nwell).is_empty()
            # Diffusion runs along x, the gates across it: W is the height, L the width.
            found.append(("p" if inside else "n", box.left * DBU, box.height() * DBU, box.width() * DBU))
        return found
    return find


@pytest.fixture(scope="session")
def fingers_read_back(region):
    """Assert `fingers` gates of W and L side by side, cutting the diffusion into fingers + 1 regions."""
    def check(layout, top, w: float, l: float, fingers: int) -> None:
        gates = list((region(layout, top, "poly.drawing") & region(layout, top, "diff.drawing")).each())
        assert len(gates) == fingers
        assert all(gate.is_box() for gate in gates)
        boxes = [gate.bbox() for gate in gates]
        # The gates stand side by side along the diffusion: that axis is the one their centres differ on.
        xs = {box.center().x for box in boxes}
        ys = {box.center().y for box in boxes}
        assert (len(xs) == fingers and len(ys) == 1) or (len(ys) == fingers and len(xs) == 1)
        along_x = len(xs) == fingers
        for box in boxes:
            along, across = (box.width(), box.height()) if along_x else (box.height(), box.width())
            assert along * DBU == pytest.approx(l, abs=1e-9)
            assert across * DBU == pytest.approx(w, abs=1e-9)
        rest = region(layout, top, "diff.drawing") - region(layout, top, "poly.drawing")
        assert rest.count() == fingers + 1
    return check


@pytest.fixture(scope="session")
def port_on_metal(region):
    """Whether a port's box lies wholly on the drawing of its metal in a cell's layout."""
    def on(cell, layout, top, name: str) -> bool:
        box = cell.port_box(name)
        pin = db.Region(db.Box(*(round(v / DBU) for v in (box.x0, box.y0, box.x1, box.y1))))
        return (pin - region(layout, top, f"{box.layer.split('.')[0]}.drawing")).is_empty()
    return on


@pytest.fixture
def ports_on_met1(read_back, port_on_metal):
    """Assert that a drawn device has ports g, s and d, each drawn on met1 in its GDS."""
    def check(cell) -> None:
        assert set(cell.ports) == {"g", "s", "d"}
        layout, top = read_back(cell)
        for name in "gsd":
            assert cell.port_box(name).layer.split(".")[0] == "met1"
            assert port_on_metal(cell, layout, top, name), f"port {name} is not drawn on met1"
    return check


@pytest.fixture(scope="session")
def ports_labelled(kit_pairs, port_on_metal):
    """Assert exactly `ports`, each on one of `metals` and labelled once in the top cell by label_ports."""
    def check(cell, ports, metals) -> None:
        assert set(cell.ports) == set(ports)
        cell.label_ports()
        layout, top = cell.layout, cell.cell
        for name in ports:
            layer = cell.port_box(name).layer
            assert layer.split(".")[0] in metals, f"port {name} on {layer}"
            assert port_on_metal(cell, layout, top, name), f"port {name} is not drawn on {layer}"
        texts = {}
        for metal in metals:
            index = layout.find_layer(*kit_pairs[f"{metal}.label"])
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        texts[shape.text_string] = metal
        assert texts == {name: cell.port_box(name).layer.split(".")[0] for name in ports}
    return check


def _subckt(text: str, name: str) -> tuple[list[str], dict[str, dict]]:
    """(ports, devices) of the one subckt `name`: device name (upper case) -> d, g, s, b, model, W, L, mult, m."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [i for i, words in enumerate(lines) if words[0].lower() == ".subckt"]
    assert len(heads) == 1 and lines[heads[0]][1] == name
    end = next(i for i, words in enumerate(lines) if words[0].lower() == ".ends")
    devices = {}
    for words in lines[heads[0] + 1:end]:
        assert words[0].upper().startswith("X"), f"not a subcircuit device: {words}"
        values = dict(word.split("=", 1) for word in words[6:])
        devices[words[0].upper()] = {"d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
                                     "W": float(values["W"]), "L": float(values["L"]), "mult": int(values["mult"]),
                                     "m": int(values["m"])}
    return lines[heads[0]][2:], devices


@pytest.fixture(scope="session")
def subckt():
    """The parse of one rendered subckt: (ports, devices), devices by upper-case name."""
    return _subckt


@pytest.fixture(scope="session")
def design_sizes() -> dict:
    """The committed sizing file, by the library's reader: cell -> sizes."""
    return sizes.load()


@pytest.fixture(scope="session")
def case_sizes() -> dict:
    return sizes.load(CASES / "sizing_unequal.toml")


@pytest.fixture(scope="session")
def table():
    """The committed device fit."""
    from osslinkcells.analysis import fit
    return fit.load()


@pytest.fixture(scope="session")
def corners():
    """The block's corners by name."""
    from osslinkcells.analysis import fit
    return {c["name"]: c for c in fit.corners()}
