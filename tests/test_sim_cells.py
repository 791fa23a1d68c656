from pathlib import Path

import pytest

from osslinkcells.analysis import fit, sim_cells
from conftest import CASES

FOLDER = CASES / "sim_cells"
SCHMITT = (FOLDER / "schmitt_record.txt").read_text()
CLINV = (FOLDER / "clinv_record.txt").read_text()
CORNER = {"name": "tt_27c", "process": "tt", "vdd": 1.0, "temp": 27.0}


# ---------------------------------------------------------------- parser

def test_every_figure_of_both_benches():
    schmitt = sim_cells.parse(SCHMITT, sim_cells.FIGURES["schmitt"])
    assert list(schmitt) == list(sim_cells.FIGURES["schmitt"])
    assert schmitt["delta"] == pytest.approx(-3.37121e-03)
    # v_bias_v is a measure line with from= and to= after its value
    assert schmitt["v_bias_v"] == pytest.approx(0.4988864)
    assert schmitt["t_rise_ns"] == pytest.approx(5.96) and schmitt["t_fall_ns"] == pytest.approx(4.54)
    clinv = sim_cells.parse(CLINV, sim_cells.FIGURES["clinv"])
    assert clinv == pytest.approx({"v_m_v": 0.4798472, "t_recover_ns": 7.43267})


def test_missing_figure_raises():
    text = "\n".join(line for line in SCHMITT.splitlines() if not line.startswith("t_fall_ns"))
    with pytest.raises(sim_cells.CellsError, match="t_fall_ns"):
        sim_cells.parse(text, sim_cells.FIGURES["schmitt"])


@pytest.mark.parametrize("value", ["nan", "4.8e-01x", "", "inf"])
def test_garbled_figure_raises(value):
    text = CLINV.replace("v_m_v               =  4.798472e-01", f"v_m_v = {value}")
    with pytest.raises(sim_cells.CellsError, match="v_m_v"):
        sim_cells.parse(text, sim_cells.FIGURES["clinv"])


def test_figure_twice_or_an_error_line_raises():
    with pytest.raises(sim_cells.CellsError, match="twice"):
        sim_cells.parse(CLINV + "t_recover_ns = 7.1e+00\n", sim_cells.FIGURES["clinv"])
    with pytest.raises(sim_cells.CellsError, match="ngspice reported"):
        sim_cells.parse("Error: measure  v_m_v  :  out of interval\n" + CLINV, sim_cells.FIGURES["clinv"])


# ---------------------------------------------------------------- wrapper deck

def netlists(tmp_path: Path, names=("sizing", "clinv", "inv", "schmitt")) -> Path:
    folder = tmp_path / "netlist"
    folder.mkdir()
    for name in names:
        (folder / f"{name}.spice").write_text(f"* {name}\n")
    return folder


def test_both_benches_wrap(tmp_path):
    folder = netlists(tmp_path)
    kit = Path("/kit/sky130A")
    clinv = sim_cells.wrapper(sim_cells.BENCHES["clinv"].read_text(), CORNER, folder, kit).splitlines()
    assert clinv[0].startswith("* clinv bench") and clinv[0].endswith("tt_27c")
    assert clinv[1:4] == [".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1"]
    assert clinv[4:7] == [f".include {folder / 'sizing.spice'}", f".include {folder / 'clinv.spice'}",
                          f".include {folder / 'inv.spice'}"]
    assert not any("$ROOT" in line for line in clinv)
    schmitt = sim_cells.wrapper(sim_cells.BENCHES["schmitt"].read_text(), CORNER, folder, kit).splitlines()
    assert schmitt[4:6] == [f".include {folder / 'schmitt.spice'}", f".include {folder / 'inv.spice'}"]


@pytest.mark.parametrize("line", [".lib /kit/sky130.lib.spice tt", ".temp 100", ".include cells.spice",
                                  ".include $ROOT/data/table.txt", ".subckt inv a y vdd vss"])
def test_a_deck_bringing_what_signoff_supplies_raises(line):
    deck = f"a bench\nvdd vdd 0 {{vdd}}\n{line}\n.end\n"
    with pytest.raises(sim_cells.CellsError, match="signoff's to supply"):
        sim_cells.body(deck)


def test_a_deck_without_title_or_subcircuit_raises(tmp_path):
    with pytest.raises(sim_cells.CellsError, match="title"):
        sim_cells.body(".include $ROOT/build/netlist/sizing.spice\nvdd vdd 0 1\n")
    with pytest.raises(sim_cells.CellsError, match="names no subcircuit"):
        sim_cells.cells_used(["xdut W=1"])
    assert sim_cells.cells_used(["xa a b vdd 0 inv", "xm d g s b sky130_fd_pr__nfet_01v8_lvt W=1", "xb b c vdd 0 inv",
                                 "xc c d vdd 0 nor2"]) == ["inv", "nor2"]
    with pytest.raises(sim_cells.CellsError, match="schmitt.spice"):
        sim_cells.wrapper(sim_cells.BENCHES["schmitt"].read_text(), CORNER, netlists(tmp_path, ("inv",)),
                          Path("/kit/sky130A"))


def test_wrong_kit_or_no_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim_cells.CellsError, match="spinit"):
        sim_cells.write(tmp_path, "clinv", CORNER, netlists(tmp_path))
    deck = tmp_path / "clinv.sp"
    deck.write_text("a bench\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim_cells.CellsError, match="not on PATH"):
        sim_cells.run_deck(deck)


def test_clinv_bench_runs_at_tt(tmp_path):
    """One wrapped deck through ngspice: the sizing's netlists, the kit's corner, every figure."""
    folder = sim_cells.render_netlists(tmp_path, sim_cells.sizes.SIZING)
    assert sorted(p.name for p in folder.iterdir()) == ["clinv.spice", "inv.spice", "schmitt.spice", "sizing.spice"]
    found = sim_cells.simulate("clinv", CORNER, tmp_path, folder)
    assert 0.18 < found["v_m_v"] < 0.89 and found["t_recover_ns"] > 0


# ---------------------------------------------------------------- corners

def test_corners_chosen_in_order_and_checked():
    table = fit.corners()
    assert [c["name"] for c in sim_cells.choose(table, None)] == [c["name"] for c in table]
    assert [c["name"] for c in sim_cells.choose(table, "sf_0c,tt_27c")] == ["sf_0c", "tt_27c"]
    for names in ("nocorner", "tt_27c,tt_27c", "tt_27c,"):
        with pytest.raises(sim_cells.CellsError, match="--corners"):
            sim_cells.choose(table, names)


# ---------------------------------------------------------------- results file

def test_results_read_back():
    data = sim_cells.read_results(FOLDER / "results.toml")
    rows = sim_cells.by_corner(data)
    assert list(rows) == [c["name"] for c in fit.corners()]
    assert rows["sf_0c"]["schmitt_delta"] == pytest.approx(-0.0395455)
    assert rows["tt_27c"]["clinv_v_m_v"] == pytest.approx(0.479847)
    assert data["run"]["commit"] == "eeab4ed349aed1c855c062e7b9054b42776cd747"


def test_results_round_trip(tmp_path):
    data = sim_cells.read_results(FOLDER / "results.toml")
    command = f"{sim_cells.COMMAND} --write {tmp_path / 'cells.toml'}"
    path = tmp_path / "cells.toml"
    path.write_text(sim_cells.results_text(data["run"], data["corner"], command))
    assert sim_cells.read_results(path)["corner"] == data["corner"]


@pytest.mark.parametrize("name, match", [("results_garbled.toml", "sf_0c: schmitt_delta"),
                                         ("results_no_figure.toml", "sf_0c: schmitt_t_fall_ns")])
def test_garbled_or_short_results_fail(name, match):
    with pytest.raises(sim_cells.CellsError, match=match):
        sim_cells.read_results(FOLDER / name)


@pytest.mark.parametrize("old, new, match", [
    ("schmitt_delta = ", "schmitt_delta = \"", "not TOML"),
    ("dirty = true", "dirty = \"yes\"", "dirty"),
    ("clinv_v_m_v = 0.4798472\n", "clinv_v_m_v = nan\n", "clinv_v_m_v"),
    ('corner = "tt_0c"', 'corner = "tt_27c"', "twice"),
    ("clinv_v_m_v = 0.4798472\n", "clinv_v_m_v = 0.4798472\nclinv_v_m_mv = 479.8\n", "unknown keys"),
    ("# Generated by: python3 -m osslinkcells.analysis.sim_cells", "# Generated by: hand", "not written by"),
])
def test_results_edited_fail(tmp_path, old, new, match):
    text = (FOLDER / "results.toml").read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sim_cells.CellsError, match=match):
        sim_cells.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(sim_cells.CellsError, match="missing"):
        sim_cells.read_results(tmp_path / "cells.toml")


def test_results_text_refuses_a_short_row():
    data = sim_cells.read_results(FOLDER / "results.toml")
    row = dict(data["corner"][0])
    del row["schmitt_v_bias_v"]
    with pytest.raises(sim_cells.CellsError, match="schmitt_v_bias_v"):
        sim_cells.results_text(data["run"], [row], f"{sim_cells.COMMAND} --write x.toml")
