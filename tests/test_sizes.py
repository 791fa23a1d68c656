import re
from pathlib import Path

import pytest

from osslinkcells import sizes
from osslinkcells.primitives.mos import MosSize
from osslinkcells.sizes import SizingError

CASE = Path(__file__).resolve().parent / "cases" / "sizing_unequal.toml"
GOOD = CASE.read_text()
N_LINE = 'n = { model = "nfet_01v8_lvt", w = 0.84, l = 0.5, fingers = 2 }'


def test_design_sizing_loads():
    found = sizes.load()
    assert set(found) == {"inv", "clinv", "nor2", "schmitt", "dff"}
    for cell, devices in (("inv", ("n", "p")), ("clinv", ("n", "p", "lim")), ("nor2", ("n", "p"))):
        for name in devices:
            assert isinstance(found[cell][name], MosSize)
    assert found["clinv"]["i_lim_na"] > 0


def test_case_file_values(case_sizes):
    assert case_sizes["inv"]["n"] == MosSize("nfet_01v8_lvt", 0.84, 0.5, 2)
    assert case_sizes["clinv"]["lim"] == MosSize("pfet_01v8_lvt", 0.5, 1.5, 1)
    assert case_sizes["clinv"]["i_lim_na"] == 250.0


def _load(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return sizes.load(path)


# Both readers share one parse of the file.
@pytest.mark.parametrize("read", [sizes.load, sizes.block])
def test_missing_file(tmp_path, read):
    with pytest.raises(SizingError, match="missing"):
        read(tmp_path / "none.toml")


@pytest.mark.parametrize("read", [sizes.load, sizes.block])
def test_not_toml(tmp_path, read):
    path = tmp_path / "sizing.toml"
    path.write_text(GOOD.replace("[clinv]", "[clinv"))
    with pytest.raises(SizingError, match="not valid TOML"):
        read(path)


def test_cell_table_missing(tmp_path):
    with pytest.raises(SizingError, match=r"no \[clinv\] table"):
        _load(tmp_path, GOOD[:GOOD.index("[clinv]")])


def test_device_without_fingers(tmp_path):
    assert N_LINE in GOOD
    with pytest.raises(SizingError, match="fingers") as error:
        _load(tmp_path, GOOD.replace(N_LINE, N_LINE.replace(", fingers = 2", "")))
    assert r"[inv] n" in str(error.value)


def test_w_as_text(tmp_path):
    with pytest.raises(SizingError, match="numbers"):
        _load(tmp_path, GOOD.replace(N_LINE, N_LINE.replace("w = 0.84", 'w = "0.84"')))


# 0.415 um per finger refused in the file as by the generator; 0.42 read.
def test_w_under_model_bin(tmp_path):
    with pytest.raises(SizingError, match="0.415") as error:
        _load(tmp_path, GOOD.replace(N_LINE, N_LINE.replace("w = 0.84", "w = 0.415")))
    assert "[inv] n" in str(error.value)
    found = _load(tmp_path, GOOD.replace(N_LINE, N_LINE.replace("w = 0.84", "w = 0.42")))
    assert found["inv"]["n"].w == 0.42


@pytest.mark.parametrize("value", ["0", "-1", "true"])
def test_i_lim_not_positive(tmp_path, value):
    with pytest.raises(SizingError, match="i_lim_na must be a positive number"):
        _load(tmp_path, GOOD.replace("i_lim_na = 250", f"i_lim_na = {value}"))


def test_i_lim_small_positive(tmp_path):
    assert _load(tmp_path, GOOD.replace("i_lim_na = 250", "i_lim_na = 0.001"))["clinv"]["i_lim_na"] == 0.001


# ---- [block]: C1/C2's unit count and size for the cap array ----

def test_block_reads_the_committed_file():
    found = sizes.block()
    assert isinstance(found["c_units"], int) and found["c_units"] >= 1
    assert found["c_unit_w"] > 0 and found["c_unit_l"] > 0


@pytest.mark.parametrize("text, word", [
    ("[inv]\n", "no [block] table"),
    ("[block]\nc_units = 0\nc_unit_w = 2.0\nc_unit_l = 2.0\n", "c_units"),
    ("[block]\nc_units = 2.5\nc_unit_w = 2.0\nc_unit_l = 2.0\n", "whole number"),
    ("[block]\nc_units = 5\nc_unit_w = \"2\"\nc_unit_l = 2.0\n", "c_unit_w"),
])
def test_block_refuses_bad_tables(tmp_path, text, word):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=re.escape(word)):
        sizes.block(path)
