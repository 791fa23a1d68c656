from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from osslinkcells.tech import passives
from osslinkcells.tech.passives import KitModelError

CONTINUOUS = Path("sky130A/libs.tech/combined/continuous")
EPS0 = 8.8541878128e-12
# Taken before any test points PDK_ROOT elsewhere.
PDK_ROOT = os.environ.get("PDK_ROOT", "")


def _real_kit() -> Path:
    assert PDK_ROOT, "PDK_ROOT is not set: the tests need the sky130A kit"
    return Path(PDK_ROOT)


def _kit_file(name: str) -> str:
    return (_real_kit() / CONTINUOUS / name).read_text()


def _own_corner_value(text: str, name: str) -> float:
    """`.param NAME = {A+corner_factor*B}` -> A + B, parsed here without sympy."""
    match = re.search(rf"^\.param {name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M)
    assert match, f"the tests' own parse found no {name}"
    return float(match[1]) + float(match[2])


def _own_plain(text: str, name: str) -> float:
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
    assert match, f"the tests' own parse found no {name}"
    return float(match[1])


@pytest.fixture
def empty_kit(tmp_path, monkeypatch):
    """A PDK_ROOT whose sky130A holds an empty model folder."""
    folder = tmp_path / CONTINUOUS
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


# ---------------------------------------------------------------- read back from the kit

def test_res_high_po_nominal_equals_the_kit():
    r = passives.resistor("res_high_po", "nom")
    rsh = _own_corner_value(_kit_file("parameters_res_nom.spice"), "sw_sky130_fd_pr__res_high_po_rs")
    models = _kit_file("models_resistors.spice")
    assert r.rsh == pytest.approx(rsh, rel=1e-12)
    assert r.tc1 == pytest.approx(_own_plain(models, "tc1sky130_fd_pr__res_generic_pobody"), rel=1e-12)
    assert r.tc2 == pytest.approx(_own_plain(models, "tc2sky130_fd_pr__res_generic_pobody"), rel=1e-12)
    # rbody_model of res_high_po: tnom = 30
    assert r.tnom == 30.0


def test_mim_nominal_equals_the_kit():
    text = _kit_file("parameters_cap_nom.spice")
    m = passives.mim("nom")
    assert m.ca == pytest.approx(_own_corner_value(text, "sw_cap_mim_ca"), rel=1e-12)
    # the kit's dw is in m; the module keeps um (the model's wc = w + dw*1e6)
    assert m.dw == pytest.approx(_own_corner_value(text, "sw_cap_mim_dw") * 1e6, rel=1e-12)


@pytest.mark.parametrize("name", ["res_high_po", "res_xhigh_po"])
def test_resistor_corners_in_their_sense(name):
    high, nom, low = (passives.resistor(name, c).rsh for c in ("high", "nom", "low"))
    assert high > nom > low


def test_mim_corners_in_their_sense():
    high, nom, low = (passives.mim(c) for c in ("high", "nom", "low"))
    assert high.ca > nom.ca > low.ca
    assert high.cap(2, 2) > nom.cap(2, 2) > low.cap(2, 2)


# ---------------------------------------------------------------- by hand

def test_factor_by_hand():
    r = passives.resistor("res_high_po", "nom")
    assert r.factor(r.tnom) == 1.0
    # 1 + 100 tc1 + 1e4 tc2; with the kit's 0.514e-3 and 0.122e-5: 1 + 0.0514 + 0.0122 = 1.0636
    assert r.factor(r.tnom + 100) == pytest.approx(1 + 100 * r.tc1 + 1e4 * r.tc2, rel=1e-12)
    assert r.factor(r.tnom + 100) == pytest.approx(1.0636, rel=1e-3)
    # A made-up body: a swapped sign of dT or of tc1 fails here (1 - 0.1 = 0.9 at 100 C below tnom).
    made_up = passives.Resistor("res_high_po", "nom", 100.0, 1e-3, 0.0, 30.0)
    assert made_up.factor(-70.0) == pytest.approx(0.9, rel=1e-12)
    assert made_up.factor(130.0) == pytest.approx(1.1, rel=1e-12)


def test_ohm_per_um_by_hand():
    # 325 Ohm/sq over 0.35 um: 928.6 Ohm per um of length
    made_up = passives.Resistor("res_high_po", "nom", 325.0, 0.0, 0.0, 30.0)
    assert made_up.ohm_per_um(0.35) == pytest.approx(928.57, rel=1e-4)


def test_mim_cap_by_hand():
    # nominal ca 2 fF/um2, dw 0.15 um: 2e-15 * 2.15 * 2.15 = 9.245 fF
    m = passives.mim("nom")
    assert m.cap(2, 2) == pytest.approx(m.ca * (2 + m.dw) * (2 + m.dw), rel=1e-12)
    assert m.cap(2, 2) == pytest.approx(9.245e-15, rel=1e-3)
    # W and L enter separately: 2 x 4 is not 4 x 4
    assert m.cap(2, 4) == pytest.approx(2e-15 * 2.15 * 4.15, rel=1e-3)


@pytest.mark.parametrize("model, card", [("nfet_01v8_lvt", "nlowvt_model.1"), ("pfet_01v8_lvt", "plowvt_model.1")])
def test_gate_cap_by_hand(model, card):
    text = _kit_file("models_fet.spice")
    start = text.index(f".model {card} ")
    toxe = float(re.search(r"toxe = (\S+)", text[start:])[1])
    expected = 3.9 * EPS0 / toxe * 1e-12          # F/m2 -> F/um2; nfet 4.148 nm: 8.32 fF/um2
    assert passives.gate_cap_per_um2(model) == pytest.approx(expected, rel=1e-6)
    assert 7e-15 < passives.gate_cap_per_um2(model) < 10e-15


def test_gate_cap_pfet_below_nfet():
    # the pfet's oxide is the thicker (4.23 nm against 4.148 nm)
    assert passives.gate_cap_per_um2("pfet_01v8_lvt") < passives.gate_cap_per_um2("nfet_01v8_lvt")


# ---------------------------------------------------------------- refused

def test_unknown_corner_or_name_raises():
    with pytest.raises(KitModelError, match="corner"):
        passives.resistor("res_high_po", "typ")
    with pytest.raises(KitModelError, match="res_generic_po"):
        passives.resistor("res_generic_po", "nom")
    with pytest.raises(KitModelError, match="corner"):
        passives.mim("typ")
    with pytest.raises(KitModelError, match="nfet_01v8"):
        passives.gate_cap_per_um2("nfet_01v8")


def test_missing_kit_file_raises(empty_kit):
    with pytest.raises(KitModelError, match="parameters_res_nom.spice"):
        passives.resistor("res_high_po", "nom")
    with pytest.raises(KitModelError, match="parameters_cap_nom.spice"):
        passives.mim("nom")
    with pytest.raises(KitModelError, match="models_fet.spice"):
        passives.gate_cap_per_um2("nfet_01v8_lvt")


def test_kit_file_without_the_value_raises(empty_kit):
    (empty_kit / "parameters_res_nom.spice").write_text("* no parameters here\n")
    with pytest.raises(KitModelError, match="sw_sky130_fd_pr__res_high_po_rs"):
        passives.resistor("res_high_po", "nom")
    (empty_kit / "models_fet.spice").write_text(".model nlowvt_model.1 nmos\n+ level = 54\n")
    with pytest.raises(KitModelError, match="toxe"):
        passives.gate_cap_per_um2("nfet_01v8_lvt")


def test_garbled_xhigh_tc1_raises_kit_model_error(empty_kit):
    """res_xhigh_po's tc1 is an expression in the kit; a garbled one must be the
    module's KitModelError naming the file, like every other garbled value."""
    source = _real_kit() / CONTINUOUS
    shutil.copyfile(source / "parameters_res_nom.spice", empty_kit / "parameters_res_nom.spice")
    models = (source / "models_resistors.spice").read_text()
    garbled = models.replace("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {-1.47e-3-5e-7*}")
    assert garbled != models, "the kit's res_xhigh_po resbody line is not as this test expects"
    (empty_kit / "models_resistors.spice").write_text(garbled)
    with pytest.raises(KitModelError, match="res_xhigh_po"):
        passives.resistor("res_xhigh_po", "nom")


def test_corner_param_by_hand_and_garbled():
    assert passives.corner_param(".param x = {325.0+corner_factor*45.0}\n", "x") == pytest.approx(370.0)
    assert passives.corner_param(".param x = {325.0+corner_factor*-48.0}\n", "x") == pytest.approx(277.0)
    for text in (".param x = {325.0+corner_factor*}\n", ".param x = {(1+}\n", ".param x = {abc+corner_factor*1}\n",
                 ".param x = 325\n", "* nothing\n"):
        with pytest.raises(KitModelError, match="x"):
            passives.corner_param(text, "x", "made-up text")


def test_plain_param_garbled_raises():
    assert passives.plain_param(".param t= 0.514e-3\n", "t") == pytest.approx(0.514e-3)
    with pytest.raises(KitModelError, match="t"):
        passives.plain_param(".param t= abc\n", "t")


# ---- a resistor as the kit's model builds it (heads, effective width and length) ----

def _ngspice_ohms(tmp_path, name: str, w: float, l: float, temp: float) -> float:
    import shutil
    import subprocess
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = "\n".join([f"{name} check", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                      f".temp {temp:g}", "i1 0 a 1u", f"xr a 0 0 sky130_fd_pr__{name} W={w:g} L={l:g} mult=1",
                      ".control", "set num_threads=1", "op", "print v(a)", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^v\(a\)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-1500:] + done.stderr[-500:]
    return float(found[1]) / 1e-6


@pytest.mark.parametrize("name, w, l, temp", [("res_high_po", 0.35, 20.0, 27.0), ("res_xhigh_po", 0.35, 5.0, 100.0)])
def test_model_resistance_against_ngspice(tmp_path, name, w, l, temp):
    # Second simulation: the kit's device itself at 1 uA. The sheet alone (rsh L / w)
    # reads res_high_po 12 to 18 % low at W = 0.35; the model's value must be within 1 %.
    ours = passives.model_resistance(name, w, l, "nom", temp)
    assert ours == pytest.approx(_ngspice_ohms(tmp_path, name, w, l, temp), rel=0.01)


def test_model_resistance_refuses_unknown():
    with pytest.raises(passives.KitModelError):
        passives.model_resistance("res_generic_nd", 0.35, 10.0)
    with pytest.raises(passives.KitModelError):
        passives.model_resistance("res_high_po", 0.35, 10.0, corner="typical")
