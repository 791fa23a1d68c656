from pathlib import Path

import pytest

from osslinkcells.tech import TechError, layer, layer_map

LYP_IN_KIT = Path("libs.tech/klayout/tech/sky130A.lyp")


def test_met1_drawing_is_the_kits_pair(kit_pairs):
    assert layer("met1.drawing") == kit_pairs["met1.drawing"]
    assert layer_map()["met1.drawing"] == kit_pairs["met1.drawing"]


def test_bare_name_means_drawing(kit_pairs):
    assert layer("met1") == layer("met1.drawing") == kit_pairs["met1.drawing"]
    assert layer("diff") == kit_pairs["diff.drawing"]


def test_tap_and_diff_are_separate_layers(kit_pairs):
    assert kit_pairs["tap.drawing"] != kit_pairs["diff.drawing"]
    assert layer("tap") == kit_pairs["tap.drawing"]


def test_unknown_layer_is_named():
    with pytest.raises(TechError, match="met9"):
        layer("met9")


def test_pdk_root_unset(monkeypatch, fresh_layers):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        layer("met1")


def test_pdk_root_without_kit(monkeypatch, fresh_layers, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="sky130A"):
        layer("met1")


def test_other_kit_refused():
    with pytest.raises(TechError, match="nokit"):
        layer("met1", kit="nokit")
    with pytest.raises(TechError, match="nokit"):
        layer_map("nokit")


def _kit_with_lyp(monkeypatch, tmp_path, text=None):
    """A PDK_ROOT holding a sky130A folder, with the layer properties given (or none)."""
    lyp = tmp_path / "sky130A" / LYP_IN_KIT
    lyp.parent.mkdir(parents=True)
    if text is not None:
        lyp.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return lyp


def test_lyp_missing(monkeypatch, fresh_layers, tmp_path):
    _kit_with_lyp(monkeypatch, tmp_path)
    with pytest.raises(TechError, match="missing"):
        layer("met1")


def test_lyp_not_xml(monkeypatch, fresh_layers, tmp_path):
    _kit_with_lyp(monkeypatch, tmp_path, "met1.drawing 68/20 <properties\n")
    with pytest.raises(TechError, match="cannot parse"):
        layer("met1")


def test_lyp_without_entries(monkeypatch, fresh_layers, tmp_path):
    _kit_with_lyp(monkeypatch, tmp_path, "<layer-properties><properties><name>met1</name>"
                  "<source>68/20</source></properties></layer-properties>\n")
    with pytest.raises(TechError, match="names no layer"):
        layer("met1")


def test_lyp_name_disagrees_with_source(monkeypatch, fresh_layers, tmp_path):
    _kit_with_lyp(monkeypatch, tmp_path, "<layer-properties><properties><name>met1.drawing - 68/20</name>"
                  "<source>68/21@1</source></properties></layer-properties>\n")
    with pytest.raises(TechError, match="disagrees"):
        layer("met1")


def test_small_lyp_is_read(monkeypatch, fresh_layers, tmp_path):
    """A small lyp of the right form is read, and a layer not in it is refused."""
    _kit_with_lyp(monkeypatch, tmp_path, "<layer-properties><properties><name>met1.drawing - 68/20</name>"
                  "<source>68/20@1</source></properties></layer-properties>\n")
    assert layer("met1") == (68, 20)
    with pytest.raises(TechError, match="li1.drawing"):
        layer("li1")
