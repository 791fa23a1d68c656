import json

import klayout.db as db
import pytest

from osslinkcells.checks import rings
from osslinkcells.layout import Cell, new_layout, write_gds
from osslinkcells.primitives import mos_cells, ring
from osslinkcells.primitives.mos import MosSize
from osslinkcells.tech import layer

NFET = MosSize("nfet_01v8_lvt", 0.42, 0.35, 1)
NFET2 = MosSize("nfet_01v8_lvt", 1.0, 0.5, 2)
PFET = MosSize("pfet_01v8_lvt", 0.42, 0.35, 1)
NM = 1000


def build(tmp_path, sizes=(NFET,), name="top"):
    """A top cell with one standalone cell per size, 10 um apart; its GDS, rings file and declarations."""
    layout = new_layout()
    top = Cell(layout, name)
    decls = []
    for k, size in enumerate(sizes):
        cell = mos_cells.standalone(layout, f"{name}_{k}", size)
        top.place(cell, 10.0 * k, 0.0)
        decls += [d.moved(10.0 * k, 0.0) for d in cell.rings]
    gds = write_gds(top, tmp_path / f"{name}.gds")
    return gds, ring.write_rings(tmp_path / f"{name}.rings.json", decls, cell=name), decls


def edit(gds, name, change):
    """Flatten the GDS's top cell and replace the region on one layer with change(region)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.flatten(True)
    shapes = top.shapes(layout.layer(*layer(name)))
    region = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(region)
    layout.write(str(gds))


def box(*um):
    return db.Region(db.Box(*(round(v * NM) for v in um)))


def corner_gap(decl):
    """One grid step (5 nm) of the band cut across at its lower-left corner."""
    o, i = decl.outer, decl.inner
    return box(o[0], i[1], i[0], round(i[1] + 0.005, 6))


def test_closed_rings_pass(tmp_path, capsys):
    gds, path, decls = build(tmp_path, (NFET, PFET, NFET2))
    assert rings.check(gds, path) == []
    assert rings.main([str(gds), str(path)]) == 0
    assert capsys.readouterr().out.strip() == "ring check: PASS 3 rings in 1 layout(s)"


def test_corner_gap_of_one_grid_step_fails(tmp_path, capsys):
    gds, path, [decl] = build(tmp_path)
    edit(gds, "tap", lambda r: r - corner_gap(decl))
    [problem] = rings.check(gds, path)
    assert "open" in problem and "(-0.97, -1.2)-(-0.56, -1.195)" in problem
    assert rings.main([str(gds), str(path)]) == 1
    assert "ring check: FAIL" in capsys.readouterr().out


def test_ring_declared_but_not_drawn_fails(tmp_path):
    gds, path, [decl] = build(tmp_path)
    ring.write_rings(path, [decl, decl.moved(30.0, 0.0, name="elsewhere")], cell="top")
    [problem] = rings.check(gds, path)
    assert "'elsewhere'" in problem and "missing" in problem
    edit(gds, "tap", lambda r: db.Region())
    assert len(rings.check(gds, path)) == 2


@pytest.mark.parametrize("broken", [0, 1])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_only_one_of_two_broken_fails(tmp_path, broken, order):
    gds, path, decls = build(tmp_path, (NFET, NFET2))
    edit(gds, "tap", lambda r: r - corner_gap(decls[broken]))
    ring.write_rings(path, [decls[k] for k in order], cell="top")
    problems = rings.check(gds, path)
    assert len(problems) == 1 and f"'{decls[broken].name}'" in problems[0] and "open" in problems[0]


def test_contacts_missing_along_one_side_fail(tmp_path):
    gds, path, [decl] = build(tmp_path)
    o, i = decl.outer, decl.inner
    edit(gds, "licon1", lambda r: r - box(o[0], i[1], i[0], i[3]))    # the left side, corners kept
    problems = rings.check(gds, path)
    assert len(problems) == 1 and "no contact of its own on its left side" in problems[0]


def _bottom_contacts(gds, decl, xs):
    """Replace the contacts of the bottom side by ones centred at xs (um)."""
    o, i = decl.outer, decl.inner
    cy = round((o[1] + i[1]) / 2, 6)
    cuts = db.Region()
    for x in xs:
        cuts += box(round(x - 0.085, 6), round(cy - 0.085, 6), round(x + 0.085, 6), round(cy + 0.085, 6))
    edit(gds, "licon1", lambda r: (r - box(o[0], o[1], o[2], i[1])) + cuts)


@pytest.mark.parametrize("step, fails", [(rings.MAX_GAP, False), (rings.MAX_GAP + 0.005, True)])
def test_contact_gap_limit(tmp_path, step, fails):
    """Consecutive contacts MAX_GAP apart pass, 5 nm more fail."""
    gds, path, [decl] = build(tmp_path)
    o, i = decl.outer, decl.inner
    a, b = round((o[0] + i[0]) / 2, 6), round((i[2] + o[2]) / 2, 6)     # the corner contacts
    _bottom_contacts(gds, decl, [a, round(a + step, 6), b])
    problems = rings.check(gds, path)
    assert bool(problems) == fails
    if fails:
        assert len(problems) == 1 and "bottom side 2.005 um apart" in problems[0]


@pytest.mark.parametrize("reach, fails", [(rings.MAX_GAP / 2, False), (rings.MAX_GAP / 2 + 0.005, True)])
def test_end_contact_limit(tmp_path, reach, fails):
    """No corner contact: the first contact MAX_GAP / 2 from the band's corner passes, 5 nm more fails."""
    gds, path, [decl] = build(tmp_path)
    o, i = decl.outer, decl.inner
    a, b = round((o[0] + i[0]) / 2, 6), round((i[2] + o[2]) / 2, 6)
    _bottom_contacts(gds, decl, [round(a + reach, 6), round(b - rings.MAX_GAP / 2, 6)])
    problems = rings.check(gds, path)
    assert bool(problems) == fails
    if fails:
        assert len(problems) == 1 and "end contact is 1.005 um" in problems[0]


def test_guarded_outside_the_hole_fails(tmp_path):
    gds, path, [decl] = build(tmp_path)
    # Declared outside: the guarded box 5 nm past the hole's left edge.
    g, i = decl.guarded, decl.inner
    wide = ring.RingDecl(decl.name, decl.kind, decl.outer, decl.inner, decl.guards,
                         (round(i[0] - 0.005, 6), g[1], g[2], g[3]))
    ring.write_rings(path, [wide], cell="top")
    [problem] = rings.check(gds, path)
    assert "not inside its hole" in problem
    # Declared on the hole's edge passes.
    ring.write_rings(path, [ring.RingDecl(decl.name, decl.kind, decl.outer, decl.inner, decl.guards, i)],
                     cell="top")
    assert rings.check(gds, path) == []
    # Drawn outside: the device's diffusion moved out of the ring, the declaration as built.
    ring.write_rings(path, [decl], cell="top")
    edit(gds, "diff", lambda r: r.moved(5 * NM, 0))
    [problem] = rings.check(gds, path)
    assert "no diffusion drawn" in problem
    # Drawn across the ring: a diffusion from the device out through the band.
    edit(gds, "diff", lambda r: r.moved(-5 * NM, 0) + box(g[0], g[1], decl.outer[2] + 1.0, g[1] + 0.2))
    assert any("reaches outside its hole" in p for p in rings.check(gds, path))


@pytest.mark.parametrize("size, layer_name, message", [(NFET, "psdm", "not under psdm"),
                                                       (PFET, "nsdm", "not under nsdm"),
                                                       (PFET, "nwell", "not under nwell")])
def test_band_off_its_implant_fails(tmp_path, size, layer_name, message):
    gds, path, _ = build(tmp_path, (size,))
    edit(gds, layer_name, lambda r: db.Region())
    assert any(message in p for p in rings.check(gds, path))


def test_p_ring_in_nwell_fails(tmp_path):
    gds, path, [decl] = build(tmp_path)
    o = decl.outer
    edit(gds, "nwell", lambda r: box(o[0] - 1, o[1] - 1, o[2] + 1, o[3] + 1))
    assert any("lies in nwell" in p for p in rings.check(gds, path))


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    gds, path, _ = build(tmp_path)
    assert "no GDS file" in rings.check(tmp_path / "none.gds", path)[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n" * 8)
    assert "cannot be read" in rings.check(garbled, path)[0]
    assert rings.main([str(garbled), str(path)]) == 1
    assert "ring check: FAIL" in capsys.readouterr().out


def test_gds_without_the_named_cell_fails(tmp_path):
    gds, path, decls = build(tmp_path)
    ring.write_rings(path, decls, cell="other")
    assert "no cell 'other'" in rings.check(gds, path)[0]


def test_two_top_cells_and_no_cell_named_fails(tmp_path):
    gds, path, decls = build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("second")
    layout.write(str(gds))
    ring.write_rings(path, decls)
    assert "2 top cells and the rings file names none" in rings.check(gds, path)[0]
    ring.write_rings(path, decls, cell="top")
    assert rings.check(gds, path) == []


@pytest.mark.parametrize("text", ["{garbled", json.dumps({"rings": [{"name": "r"}]}), json.dumps([1, 2])])
def test_garbled_rings_file_fails(tmp_path, text, capsys):
    gds, path, _ = build(tmp_path)
    path.write_text(text)
    assert len(rings.check(gds, path)) == 1
    assert rings.main([str(gds), str(path)]) == 1
    assert "ring check: FAIL" in capsys.readouterr().out


def test_missing_or_empty_rings_file_fails(tmp_path):
    gds, path, _ = build(tmp_path)
    assert "cannot read" in rings.check(gds, tmp_path / "none.rings.json")[0]
    ring.write_rings(path, [], cell="top")
    assert "declares no rings" in rings.check(gds, path)[0]


@pytest.mark.parametrize("argv", [[], ["a.gds"], ["a.gds", "a.rings.json", "b.gds"]])
def test_command_line_without_pairs_fails(argv, capsys):
    assert rings.main(argv) == 2
    assert capsys.readouterr().out.startswith("ring check: FAIL")


def test_one_bad_pair_of_two_fails_the_run(tmp_path, capsys):
    good, good_rings, _ = build(tmp_path, name="good")
    bad, bad_rings, [decl] = build(tmp_path, name="bad")
    edit(bad, "tap", lambda r: r - corner_gap(decl))
    for argv in ([good, good_rings, bad, bad_rings], [bad, bad_rings, good, good_rings]):
        assert rings.main([str(a) for a in argv]) == 1
        out = capsys.readouterr().out
        assert out.count("ring check: FAIL") == 2 and "bad.gds" in out and "FAIL in 1 of 2" in out
