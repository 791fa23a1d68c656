from __future__ import annotations

import klayout.db as db
import pytest

from osslinkcells.checks import centroid
from osslinkcells.composites import cap_array as ca
from osslinkcells.composites.cap_array import ArraySize
from osslinkcells.layout import new_layout, write_gds
from osslinkcells.tech import layer, rules

NM = 1          # database units per nm
EQUAL = ArraySize(2.0, 2.0, (("C1", 2), ("C2", 2)))


def build(tmp_path, size=EQUAL, name="arr"):
    top = ca.top_cell(new_layout(), name, size)
    return write_gds(top, tmp_path / f"{name}.gds"), top


def capm_box(top, r: int, c: int, size: ArraySize = EQUAL) -> db.Box:
    """The capm of grid cell (r, c) in database units, from the drawn pitch."""
    px, py = top.pitch
    x0 = round((c * px + rules.CAPM_3) * 1000)
    y0 = round((r * py + rules.CAPM_3) * 1000)
    return db.Box(x0, y0, x0 + round(size.unit_w * 1000), y0 + round(size.unit_l * 1000))


def unit_of(top, name: str) -> tuple[int, int]:
    return next((r, c) for r, row in enumerate(top.grid) for c, v in enumerate(row) if v == name)


def edit(gds, change):
    """Flatten the GDS's top cell and let change(layout, cell) edit it."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    cell.flatten(True)
    change(layout, cell)
    layout.write(str(gds))


def move_capm(gds, box: db.Box, dx: int, dy: int = 0):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer("capm")))
        hits = [s for s in shapes.each() if s.bbox() == box]
        assert len(hits) == 1, f"no capm at {box}"
        shapes.erase(hits[0])
        shapes.insert(box.moved(dx, dy))
    edit(gds, change)


def add_label(gds, text: str, box: db.Box | None = None, on: str = "met4"):
    """A text on met4 (over a new met4 box when one is given), in the top cell."""
    def change(layout, cell):
        at = box
        if box is not None:
            cell.shapes(layout.layer(*layer(on))).insert(box)
        else:
            at = db.Box(cell.bbox().left, cell.bbox().bottom, cell.bbox().left, cell.bbox().bottom)
        cell.shapes(layout.layer(*layer(f"{on}.label"))).insert(db.Text(text, db.Trans(at.center())))
    edit(gds, change)


def test_centred_arrays_pass(tmp_path, capsys):
    for size in (ArraySize(2.0, 2.0, (("C1", 5), ("C2", 5))), ArraySize(2.0, 2.0, (("C1", 5), ("C2", 2)))):
        gds, _ = build(tmp_path, size)
        assert centroid.check(gds, ["c1", "c2"]) == []
        assert centroid.main([str(gds), "c1", "c2"]) == 0
        out = capsys.readouterr().out
        assert out.startswith("centroid check: PASS ")
        counts = dict(size.counts)
        assert f"c1 ({counts['C1']} units)" in out and f"c2 ({counts['C2']} units)" in out


def test_units_found_by_top_net(tmp_path):
    size = ArraySize(2.0, 2.0, (("C1", 5), ("C2", 2)))
    gds, top = build(tmp_path, size)
    found = centroid.trace(gds, ["c1", "c2"])
    assert {k: len(v) for k, v in found["units"].items()} == {"c1": 5, "c2": 2}
    grid = top.grid
    assert found["dummies"] == sum(v is None for row in grid for v in row)
    assert found["problems"] == []


# Two units each: one capm moved by d moves its capacitor's centroid by d / 2.
@pytest.mark.parametrize("cap, dx, dy, passes", [
    ("C1", 10, 0, True),        # 5 nm apart: at the limit
    ("C1", 20, 0, False),       # 10 nm apart
    ("C2", 10, 0, True),
    ("C2", 20, 0, False),       # C1 centred, C2 off: the other way round
    ("C1", 0, -20, False),      # along y as well
])
def test_off_centre_by_nm(tmp_path, capsys, cap, dx, dy, passes):
    gds, top = build(tmp_path)
    move_capm(gds, capm_box(top, *unit_of(top, cap)), dx * NM, dy * NM)
    problems = centroid.check(gds, ["c1", "c2"])
    assert (problems == []) is passes, problems
    code = centroid.main([str(gds), "c1", "c2"])
    out = capsys.readouterr().out
    if passes:
        assert code == 0 and "5.0 nm" in out
    else:
        assert code == 1
        assert "centroid check: FAIL" in out and "10.0 nm apart (most allowed 5 nm)" in out


def test_capacitor_with_no_units_fails(tmp_path, capsys):
    gds, top = build(tmp_path)
    # A labelled met4 net far from the array reaches no capm.
    add_label(gds, "c3", db.Box(-40000, 0, -39000, 1000))
    assert centroid.main([str(gds), "c1", "c2", "c3"]) == 1
    assert "c3: no units found" in capsys.readouterr().out
    # bot reaches only the dummies, whose top plates are shorted to it: no units either.
    assert any("bot: no units found" in p for p in centroid.check(gds, ["c1", "bot"]))


def test_name_without_label_fails(tmp_path):
    gds, _ = build(tmp_path)
    problems = centroid.check(gds, ["c1", "c9"])
    assert any("no label 'c9'" in p for p in problems)


def test_two_names_on_one_net_fail(tmp_path):
    gds, top = build(tmp_path)
    bus = top.port_box("c1")
    add_label(gds, "alias", db.Box(round(bus.x0 * 1000), round(bus.y0 * 1000), round(bus.x1 * 1000),
                                    round(bus.y0 * 1000) + 300))
    assert any("one net" in p for p in centroid.check(gds, ["c1", "alias"]))


def test_untied_dummy_fails(tmp_path):
    gds, top = build(tmp_path)
    # Remove the via3 landing of the dummy at (0, 0): its top plate floats.
    box = capm_box(top, 0, 0)

    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer("via3")))
        gone = [s for s in shapes.each() if s.bbox().right < box.left and s.bbox().top <= box.top]
        assert gone
        for s in gone:
            shapes.erase(s)
    edit(gds, change)
    problems = centroid.check(gds, ["c1", "c2"])
    assert any("floating top plate" in p for p in problems)


def test_missing_and_garbled_gds_fail(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds"), "c1", "c2"]) == 1
    assert "centroid check: FAIL" in capsys.readouterr().out
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a gds stream at all" * 7)
    assert centroid.main([str(garbled), "c1", "c2"]) == 1
    assert "centroid check: FAIL" in capsys.readouterr().out
    text = tmp_path / "text.gds"
    text.write_text("hello\n")
    assert centroid.check(text, ["c1", "c2"])


def test_two_top_cells_fail(tmp_path):
    layout = new_layout()
    for name in ("a", "b"):
        ca.top_cell(layout, name, EQUAL)
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    assert any("2 top cells" in p for p in centroid.check(gds, ["c1", "c2"]))


@pytest.mark.parametrize("argv", [[], ["x.gds"], ["x.gds", "c1"], ["x.gds", "c1", "c1"]])
def test_bad_usage_exits_2(argv, capsys):
    assert centroid.main(argv) == 2
    assert "usage:" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_worst_pair_in_any_order(order):
    at = {"a": (0.0, 0.0), "b": (0.003, 0.0), "c": (0.0, -0.007)}
    a, b, d = centroid.worst_pair({k: at[k] for k in order})
    assert {a, b} == {"b", "c"} and d == pytest.approx((0.003 ** 2 + 0.007 ** 2) ** 0.5)


def add_shapes(gds, shapes):
    def change(layout, cell):
        for name, box in shapes:
            cell.shapes(layout.layer(*layer(name))).insert(db.Box(*box))
    edit(gds, change)


# A MIM away from the array: plates, one via3 on the capm, and its met4 run out to x = -50 um.
LONE_MIM = [("met3", (-60000, 0, -57720, 2280)), ("capm", (-59860, 140, -57860, 2140)),
            ("via3", (-59000, 1000, -58800, 1200)), ("met4", (-59100, 900, -50000, 1300))]
# Its met4 landing by a via3 on a met3 island of its own: wired on, as a coupling capacitor is.
WIRED_ON = [("via3", (-50500, 1000, -50300, 1200)), ("met3", (-51000, 500, -49800, 1700))]


def test_unlabelled_wired_capacitor_is_left_out(tmp_path, capsys):
    gds, _ = build(tmp_path)
    add_shapes(gds, LONE_MIM + WIRED_ON)
    assert centroid.main([str(gds), "c1", "c2"]) == 0
    assert "left out: unlabelled (1 capm)" in capsys.readouterr().out


def test_unlabelled_unwired_capacitor_fails_as_floating(tmp_path):
    gds, _ = build(tmp_path)
    add_shapes(gds, LONE_MIM)
    problems = centroid.check(gds, ["c1", "c2"])
    assert len(problems) == 1 and "floating top plate" in problems[0] and "(-58.86, 1.14) um" in problems[0]


def test_labels_on_pin_purpose_count(tmp_path):
    gds, top = build(tmp_path)
    # Move the c2 text from met4.label to met4.pin: the check still finds c2's units.
    def change(layout, cell):
        label = cell.shapes(layout.layer(*layer("met4.label")))
        hit = [s for s in label.each() if s.is_text() and s.text.string == "c2"]
        assert len(hit) == 1
        text = hit[0].text
        label.erase(hit[0])
        cell.shapes(layout.layer(*layer("met4.pin"))).insert(text)
    edit(gds, change)
    found = centroid.trace(gds, ["c1", "c2"])
    assert {k: len(v) for k, v in found["units"].items()} == {"c1": 2, "c2": 2}
