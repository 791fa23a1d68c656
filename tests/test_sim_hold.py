import dataclasses
import re
from pathlib import Path

import pytest

from osslinkcells import sizes
from osslinkcells.analysis import fit, hold, sim_hold, sim_link
from conftest import CASES

FOLDER = CASES / "sim_hold"
RECORD = (FOLDER / "record.txt").read_text()
SIZING = FOLDER / "sizing.toml"
CORNER = {"name": "tt_27c", "process": "tt", "temp": 27.0, "vdd": 1.0}
HALF = 31.25e-9
# the record's run: the last pulse ends at 271.32 ns, the run stops 3 us later
GAP = 52.570269863566125e-9
STOP = 7 * HALF + GAP + 3e-9 + 3e-6


# ---------------------------------------------------------------- stimulus

def test_pulses_by_hand():
    starts = sim_hold.pulses(52e-9)
    assert starts == pytest.approx([0, 31.25e-9, 62.5e-9, 93.75e-9, 125e-9, 156.25e-9, 187.5e-9, 218.75e-9,
                                    270.75e-9], abs=1e-15)
    spans = sim_hold.intervals(starts)
    assert spans[0] == pytest.approx((3e-9, 31.25e-9), abs=1e-15)
    assert spans[-1] == pytest.approx((221.75e-9, 270.75e-9), abs=1e-15)
    assert len(spans) == 8


def test_clk2f_points_by_hand():
    points = sim_hold.clk2f_points(sim_hold.pulses(40e-9, count=2), 1.0)
    expected = [(0, 1.0), (2.95e-9, 1.0), (3.05e-9, 0.0),
                (31.2e-9, 0.0), (31.3e-9, 1.0), (34.2e-9, 1.0), (34.3e-9, 0.0),
                (71.2e-9, 0.0), (71.3e-9, 1.0), (74.2e-9, 1.0), (74.3e-9, 0.0)]
    assert [t for t, _ in points] == pytest.approx([t for t, _ in expected], abs=1e-15)
    assert [v for _, v in points] == [v for _, v in expected]


def test_clk2f_points_need_a_pulse_at_the_start():
    with pytest.raises(sim_hold.HoldError, match="start at 0"):
        sim_hold.clk2f_points([1e-9, 40e-9], 1.0)
    with pytest.raises(sim_hold.HoldError, match="start at 0"):
        sim_hold.clk2f_points([], 1.0)


def test_pulses_just_past_each_limit():
    assert sim_hold.pulses(HALF)[-1] == pytest.approx(8 * HALF)
    with pytest.raises(sim_hold.HoldError, match="shorter than T/2"):
        sim_hold.pulses(HALF * (1 - 1e-9))
    assert len(sim_hold.pulses(52e-9, count=2)) == 3
    for count in (1, 2.0, True):
        with pytest.raises(sim_hold.HoldError, match="count"):
            sim_hold.pulses(52e-9, count=count)
    assert sim_hold.pulses(52e-9, width=HALF - sim_hold.EDGE - 1e-12)
    for width in (HALF - sim_hold.EDGE, 0.0):
        with pytest.raises(sim_hold.HoldError, match="does not fit"):
            sim_hold.pulses(52e-9, width=width)


# ---------------------------------------------------------------- the run's log

def test_every_figure():
    figures = sim_hold.parse(RECORD, STOP)
    assert set(figures) == set(sim_hold.figure_names())
    assert figures["t_trip_ns"] == pytest.approx(418.6162)
    assert figures["peak_7"] == pytest.approx(0.04452991)


def test_summary_of_the_record():
    found = sim_hold.summary(sim_hold.parse(RECORD, STOP))
    assert found["peak_v"] == found["peak_gap_v"] == pytest.approx(0.04452991)
    assert found["peak_half_v"] == pytest.approx(0.01687936)
    assert found["v_m_run_v"] == pytest.approx(0.4974874) and found["v_m_dc_v"] == pytest.approx(0.4784628)


def test_summary_takes_the_greatest_in_both_orders():
    figures = sim_hold.parse(RECORD, STOP)
    figures.update(peak_3=0.05, peak_7=0.04)
    found = sim_hold.summary(figures)
    assert found["peak_v"] == 0.05 and found["peak_half_v"] == 0.05 and found["peak_gap_v"] == 0.04
    figures.update(peak_3=0.04, peak_7=0.05)
    found = sim_hold.summary(figures)
    assert found["peak_v"] == 0.05 and found["peak_half_v"] == pytest.approx(0.04)


def test_missing_figure_raises():
    text = "\n".join(line for line in RECORD.splitlines() if not line.startswith("t_trip_ns "))
    with pytest.raises(sim_hold.HoldError, match="t_trip_ns"):
        sim_hold.parse(text, STOP)


@pytest.mark.parametrize("value", ["nan", "4.97e-01x", "", "inf"])
def test_garbled_figure_raises(value):
    line = next(line for line in RECORD.splitlines() if line.startswith("v_m_run_v "))
    with pytest.raises(sim_hold.HoldError, match="v_m_run_v"):
        sim_hold.parse(RECORD.replace(line, f"v_m_run_v = {value}"), STOP)


def test_figure_twice_raises():
    with pytest.raises(sim_hold.HoldError, match="twice"):
        sim_hold.parse(RECORD + "peak_3 = 2.0e-02\n", STOP)


def test_run_stopped_short_raises_just_past_the_limit():
    line = next(line for line in RECORD.splitlines() if line.startswith("t_end_ns "))
    assert sim_hold.parse(RECORD.replace(line, f"t_end_ns = {STOP * 1e9 * (1 - 0.9e-6)!r}"), STOP)
    with pytest.raises(sim_hold.HoldError, match="step limit"):
        sim_hold.parse(RECORD.replace(line, f"t_end_ns = {STOP * 1e9 * (1 - 1.1e-6)!r}"), STOP)


# ---------------------------------------------------------------- results file

def _case(tmp_path, name):
    """A committed case without its first line (which says it is a test case)."""
    path = tmp_path / "hold.toml"
    path.write_text((FOLDER / name).read_text().split("\n", 1)[1])
    return path


def test_results_case_reads(tmp_path):
    data = sim_hold.read_results(_case(tmp_path, "results.toml"))
    assert [c["corner"] for c in data["case"]] == list(sim_hold.CORNERS)
    assert data["case"][0]["t_trip_ns"] == pytest.approx(418.6162)
    assert data["case"][0]["n_h"] == 2 and data["run"]["dirty"] is True


def test_results_round_trip(tmp_path):
    data = sim_hold.read_results(_case(tmp_path, "results.toml"))
    path = tmp_path / "again.toml"
    path.write_text(sim_hold.results_text(data["run"], data["case"], path, "sizing x"))
    assert sim_hold.read_results(path) == data


def test_results_missing_figure_fails(tmp_path):
    with pytest.raises(sim_hold.HoldError, match="ss_0c lacks t_trip_ns"):
        sim_hold.read_results(_case(tmp_path, "results_missing.toml"))


def test_results_garbled_figure_fails(tmp_path):
    with pytest.raises(sim_hold.HoldError, match="peak_gap_v"):
        sim_hold.read_results(_case(tmp_path, "results_garbled.toml"))


@pytest.mark.parametrize("old, new, match", [
    ("i_c_na = ", "i_c_na = \"", "not TOML"),
    ("dirty = true", "dirty = 1", "dirty"),
    ("n_h = 2", "n_h = 2.0", "n_h"),
    ("n_h = 2", "n_h = 0", "n_h must be at least 1"),
    ("pulses = 9", "pulses = 0", "pulses must be at least 1"),
    ("v_m_dc_v = ", "v_m_dc = 0.4\nv_m_dc_v = ", "unknown keys v_m_dc"),
    ("peak_v = 0.04452991", "peak_v = 0.0445", "not the greater"),
    ("# Generated by: python3", "# Written by: python3", "not written by"),
])
def test_results_garbled_fails(tmp_path, old, new, match):
    path = _case(tmp_path, "results.toml")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sim_hold.HoldError, match=match):
        sim_hold.read_results(path)


def test_results_gap_just_past_its_sum(tmp_path):
    path = _case(tmp_path, "results.toml")
    text = path.read_text()
    gap = 52.570269863566125
    for factor, ok in ((1 + 0.9e-6, True), (1 + 1.1e-6, False)):
        path.write_text(text.replace(f"gap_ns = {gap!r}", f"gap_ns = {gap * factor!r}", 1))
        if ok:
            sim_hold.read_results(path)
        else:
            with pytest.raises(sim_hold.HoldError, match="not t_m_ns"):
                sim_hold.read_results(path)


def test_results_missing_file_and_case_twice_fail(tmp_path):
    with pytest.raises(sim_hold.HoldError, match="missing"):
        sim_hold.read_results(tmp_path / "none.toml")
    path = _case(tmp_path, "results.toml")
    text = path.read_text()
    first = text[text.index("[[case]]"):text.index("[[case]]", text.index("[[case]]") + 1)]
    path.write_text(text + "\n" + first)
    with pytest.raises(sim_hold.HoldError, match="twice"):
        sim_hold.read_results(path)


# ---------------------------------------------------------------- against the model

C_UNIT = 9.245e-15
C_PAR = 5.12e-15
UNIT = hold.Hold(2, 1, C_PAR)


def _run(**changes):
    """A case whose model figures are round: I_unit 10 nA, C_hold 14.365 fF, V_M 0.5 V, gap 50 ns."""
    case = {"corner": "tt_27c", "vdd_v": 1.0, "n_h": 2, "c_units": 1, "n_c": 66, "i_c_na": 660.0,
            "v_m_hand_v": 0.5, "gap_ns": 50.0, "peak_v": 0.0, "t_trip_ns": 0.0, "j_min_v": 0.98}
    case.update(changes)
    return case


def test_model_by_hand():
    found = sim_hold.model(_run(), UNIT, C_UNIT)
    assert found.peak == pytest.approx(20e-9 * 50e-9 / 14.365e-15)
    assert found.t_trip == pytest.approx(14.365e-15 * 0.5 / 20e-9)


def test_model_needs_the_runs_hold():
    for other in (hold.Hold(1, 1, C_PAR), hold.Hold(2, 2, C_PAR)):
        with pytest.raises(sim_hold.HoldError, match="the run's hold"):
            sim_hold.model(_run(), other, C_UNIT)


def _rows(peak, trip, j_min=0.98):
    return {r.figure: r for r in sim_hold.comparison(_run(peak_v=peak, t_trip_ns=trip, j_min_v=j_min), UNIT, C_UNIT)}


def test_comparison_just_past_each_limit():
    found = sim_hold.model(_run(), UNIT, C_UNIT)
    peak, trip = found.peak, found.t_trip * 1e9
    for factor, ok in ((1.149, True), (1.151, False), (0.851, True), (0.849, False)):
        rows = _rows(peak * factor, trip * factor)
        assert rows["peak_v"].ok is ok and rows["t_trip_ns"].ok is ok
    assert _rows(peak, trip, 0.501)["j_min_v"].ok is True
    assert _rows(peak, trip, 0.499)["j_min_v"].ok is False


def test_a_factor_of_two_on_c_hold_or_i_h_shows():
    found = sim_hold.model(_run(), UNIT, C_UNIT)
    # the run with twice the current, or twice C_hold, against the model of the sized hold
    for factor in (0.5, 2.0):
        rows = _rows(found.peak / factor, found.t_trip * 1e9 * factor)
        assert not rows["peak_v"].ok and not rows["t_trip_ns"].ok
    twice = sim_hold.model(_run(i_c_na=1320.0), UNIT, C_UNIT)
    assert twice.t_trip == pytest.approx(found.t_trip / 2) and twice.peak == pytest.approx(2 * found.peak)


@pytest.mark.parametrize("name", ["peak_v", "t_trip_ns", "j_min_v", "i_c_na", "gap_ns", "v_m_hand_v"])
@pytest.mark.parametrize("bad", [float("nan"), None, True, "0.04"])
def test_comparison_garbled_or_missing_figure_fails(name, bad):
    case = _run(peak_v=0.07, t_trip_ns=360.0)
    case[name] = bad
    with pytest.raises(sim_hold.HoldError, match=name):
        sim_hold.comparison(case, UNIT, C_UNIT)
    del case[name]
    with pytest.raises(sim_hold.HoldError, match=name):
        sim_hold.comparison(case, UNIT, C_UNIT)


def test_comparison_of_the_committed_results(tmp_path):
    data = sim_hold.read_results(_case(tmp_path, "results.toml"))
    rows = {r.figure: r for r in sim_hold.comparison(data["case"][0], UNIT, C_UNIT)}
    assert rows["t_trip_ns"].simulated == pytest.approx(418.6162)
    assert rows["j_min_v"].ok is True


# ---------------------------------------------------------------- sizes, the hand model and deck

def test_load_reads_the_hold():
    table = sim_hold.load(SIZING)
    assert table["hold"]["n_h"] == 2 and table["hold"]["c_units"] == 1
    assert table["hold"]["reset"].l == 0.35 and table["unit"].l == 4 and table["n_c"] == 66
    assert ".subckt clinv in out vbias vdd vss" in table["cells"] and ".subckt inv in out vdd vss" in table["cells"]


@pytest.mark.parametrize("old, new, match", [
    (r"^n_h = .*$", "", "n_h"),
    (r"^reset = \{ model = \"nfet_01v8_lvt\", w = 0.42, l = 0.35, fingers = 1 \}$", "reset = 1", "reset"),
    (r"^\[hold\]$", "[elsewhere]", r"\[hold\]"),
    (r"^n_h = 2$", "n_h = 1.5", "whole number"),
    (r"^c_units = 1$", "c_units = 0", "c_units"),
])
def test_load_fails_without_a_good_hold(tmp_path, old, new, match):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(old, new, SIZING.read_text(), flags=re.M))
    with pytest.raises(sizes.SizingError, match=match):
        sim_hold.load(path)


def test_hand_is_sim_links_currents():
    table = fit.load()
    point = sim_hold.hand(CORNER, 16e6, SIZING, table)
    assert (point.i_c, point.i_lim) == sim_link.hand_currents(CORNER, 16e6, SIZING, table)
    assert point.gap == pytest.approx(point.t_m + point.t_d) and point.n_c == 66
    assert point.gap > HALF


def _point(**changes):
    point = sim_hold.Hand(i_c=660e-9, i_lim=150e-9, n_c=66, v_m=0.5, t_m=44e-9, t_d=8e-9, c_unit=C_UNIT, c_par=C_PAR)
    return dataclasses.replace(point, **changes)


def _line(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_deck_wires_the_hold():
    text = sim_hold.deck(CORNER, sim_hold.load(SIZING), _point(), kit=Path("nokit"))
    assert ".lib nokit/libs.tech/combined/sky130.lib.spice tt" in text
    assert float(_line(text, "ibias")[3]) == pytest.approx(10e-9)
    assert _line(text, "XB")[1:5] == ["vbias", "vbias", "vdd", "vdd"]
    units = _line(text, "XH")
    assert units[1:5] == ["hold", "vbias", "vdd", "vdd"] and "mult=2" in units and "m=2" in units and "L=4" in units
    assert _line(text, "XC")[1:3] == ["hold", "0"] and "mult=1" in _line(text, "XC")
    assert _line(text, "XR")[1:5] == ["hold", "clk2f", "0", "0"] and "L=0.35" in _line(text, "XR")
    assert float(_line(text, "ilim")[3]) == pytest.approx(150e-9)
    assert _line(text, "XT") == ["XT", "hold", "j_h", "vlim", "vdd", "0", "clinv"]
    assert _line(text, "XK")[1:3] == ["j_h", "k_h"]
    # 9 pulses: the last starts 7 T/2 + 52 ns in, ends 3 ns later; the run stops 3 us after that
    assert "meas tran m_peak_7 max v(hold) from=2.2175e-07 to=2.7075e-07" in text
    assert "m_trip_at when v(j_h)=0.5 fall=1 from=2.7375e-07" in text
    assert "tran 1e-10 3.27375e-06 0 5e-10" in text


def test_deck_of_a_gap_under_t_2_fails():
    with pytest.raises(sim_hold.HoldError, match="shorter than T/2"):
        sim_hold.deck(CORNER, sim_hold.load(SIZING), _point(t_m=20e-9, t_d=5e-9), kit=Path("nokit"))
