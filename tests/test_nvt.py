import klayout.db as db
import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import nvt
from osslinkcells.primitives.nvt import NvtSize
from osslinkcells.tech import rules

DBU = 0.001


def _um(value: float) -> int:
    return round(value / DBU)


def _gates(layout, top, region):
    return region(layout, top, "poly.drawing") & region(layout, top, "diff.drawing")


# W and L swapped between the two sizes, so a generator that swaps them fails one.
@pytest.mark.parametrize("w, l, fingers", [(0.84, 0.6, 3), (0.6, 0.84, 2)])
def test_drawn_size_read_back(w, l, fingers, read_back, fingers_read_back):
    layout, top = read_back(nvt.draw(new_layout(), "dut", NvtSize(w, l, fingers)))
    fingers_read_back(layout, top, w, l, fingers)


@pytest.mark.parametrize("size", [NvtSize(0.42, 0.5, 1), NvtSize(2.0, 0.6, 2)])
def test_native_device_layers(size, read_back, region):
    """Magic's nnfet: gates under NSDM, LVTN, HVI and LVID, no PSDM; HVI and HVNTM round the diffusion."""
    layout, top = read_back(nvt.draw(new_layout(), "dut", size))
    gates = _gates(layout, top, region)
    assert not gates.is_empty()
    for marker in ("nsdm.drawing", "lvtn.drawing", "hvi.drawing", "areaid.lvNative"):
        assert (gates - region(layout, top, marker)).is_empty(), f"a gate lies outside {marker}"
    assert (gates & region(layout, top, "psdm.drawing")).is_empty()
    diff = region(layout, top, "diff.drawing")
    hvi = region(layout, top, "hvi.drawing")
    assert (diff.sized(_um(rules.HVDIFFTAP_22)) - hvi).is_empty(), "hvdifftap.22"
    assert (diff.sized(_um(rules.HVNTM_3)) - region(layout, top, "hvntm.drawing")).is_empty(), "hvntm.3"
    assert (region(layout, top, "poly.drawing") - hvi).is_empty(), "hvpoly.14"


def test_ports_on_met1(ports_on_met1):
    ports_on_met1(nvt.draw(new_layout(), "dut", NvtSize(0.84, 0.6, 3)))


# Each limit: just past it refused (the message names the value), at it accepted.
REFUSED = [
    (NvtSize(0.415, 0.5, 1), "W = 0.415"),       # under the bins' wmin
    (NvtSize(0.42, 0.495, 1), "L = 0.495"),      # under the bins' lmin
    (NvtSize(0.42, 0.908, 1), "L = 0.908"),      # lmax is outside every bin
    (NvtSize(101.0, 0.5, 1), "W = 101"),         # wmax likewise
    (NvtSize(0.42, 0.5, 0), "count 0"),          # no finger
    (NvtSize(0.42, 0.5, 1.5), "count 1.5"),
    (NvtSize(0.42, 0.5, True), "count True"),
    (NvtSize(0.4225, 0.5, 1), "W = 0.4225"),     # x.1b: off the 5 nm grid
    (NvtSize(0.42, 0.5025, 1), "L = 0.5025"),
]
ACCEPTED = [NvtSize(0.42, 0.5, 1), NvtSize(0.42, 0.905, 1), NvtSize(100.995, 0.5, 1), NvtSize(0.42, 0.5, 2)]


@pytest.mark.parametrize("size, value", REFUSED)
def test_check_refuses(size, value):
    with pytest.raises(LayoutError) as error:
        size.check()
    assert value in str(error.value)
    assert "nfet_03v3_nvt" in str(error.value)


@pytest.mark.parametrize("size, value", REFUSED)
@pytest.mark.parametrize("what", ["draw", "standalone"])
def test_refused_leaves_no_cell(size, value, what):
    layout = new_layout()
    with pytest.raises(LayoutError, match=value.replace(".", r"\.")):
        getattr(nvt, what)(layout, "dut", size)
    assert layout.cells() == 0


def test_refusals_say_why():
    with pytest.raises(LayoutError, match="wmin"):
        NvtSize(0.415, 0.5).check()
    with pytest.raises(LayoutError, match="lmin"):
        NvtSize(0.42, 0.495).check()
    with pytest.raises(LayoutError, match="lmax"):
        NvtSize(0.42, 0.908).check()
    with pytest.raises(LayoutError, match="grid"):
        NvtSize(0.42, 0.5025).check()
    with pytest.raises(LayoutError, match="finger count"):
        nvt.subckt("x", NvtSize(0.42, 0.5, 0))


@pytest.mark.parametrize("size", ACCEPTED)
def test_limits_accepted(size):
    size.check()


def test_minimum_draws():
    cell = nvt.draw(new_layout(), "dut", NvtSize(rules.NVT_W_MIN, rules.NVT_L_MIN, 1))
    assert set(cell.ports) == {"g", "s", "d"}


# Every L on the grid inside the bins must draw, an odd number of 5 nm steps too.
@pytest.mark.parametrize("l", [0.505, 0.905])
def test_odd_step_length_draws(l):
    nvt.draw(new_layout(), "dut", NvtSize(0.42, l, 2))


def _device_lines(text):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][0].lower() == ".subckt" and lines[-1][0].lower() == ".ends"
    return lines[0], lines[1:-1]


@pytest.mark.parametrize("size", [NvtSize(0.84, 0.6, 3), NvtSize(0.6, 0.84, 2)])
def test_subckt(size):
    text = nvt.subckt("nvt_x", size)
    assert text.startswith("* nvt_x: ") and "Rendered by" in text.splitlines()[0]
    head, devices = _device_lines(text)
    assert head[1] == "nvt_x" and head[2:] == nvt.PORTS == ["d", "g", "s", "b"]
    assert len(devices) == 1
    words = devices[0]
    assert words[0].upper().startswith("X")
    assert words[1:5] == ["d", "g", "s", "b"]
    assert words[5] == "sky130_fd_pr__nfet_03v3_nvt"
    values = dict(word.split("=", 1) for word in words[6:])
    assert float(values["W"]) == pytest.approx(size.w, abs=1e-9)
    assert float(values["L"]) == pytest.approx(size.l, abs=1e-9)
    assert int(values["mult"]) == int(values["m"]) == size.fingers and int(values["nf"]) == 1


@pytest.mark.parametrize("size", [NvtSize(0.42, 0.5, 1), NvtSize(2.0, 0.6, 2)])
def test_standalone_ports_on_metal(size, read_back, region):
    cell = nvt.standalone(new_layout(), "dut", size)
    assert sorted(cell.ports) == sorted(nvt.PORTS)
    layout, top = read_back(cell)
    met1 = region(layout, top, "met1.drawing")
    islands = list(met1.each())
    found = []
    for name in nvt.PORTS:
        box = cell.port_box(name)
        assert box.layer.split(".")[0] == "met1"
        pin = db.Region(db.Box(*(_um(v) for v in (box.x0, box.y0, box.x1, box.y1))))
        assert (pin - met1).is_empty(), f"port {name} is not drawn on met1"
        found.append([i for i, island in enumerate(islands) if not (db.Region(island) & pin).is_empty()])
    assert all(len(f) == 1 for f in found) and len({f[0] for f in found}) == len(found), "two ports share a met1 island"
    # b is the p tap's rail: over p tap, outside HVI by hvdifftap.23 and clear of HVNTM by hvntm.6a.
    b = cell.port_box("b")
    ptap = region(layout, top, "tap.drawing") & region(layout, top, "psdm.drawing")
    assert not (ptap & db.Region(db.Box(*(_um(v) for v in (b.x0, b.y0, b.x1, b.y1))))).is_empty()
    tap = region(layout, top, "tap.drawing")
    assert (tap.sized(_um(rules.HVDIFFTAP_23) - 1) & region(layout, top, "hvi.drawing")).is_empty()
    assert (tap.sized(_um(rules.HVNTM_6A) - 1) & region(layout, top, "hvntm.drawing")).is_empty()


def test_halo_covers_hvi_spacings():
    assert nvt.HALO >= max(rules.HVI_2A, rules.HVI_5)
