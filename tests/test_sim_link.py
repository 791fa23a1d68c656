from __future__ import annotations

import argparse
import re
import tomllib

import numpy as np
import pytest

from osslinkcells import protocol, sizes
from osslinkcells.analysis import sim_link
from conftest import CASES
from test_link_post import synthetic

RECORDS = CASES / "sim_link"
T = 62.5e-9


# ---------------------------------------------------------------- the deck's logs

def test_link_record_figures():
    figures = sim_link.parse((RECORDS / "link_record.txt").read_text())
    assert figures == {"power_uw": pytest.approx(1.826814), "t_high_ns": pytest.approx(31.20557),
                       "t_low_ns": pytest.approx(31.29663)}


def test_bias_record_figures():
    figures = sim_link.parse((RECORDS / "bias_record.txt").read_text(), sim_link.BIAS_FIGURES)
    assert figures["v_m_dc_v"] == pytest.approx(0.4807105)
    assert figures["sin_bias_v"] == pytest.approx(0.499083)
    assert figures["sin_drift_mv"] == pytest.approx(-0.0027)


def test_garbled_record_fails():
    with pytest.raises(sim_link.LinkError, match="t_high_ns"):
        sim_link.parse((RECORDS / "link_garbled.txt").read_text())


def test_record_missing_a_figure_fails():
    with pytest.raises(sim_link.LinkError, match="t_low_ns"):
        sim_link.parse((RECORDS / "link_missing.txt").read_text())


def test_figure_twice_with_two_values_fails():
    text = (RECORDS / "link_record.txt").read_text() + "t_low_ns = 3.0e+01\n"
    with pytest.raises(sim_link.LinkError, match="twice"):
        sim_link.parse(text)


# ---------------------------------------------------------------- the link deck

@pytest.mark.parametrize("word, value", [("62.5n", 62.5e-9), ("0.4", 0.4), ("10meg", 10e6), ("1p", 1e-12),
                                         ("2.5e-9", 2.5e-9), ("3M", 3e-3)])
def test_spice_numbers(word, value):
    assert sim_link.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "x", "62.5ns", "1e", "--1"])
def test_garbled_spice_number_fails(word):
    with pytest.raises(sim_link.LinkError):
        sim_link.spice_number(word)


def test_the_committed_link_deck_runs_at_16_mhz_400_mv():
    params = sim_link.deck_params(sim_link.LINK.read_text())
    assert params["tper"] == pytest.approx(62.5e-9) and params["amp"] == pytest.approx(0.4)
    assert params["f"] == 16e6


@pytest.mark.parametrize("text, match", [("title\n.param tper=62.5n\n", "amp"), ("title\n.param amp=0.4\n", "tper"),
                                         ("title\n.param tper=0 amp=0.4\n", "positive")])
def test_a_deck_without_its_params_fails(text, match):
    with pytest.raises(sim_link.LinkError, match=match):
        sim_link.deck_params(text)


def test_link_deck_body_on_the_stand_in(tmp_path):
    text = sim_link.LINK.read_text()
    deck = sim_link.link_deck(text, ".include cells.spice\n", 0.4567, root=tmp_path)
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0] and lines[1] == ".include cells.spice"
    assert ".ic v(xdut.sin)=0.4567" in lines and "$ROOT" not in deck
    assert f".include {tmp_path}/tests/cases/bpsk_prbs64.spice" in lines
    # the body otherwise as the deck has it
    body = [line for line in text.splitlines()[1:] if not line.startswith(".ic")]
    assert [line.replace("$ROOT", str(tmp_path)) for line in body] == [
        line for line in lines[2:] if not line.startswith(".ic")]


@pytest.mark.parametrize("ic", ["", ".ic v(xdut.sin)=0.47\n.ic v(xdut.sin)=0.5\n"])
def test_a_deck_without_one_sin_start_fails(ic):
    with pytest.raises(sim_link.LinkError, match="exactly one"):
        sim_link.link_deck(f"title\nvdd vdd 0 1\n{ic}.end\n", "", 0.5)


# ---------------------------------------------------------------- the stand-in

def instances(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XxIiCcRr"}


def test_stand_in_senses_and_sizes():
    _, demod = sim_link.stand_in(sizes.SIZING, 595e-9, 153e-9)
    found = instances(demod)
    # out_1 charges while bpsk is high: steering pfet and reset nfet both on bpsk_b
    assert found["XS1"][1:5] == ["out_1", "bpsk_b", "x", "vdd"] and "pfet" in found["XS1"][5]
    assert found["XS2"][1:5] == ["out_2", "bpsk", "x", "vdd"]
    assert found["XR1"][1:5] == ["out_1", "bpsk_b", "vss", "vss"] and "nfet" in found["XR1"][5]
    assert found["XR2"][1:5] == ["out_2", "bpsk", "vss", "vss"]
    units = sizes.block()["c_units"]
    for cap in ("XC1", "XC2"):
        assert found[cap][3] == "sky130_fd_pr__cap_mim_m3_1" and f"mult={units}" in found[cap]
        assert f"m={units}" in found[cap]
    assert found["iic"][1:] == ["vdd", "x", "5.95e-07"] and found["ilim"][1:] == ["vlim", "vss", "1.53e-07"]
    assert found["XD"][1:4] == ["bpsk_b", "ph_tr", "data"] and found["XN"][1:4] == ["k_1", "k_2", "ph_tr"]
    # no m= on the project's own subcircuits
    for name in ("XQ", "XIB", "XT1", "XT2", "XK1", "XK2", "XN", "XD"):
        assert not any(re.match(r"(m|mult)=", word) for word in found[name]), name
    assert "cx" not in found


def test_stand_in_c_x():
    _, demod = sim_link.stand_in(sizes.SIZING, 595e-9, 153e-9, 13e-15)
    assert instances(demod)["cx"][1:] == ["x", "vss", "13f"]
    with pytest.raises(sim_link.LinkError):
        sim_link.stand_in(sizes.SIZING, 595e-9, 153e-9, -1e-15)


def test_hand_currents_at_tt():
    corner = {"name": "tt_27c", "process": "tt", "vdd": 1.0, "temp": 27}
    i_c, i_lim = sim_link.hand_currents(corner, 16e6)
    ref = tomllib.loads(sizes.SIZING.read_text())["reference"]
    i_lim_na = tomllib.loads(sizes.SIZING.read_text())["clinv"]["i_lim_na"]
    # I_c and I_lim are N_c and N_1 units of one current; I_1 = I_lim at tt 27 C by the pick's rule
    assert i_c / i_lim == pytest.approx(ref["n_c"] / ref["n_1"], rel=1e-9, abs=0)
    assert i_lim == pytest.approx(i_lim_na * 1e-9, rel=0.1, abs=0)


def test_a_sizing_the_hand_model_does_not_describe_fails(tmp_path):
    text = sizes.SIZING.read_text()
    changed = re.sub(r"^m1 = \{(.*?)l = 0.35", r"m1 = {\1l = 0.5", text, count=1, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "sizing.toml"
    path.write_text(changed)
    with pytest.raises(sim_link.LinkError, match="M_1"):
        sim_link.hand_currents({"name": "tt_27c", "process": "tt", "vdd": 1.0, "temp": 27}, 16e6, path)


@pytest.mark.parametrize("text", ["tt_27c=594.6", "tt_27c=a,b", "=594.6,153", "tt_27c=-1,153", "tt_27c=594.6,inf"])
def test_garbled_currents_argument_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        sim_link.currents_arg(text)


def test_currents_argument():
    name, (i_c, i_lim) = sim_link.currents_arg("ss_0c=663.863,170.995")
    assert name == "ss_0c" and i_c == pytest.approx(663.863e-9) and i_lim == pytest.approx(170.995e-9)


# ---------------------------------------------------------------- judging a record

def wrdata(path, rec):
    """A record in ngspice wrdata's layout: a time column before each vector."""
    columns = []
    for name in ("data", "ph_tr", "out_1", "out_2", "j_1", "j_2", "bpsk"):
        columns += [rec["time"], rec[name]]
    np.savetxt(path, np.column_stack(columns))


def test_judge_reads_the_record_with_link_post(tmp_path):
    bits = sim_link.post_module().sent_bits()
    wrdata(tmp_path / "link.txt", synthetic(bits, trip=0.6))
    found = sim_link.judge(tmp_path / "link.txt", T, 1.0)
    assert found["bit_errors"] == 0
    # in-run V_M 0.6 V: the stretched side, 0.704 - 0.6 V
    assert found["margin_mv"] == pytest.approx(500 / 0.71 - 600, abs=4)
    for ramp in ("out_1", "out_2"):
        assert found[f"v_m_{ramp}_v"] == pytest.approx(0.6, abs=0.003)
        assert found[f"normal_peak_max_{ramp}_v"] == pytest.approx(0.25 / 0.71, abs=0.004)
        assert found[f"stretched_peak_min_{ramp}_v"] == pytest.approx(0.5 / 0.71, abs=0.004)
    assert found["t_high_ns"] == pytest.approx(T / 2 * 1e9, abs=0.3)
    assert found["t_low_ns"] == pytest.approx(T / 2 * 1e9, abs=0.3)


def test_judge_fails_on_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(sim_link.LinkError, match="missing"):
        sim_link.judge(tmp_path / "link.txt", T, 1.0)
    (tmp_path / "link.txt").write_text("0 1 0 1\n1 x 1 1\n")
    with pytest.raises(sim_link.LinkError):
        sim_link.judge(tmp_path / "link.txt", T, 1.0)


# ---------------------------------------------------------------- results file

RUN = {"command": "python3 -m osslinkcells.analysis.sim_link --write x.toml", "commit": "0123456", "dirty": False,
       "sizing": "design/sizing.toml", "sizing_sha256": "ab" * 32, "kit": "/kit/sky130A", "deck": "benches/link.sp",
       "c_x_ff": 0.0}


def case(corner="tt_27c", **changes):
    """A case's figures: the deck's and pre-run's from the committed records, the rest as a run gave them."""
    bias = sim_link.parse((RECORDS / "bias_record.txt").read_text(), sim_link.BIAS_FIGURES)
    found = {"corner": corner, "f_mhz": 16.0, "amp_v": 0.4, "i_c_from": "command line", "i_c_na": 594.619,
             "i_lim_na": 153.159, "sin_start_v": bias["sin_bias_v"], "sin_drift_mv": bias["sin_drift_mv"],
             "v_m_dc_v": bias["v_m_dc_v"], "bit_errors": 0, "margin_mv": 168.123,
             "v_m_out_1_v": 0.543565, "trips_out_1": 14, "normal_peak_max_out_1_v": 0.365894,
             "stretched_peak_min_out_1_v": 0.732999, "halves_out_1": 49,
             "v_m_out_2_v": 0.543587, "trips_out_2": 15, "normal_peak_max_out_2_v": 0.375463,
             "stretched_peak_min_out_2_v": 0.745501, "halves_out_2": 49, "t_high_ns": 31.122, "t_low_ns": 31.377}
    found["margin_mv"] = (found["v_m_out_2_v"] - found["normal_peak_max_out_2_v"]) * 1e3
    found.update(changes)
    return found


def results(tmp_path, text=None):
    path = tmp_path / "link.toml"
    path.write_text(text or sim_link.results_text(RUN, [case(), case("ss_0c")], path, "test"))
    return path


def test_results_round_trip(tmp_path):
    data = sim_link.read_results(results(tmp_path))
    assert data["run"] == RUN
    assert [c["corner"] for c in data["case"]] == ["tt_27c", "ss_0c"]
    assert data["case"][0]["margin_mv"] == pytest.approx(168.124)
    assert data["case"][0]["v_m_dc_v"] == pytest.approx(0.4807105)


def test_results_missing_a_figure_fail(tmp_path):
    text = results(tmp_path).read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("v_m_dc_v"))
    with pytest.raises(sim_link.LinkError, match="v_m_dc_v"):
        sim_link.read_results(results(tmp_path, cut + "\n"))


@pytest.mark.parametrize("old, new, match", [
    ("margin_mv = ", "margin_mv = \"", "not TOML"),
    ("t_high_ns = ", "t_high_ns = 'x' #", "t_high_ns"),
    ("bit_errors = 0", "bit_errors = 0.5", "bit_errors"),
    ("bit_errors = 0", "bit_errors = false", "bit_errors"),
    ("margin_mv = ", "margin_mv = 1", "least"),
    ("i_c_from = \"command line\"", "i_c_from = \"guess\"", "i_c_from"),
    ("dirty = false", "dirty = \"no\"", "dirty"),
    ("corner = \"ss_0c\"", "corner = \"tt_27c\"", "twice"),
    ("halves_out_2 = 49", "halves_out_2 = 49\nextra = 1.0", "unknown"),
])
def test_garbled_results_fail(tmp_path, old, new, match):
    text = results(tmp_path).read_text()
    assert old in text
    with pytest.raises(sim_link.LinkError, match=match):
        sim_link.read_results(results(tmp_path, text.replace(old, new)))


def test_foreign_or_missing_results_fail(tmp_path):
    with pytest.raises(sim_link.LinkError, match="missing"):
        sim_link.read_results(tmp_path / "none.toml")
    text = results(tmp_path).read_text().replace("sim_link --write", "sim_reference --write", 1)
    with pytest.raises(sim_link.LinkError, match="not written"):
        sim_link.read_results(results(tmp_path, text))


def test_results_text_refuses_a_short_case(tmp_path):
    short = {k: v for k, v in case().items() if k != "t_low_ns"}
    with pytest.raises(KeyError):
        sim_link.results_text(RUN, [short], tmp_path / "x.toml", "test")


def test_margin_in_the_results_is_the_ramps_least():
    # unequal sides in both orders: the least of the four is the margin
    for worst in ("normal_peak_max_out_1_v", "stretched_peak_min_out_2_v"):
        found = case()
        found[worst] = 0.50 if worst.startswith("normal") else 0.58
        sides = [found["v_m_out_1_v"] - found["normal_peak_max_out_1_v"],
                 found["stretched_peak_min_out_1_v"] - found["v_m_out_1_v"],
                 found["v_m_out_2_v"] - found["normal_peak_max_out_2_v"],
                 found["stretched_peak_min_out_2_v"] - found["v_m_out_2_v"]]
        found["margin_mv"] = min(sides) * 1e3
        data = tomllib.loads(sim_link.results_text(RUN, [found], "x.toml", "test"))
        assert data["case"][0]["margin_mv"] == pytest.approx(min(sides) * 1e3)
        assert protocol.decision_margin([found["normal_peak_max_out_1_v"]], [found["stretched_peak_min_out_1_v"]],
                                        found["v_m_out_1_v"]) * 1e3 >= data["case"][0]["margin_mv"] - 1e-9
