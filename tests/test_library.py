from __future__ import annotations

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from osslinkcells.layout import new_layout, write_gds
from osslinkcells.primitives import library

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"


def test_config_lists_the_library_cells():
    config = tomllib.loads(CONFIG.read_text())
    assert config["library"]["cells"] == library.cells()


def test_every_standalone_cell_has_its_row():
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["cell"] for row in config["spec"]}
    standalone = [c for c in library.cells() if not c.startswith("sweep_")]
    assert rows == set(standalone)


def test_fault_is_listed_with_its_check():
    faults = tomllib.loads(CONFIG.read_text())["fault"]
    ring = [f for f in faults if f["name"] == "ring_broken_corner"]
    assert ring and ring[0]["command"] == "make check-rings" and "FAIL" in ring[0]["says"]
    patch = (ROOT / ring[0]["patch"]).read_text()
    assert "deliberate test bug" in patch.splitlines()[0].lower()


@pytest.mark.parametrize("kind", [p.kind for p in library.PRIMS])
def test_sweep_islands_agree_in_both_views(kind, tmp_path):
    prim = next(p for p in library.PRIMS if p.kind == kind)
    top, spice = library.sweep_top(new_layout(), prim, library.PRIMS)
    islands = len(library.PRIMS) * len(library.SIDES) * len(library.FLIPS)
    instances = [line for line in spice.splitlines() if re.match(r"^xi\d+[ab] ", line)]
    assert len(instances) == 2 * islands
    path = write_gds(top, tmp_path / f"sweep_{kind}.gds")
    layout = db.Layout()
    layout.read(str(path))
    placed = sum(1 for _ in layout.top_cell().each_inst())
    assert placed == 2 * islands
    # Every label in the layout is a port of the schematic's sweep subckt.
    header = next(line for line in spice.splitlines() if line.startswith(f".subckt sweep_{kind} "))
    ports = set(header.split()[2:])
    texts = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == ports


def test_neighbour_offset_each_side():
    a, b, gap = (0.0, 0.0, 2.0, 1.0), (0.0, 0.0, 1.0, 1.0), 0.5
    assert library.neighbour_offset(a, b, "right", gap) == (2.5, 0.0)
    assert library.neighbour_offset(a, b, "left", gap) == (-1.5, 0.0)
    assert library.neighbour_offset(a, b, "above", gap) == (0.0, 1.5)
    assert library.neighbour_offset(a, b, "below", gap) == (0.0, -1.5)
    with pytest.raises(ValueError, match="side"):
        library.neighbour_offset(a, b, "behind", gap)


def test_p_taps_share_the_substrate_net():
    assert library.net("b", "i3a") == library.SUBSTRATE
    assert library.net("w", "i3a") == "i3a_w"
