from __future__ import annotations

import re

import pytest

from osslinkcells.layout import LayoutError, new_layout
from osslinkcells.primitives import mim
from osslinkcells.primitives.mim import MimSize
from osslinkcells.tech import rules

DBU = 0.001


def _n(um: float) -> int:
    return round(um / DBU)


def _drawn(read_back, regions, size):
    layout, top = read_back(mim.draw(new_layout(), "dut", size))
    return regions(layout, top, ("met3", "capm", "via3", "met4"))


# W and L swapped between two sizes, so a generator that swaps them fails one.
@pytest.mark.parametrize("w, l", [(2.0, 6.0), (6.0, 2.0), (1.0, 1.0), (4.0, 4.0)])
def test_capm_w_l_read_back(w, l, read_back, regions):
    capm = _drawn(read_back, regions, MimSize(w, l))["capm"]
    assert capm.count() == 1 and next(capm.each()).is_box(), "capm.7: one rectangle"
    box = capm.bbox()
    assert (box.width() * DBU, box.height() * DBU) == (pytest.approx(w, abs=1e-9), pytest.approx(l, abs=1e-9))


@pytest.mark.parametrize("w, l", [(2.0, 6.0), (6.0, 2.0), (1.0, 1.0), (2.5, 1.35)])
def test_via3_in_capm_with_enclosure(w, l, read_back, regions):
    d = _drawn(read_back, regions, MimSize(w, l))
    cuts = [c.bbox() for c in d["via3"].each()]
    assert cuts, "no via3 over the capm"
    for c in cuts:
        assert (c.width(), c.height()) == (_n(rules.VIA3_1), _n(rules.VIA3_1))
    # capm.4: every cut at least 0.14 inside the capm edge
    assert (d["via3"] - d["capm"].sized(-_n(rules.CAPM_4))).is_empty()
    # via3.2: cuts at least 0.2 apart
    assert d["via3"].space_check(_n(rules.VIA3_2)).is_empty()
    # The array fills the capm: one more cut would not fit along either side.
    box = d["capm"].bbox()
    xs = sorted({c.left for c in cuts})
    ys = sorted({c.bottom for c in cuts})
    assert len(xs) * len(ys) == len(cuts)
    pitch = _n(rules.VIA3_1 + rules.VIA3_2)
    room_x = box.width() - 2 * _n(rules.CAPM_4)
    room_y = box.height() - 2 * _n(rules.CAPM_4)
    assert len(xs) == (room_x - _n(rules.VIA3_1)) // pitch + 1
    assert len(ys) == (room_y - _n(rules.VIA3_1)) // pitch + 1


@pytest.mark.parametrize("w, l", [(2.0, 6.0), (6.0, 2.0), (1.0, 1.0)])
def test_plates(w, l, read_back, regions):
    d = _drawn(read_back, regions, MimSize(w, l))
    # m4.3: the met4 top plate covers every cut by 0.065; it stays over the capm
    assert (d["via3"] - d["met4"].sized(-_n(rules.M4_3))).is_empty()
    assert (d["met4"] - d["capm"]).is_empty()
    assert d["met4"].count() == 1
    # m4.1 and m4.4a on the top plate
    assert d["met4"].width_check(_n(rules.M4_1)).is_empty()
    assert d["met4"].area() * DBU * DBU >= 0.24
    # capm.3: the met3 bottom plate encloses the capm by 0.14
    assert (d["capm"] - d["met3"].sized(-_n(rules.CAPM_3))).is_empty()
    assert d["met3"].count() == 1


def test_ports_and_bbox():
    cell = mim.standalone(new_layout(), "dut", MimSize(2.0, 6.0))
    assert mim.PORTS == ["top", "bot"]
    assert set(cell.ports) == set(mim.PORTS)
    assert cell.port_box("top").layer == "met4"
    assert cell.port_box("bot").layer == "met3"
    # The bbox is the bottom plate: capm + capm.3 on each side.
    assert cell.bbox() == pytest.approx((0.0, 0.0, 2.0 + 2 * rules.CAPM_3, 6.0 + 2 * rules.CAPM_3), abs=1e-9)
    assert mim.HALO == rules.CAPM_2B


# Each limit: just past it refused (the message names the value and the rule), at it accepted.
REFUSED = [
    (MimSize(0.995, 2.0), "0.995", "capm.1"),
    (MimSize(2.0, 0.995), "0.995", "capm.1"),
    (MimSize(2.0025, 2.0), "2.0025", "grid"),
    (MimSize(2.0, 2.0025), "2.0025", "grid"),
    (MimSize(30.005, 2.0), "30.005", "wmax"),
    (MimSize(2.0, 30.005), "30.005", "wmax"),
    (MimSize("2", 2.0), "'2'", "number"),
]
ACCEPTED = [MimSize(1.0, 1.0), MimSize(30.0, 1.0), MimSize(1.0, 30.0)]


@pytest.mark.parametrize("size, value, why", REFUSED)
def test_check_refuses(size, value, why):
    with pytest.raises(LayoutError) as error:
        size.check()
    assert value in str(error.value) and why in str(error.value)


@pytest.mark.parametrize("size, value, why", REFUSED)
def test_draw_and_subckt_refuse(size, value, why):
    layout = new_layout()
    with pytest.raises(LayoutError, match=re.escape(value)):
        mim.draw(layout, "dut", size)
    assert layout.cells() == 0, "a refused MIM must leave no cell behind"
    with pytest.raises(LayoutError, match=re.escape(value)):
        mim.subckt("dut", size)


@pytest.mark.parametrize("size", ACCEPTED)
def test_limits_accepted(size):
    size.check()
    assert set(mim.draw(new_layout(), "dut", size).ports) == {"top", "bot"}


# ------------------------------------------------------------ the kit's values

def test_rule_values_are_the_decks(kit_text):
    deck = kit_text("libs.tech/klayout/drc/sky130A_mr.drc")
    magic = kit_text("libs.tech/magic/sky130A.tech")
    assert float(re.search(r"capm\.width\(([\d.]+)", deck)[1]) == rules.CAPM_1
    assert float(re.search(r"capm\.space\(([\d.]+)", deck)[1]) == rules.CAPM_2A
    assert float(re.search(r"m3_bot_plate\.isolated\(([\d.]+)", deck)[1]) == rules.CAPM_2B
    assert float(re.search(r"m3\.enclosing\(capm, ([\d.]+)", deck)[1]) == rules.CAPM_3
    assert float(re.search(r"capm\.enclosing\(via3, ([\d.]+)", deck)[1]) == rules.CAPM_4
    assert float(re.search(r"capm\.separation\(via3, ([\d.]+)", deck)[1]) == rules.CAPM_5
    # Magic's capm.11 in nm, from the capm to met3 not under it.
    assert int(re.search(r"spacing \*metal3 \*mimcap (\d+)", magic)[1]) / 1000 == rules.CAPM_11
    assert rules.CAPM_11 == pytest.approx(rules.CAPM_2B + rules.CAPM_3)


def test_largest_side_is_the_generators(kit_text):
    tcl = kit_text("libs.tech/magic/sky130A.tcl")
    block = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{(.*?)\n\}", tcl, re.S)[1]
    assert float(re.search(r"\bwmax ([\d.]+)", block)[1]) == rules.MIM_SIDE_MAX
    assert float(re.search(r"\blmax ([\d.]+)", block)[1]) == rules.MIM_SIDE_MAX


# ------------------------------------------------------------ netlist and model

@pytest.mark.parametrize("w, l", [(2.0, 6.0), (6.0, 2.0)])
def test_subckt_top_plate_first(w, l):
    text = mim.subckt("mim_unit", MimSize(w, l))
    assert text.startswith("* mim_unit: ") and "Rendered by" in text.splitlines()[0]
    assert re.search(r"^\.subckt mim_unit top bot\s*$", text, re.M)
    assert re.search(r"^\.ends mim_unit\s*$", text, re.M)
    devices = [line.split() for line in text.splitlines() if line[:1].upper() == "X"]
    assert len(devices) == 1
    name, first, second, model, *params = devices[0]
    assert (first, second, model) == ("top", "bot", "sky130_fd_pr__cap_mim_m3_1")
    values = dict(p.upper().split("=") for p in params)
    assert float(values["W"]) == w and float(values["L"]) == l
    assert values.get("M", "1") == "1"


def test_model_cap_by_hand(kit_text):
    # The model as the kit writes it: wc = w + dw*1e6, lc = l + dw*1e6, C = ca * wc * lc.
    models = kit_text("libs.tech/combined/continuous/models_capacitors.spice")
    block = models[models.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    block = block[:block.index(".ends")]
    assert re.search(r"wc = \{w\+sw_cap_mim_dw\*1e6\}", block)
    assert re.search(r"lc = \{l\+sw_cap_mim_dw\*1e6\}", block)
    assert re.search(r"carea = \{sw_cap_mim_ca\*wc\*lc\*", block)
    nom = kit_text("libs.tech/combined/continuous/parameters_cap_nom.spice")
    ca = float(re.search(r"^\.param sw_cap_mim_ca = \{([-+\d.eE]+)\+corner_factor", nom, re.M)[1])
    dw = float(re.search(r"^\.param sw_cap_mim_dw = \{([-+\d.eE]+)\+corner_factor", nom, re.M)[1]) * 1e6
    by_hand = ca * (2 + dw) * (2 + dw)
    assert by_hand == pytest.approx(9.245e-15, rel=1e-6, abs=0)      # 2 fF/um2 x 2.15 um x 2.15 um
    assert mim.model_cap(MimSize(2.0, 2.0)) == pytest.approx(by_hand, rel=1e-12, abs=0)
    # W and L enter apart: 2 x 6 is ca (2 + dw)(6 + dw), not the square of either
    assert mim.model_cap(MimSize(2.0, 6.0)) == pytest.approx(ca * (2 + dw) * (6 + dw), rel=1e-12)
