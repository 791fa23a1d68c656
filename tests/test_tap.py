import klayout.db as db
import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import tap

DBU = 0.001


@pytest.mark.parametrize("kind, implant, other", [("p", "psdm.drawing", "nsdm.drawing"),
                                                   ("n", "nsdm.drawing", "psdm.drawing")])
def test_strip_layers_and_port(kind, implant, other, read_back, region):
    cell = tap.draw(new_layout(), f"tap_{kind}", kind, 2.0)
    layout, top = read_back(cell)
    for name in ("tap.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing", implant):
        assert not region(layout, top, name).is_empty(), f"{kind} tap has nothing on {name}"
    assert region(layout, top, other).is_empty()
    assert region(layout, top, "diff.drawing").is_empty(), "a tap is drawn on tap, not on diff"
    # Every contact sits inside the tap (licon.7 enclosure is the generator's; here only inside).
    assert (region(layout, top, "licon1.drawing") - region(layout, top, "tap.drawing")).is_empty()
    assert set(cell.ports) == {"b"}
    box = cell.port_box("b")
    assert box.layer.split(".")[0] == "met1"
    pin = db.Region(db.Box(*(round(v / DBU) for v in (box.x0, box.y0, box.x1, box.y1))))
    assert (pin - region(layout, top, "met1.drawing")).is_empty()


def test_shortest_strip():
    """One contact with licon.7 on both ends (0.41 um) is the least; 5 nm less is refused."""
    tap.draw(new_layout(), "t", "p", 0.41)
    with pytest.raises(LayoutError, match="0.405"):
        tap.draw(new_layout(), "t", "p", 0.405)


def test_unknown_kind_refused():
    with pytest.raises(LayoutError, match="'x'"):
        tap.draw(new_layout(), "t", "x", 2.0)
