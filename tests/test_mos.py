import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import mos
from osslinkcells.primitives.mos import MosSize

MODELS = ["nfet_01v8_lvt", "pfet_01v8_lvt"]


# W and L swapped between the two sizes, so a generator that swaps them fails one.
@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("w, l, fingers", [(0.84, 0.5, 3), (0.5, 0.84, 2)])
def test_drawn_size_read_back(model, w, l, fingers, read_back, fingers_read_back):
    layout, top = read_back(mos.draw(new_layout(), "dut", MosSize(model, w, l, fingers)))
    fingers_read_back(layout, top, w, l, fingers)


def test_ports_on_met1(ports_on_met1):
    ports_on_met1(mos.draw(new_layout(), "dut", MosSize("nfet_01v8_lvt", 0.84, 0.5, 3)))


# Each limit: just past it refused (the message names the value), at it accepted.
REFUSED = [
    (MosSize("nfet_01v8_lvt", 0.415, 0.35, 1), "0.415"),      # W under 0.42 per finger
    (MosSize("pfet_01v8_lvt", 0.415, 0.35, 1), "0.415"),
    (MosSize("nfet_01v8_lvt", 0.42, 0.345, 1), "0.345"),      # L under 0.35
    (MosSize("pfet_01v8_lvt", 0.42, 0.345, 1), "0.345"),
    (MosSize("nfet_01v8_lvt", 0.42, 0.35, 0), "count 0"),     # no finger
    (MosSize("nfet_01v8_lvt", 0.4225, 0.35, 1), "0.4225"),    # x.1b: off the 5 nm grid
    (MosSize("nfet_01v8_lvt", 0.42, 0.3525, 1), "0.3525"),
    (MosSize("nfet_01v8", 0.42, 0.35, 1), "nfet_01v8"),       # not an lvt model of this primitive
]
ACCEPTED = [
    MosSize("nfet_01v8_lvt", 0.42, 0.35, 1),
    MosSize("pfet_01v8_lvt", 0.42, 0.35, 1),
    MosSize("nfet_01v8_lvt", 0.42, 0.35, 2),
]


@pytest.mark.parametrize("size, value", REFUSED)
def test_check_refuses(size, value):
    with pytest.raises(LayoutError) as error:
        size.check()
    assert value in str(error.value)


@pytest.mark.parametrize("size, value", REFUSED)
def test_draw_refuses(size, value):
    layout = new_layout()
    with pytest.raises(LayoutError) as error:
        mos.draw(layout, "dut", size)
    assert value in str(error.value)
    assert layout.cells() == 0, "a refused device must leave no cell behind"


def test_refusals_say_why():
    with pytest.raises(LayoutError, match="lvt models have no bin under 0.42 um"):
        MosSize("nfet_01v8_lvt", 0.415, 0.35, 1).check()
    with pytest.raises(LayoutError, match="finger count"):
        MosSize("nfet_01v8_lvt", 0.42, 0.35, 0).check()
    with pytest.raises(LayoutError, match="grid"):
        MosSize("nfet_01v8_lvt", 0.4225, 0.35, 1).check()
    with pytest.raises(LayoutError, match="unknown MOS model"):
        MosSize("nfet_01v8", 0.42, 0.35, 1).check()


@pytest.mark.parametrize("size", ACCEPTED)
def test_limits_accepted(size):
    size.check()
    cell = mos.draw(new_layout(), "dut", size)
    assert set(cell.ports) == {"g", "s", "d"}


def test_near_must_be_s_or_d():
    with pytest.raises(LayoutError, match="near"):
        mos.draw(new_layout(), "dut", MosSize("nfet_01v8_lvt", 0.42, 0.35, 1), near="g")
