import re
from pathlib import Path

import pytest

from osslinkcells import sizes
from osslinkcells.analysis import sim_ramp
from conftest import CASES

FOLDER = CASES / "sim_ramp"
RECORD = (FOLDER / "record.txt").read_text()
RECORD_OVERLAP = (FOLDER / "record_overlap.txt").read_text()
T_OV = 4e-9
SIZING = FOLDER / "sizing.toml"
CORNER = {"name": "tt_27c", "process": "tt", "temp": 27.0, "vdd": 1.0}


# ---------------------------------------------------------------- the run's log

def test_every_figure():
    figures = sim_ramp.parse(RECORD)
    assert set(figures) == set(sim_ramp.figure_names())
    assert figures["t_end_ns"] == pytest.approx(501.0)
    assert figures["peak_7"] == pytest.approx(0.3766816)


def test_summary_of_the_record():
    found = sim_ramp.summary(sim_ramp.parse(RECORD), 594.6e-9)
    # out_2's normal peaks are halves 5, 9 and 13; the half after its stretched one is 7
    figures = sim_ramp.parse(RECORD)
    normal_2 = (figures["peak_5"] + figures["peak_9"] + figures["peak_13"]) / 3
    assert found["peak_normal_2_v"] == pytest.approx(normal_2)
    assert found["pedestal_2_mv"] == pytest.approx((figures["peak_7"] - normal_2) * 1e3)
    assert 20 < found["pedestal_2_mv"] < 30
    # x before the flip onto out_2 ends out_1's stretched half (half 6)
    assert found["x_flip_2_v"] == pytest.approx(figures["x_6"])
    assert found["y_flip_2_v"] > found["y_normal_v"]


def test_every_figure_with_the_overlap():
    figures = sim_ramp.parse(RECORD_OVERLAP, t_ov=T_OV)
    assert set(figures) == set(sim_ramp.figure_names(t_ov=T_OV))
    assert figures["t_end_ns"] == pytest.approx(505.0)
    found = sim_ramp.summary(figures, 563e-9, t_ov=T_OV)
    # release after out_1's stretched half (half 6) onto out_2; after the last normal half before a normal (half 9)
    assert found["x_release_2_v"] == figures["xr_6"] and found["y_release_2_v"] == figures["yr_6"]
    assert found["x_release_normal_v"] == figures["xr_9"]
    assert found["t_ov_ns"] == pytest.approx(4.0) and found["f_mhz"] == 16.0
    # the run's y still 5 mV over its level after a normal half when the capacitor leaves reset
    assert 0.003 < found["y_release_2_v"] - found["y_release_normal_v"] < 0.008
    # without the overlap the release figures are not asked for, and the record of 501 ns is whole
    assert "xr_6" not in sim_ramp.figure_names()


def test_missing_release_figure_raises():
    text = "\n".join(line for line in RECORD_OVERLAP.splitlines() if not line.startswith("yr_6 "))
    with pytest.raises(sim_ramp.RampError, match="yr_6"):
        sim_ramp.parse(text, t_ov=T_OV)
    # the overlap's run ends t_ov later: a record 4 ns short fails
    with pytest.raises(sim_ramp.RampError, match="step limit"):
        sim_ramp.parse(RECORD_OVERLAP.replace("t_end_ns = 5.050000e+02", "t_end_ns = 5.010000e+02"), t_ov=T_OV)


def test_missing_figure_raises():
    text = "\n".join(line for line in RECORD.splitlines() if not line.startswith("peak_7 "))
    with pytest.raises(sim_ramp.RampError, match="peak_7"):
        sim_ramp.parse(text)


@pytest.mark.parametrize("value", ["nan", "3.9e-01x", "", "inf"])
def test_garbled_figure_raises(value):
    line = next(line for line in RECORD.splitlines() if line.startswith("x_6 "))
    with pytest.raises(sim_ramp.RampError, match="x_6"):
        sim_ramp.parse(RECORD.replace(line, f"x_6 = {value}"))


def test_figure_twice_raises():
    with pytest.raises(sim_ramp.RampError, match="twice"):
        sim_ramp.parse(RECORD + "y_3 = 7.4e-01\n")


def test_run_stopped_short_raises():
    with pytest.raises(sim_ramp.RampError, match="step limit"):
        sim_ramp.parse(RECORD.replace("t_end_ns = 5.010000e+02", "t_end_ns = 2.2e+02"))


# ---------------------------------------------------------------- results file

def _case(tmp_path, name):
    """A committed case without its first line (which says it is a test case)."""
    path = tmp_path / "ramp.toml"
    path.write_text((FOLDER / name).read_text().split("\n", 1)[1])
    return path


def test_results_case_reads(tmp_path):
    data = sim_ramp.read_results(_case(tmp_path, "results.toml"))
    assert [(c["corner"], c["variant"]) for c in data["case"]] == [
        (corner, variant) for corner in ("tt_27c", "ss_0c", "ff_100c") for variant in sim_ramp.VARIANTS]
    assert all(c["t_ov_ns"] == 0.0 for c in data["case"])
    assert data["case"][1]["pedestal_2_mv"] == pytest.approx(25.4134)


def test_results_round_trip(tmp_path):
    data = sim_ramp.read_results(_case(tmp_path, "results.toml"))
    found = [(c["corner"], c["variant"], c) for c in data["case"]]
    command = f"{sim_ramp.COMMAND} --write x.toml"
    path = tmp_path / "again.toml"
    path.write_text(sim_ramp.results_text(data["run"], found, command))
    assert sim_ramp.read_results(path) == {"run": data["run"], "case": data["case"]}


def test_results_with_the_overlap_read(tmp_path):
    data = sim_ramp.read_results(_case(tmp_path, "results_overlap.toml"))
    runs = [(c["corner"], c["f_mhz"]) for c in data["case"]][::2]
    assert runs == [(name, 16.0) for name in sim_ramp.CORNERS] + [("fs_100c", 21.0)]
    assert all(c["t_ov_ns"] == 4.0 and "x_release_1_v" in c for c in data["case"])
    found = [(c["corner"], c["variant"], c) for c in data["case"]]
    path = tmp_path / "again.toml"
    path.write_text(sim_ramp.results_text(data["run"], found, f"{sim_ramp.COMMAND} --write x.toml"))
    assert sim_ramp.read_results(path)["case"] == data["case"]


@pytest.mark.parametrize("old, new, match", [
    ("x_release_2_v = ", "x_release_3_v = ", "x_release_2_v"),          # missing with the overlap
    ("y_release_normal_v = ", "y_release_normal_v = \"", "not TOML"),
    ("t_ov_ns = 4.0", "t_ov_ns = -4.0", "below 0"),
    ("t_ov_ns = 4.0", "t_ov_ns = 0.0", "unknown keys"),                 # release figures without the overlap
])
def test_results_with_the_overlap_garbled_fail(tmp_path, old, new, match):
    path = _case(tmp_path, "results_overlap.toml")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sim_ramp.RampError, match=match):
        sim_ramp.read_results(path)


def test_results_missing_figure_fails(tmp_path):
    with pytest.raises(sim_ramp.RampError, match="pedestal_2_mv"):
        sim_ramp.read_results(_case(tmp_path, "results_missing.toml"))


def test_results_garbled_figure_fails(tmp_path):
    with pytest.raises(sim_ramp.RampError, match="x_flip_1_v"):
        sim_ramp.read_results(_case(tmp_path, "results_garbled.toml"))


@pytest.mark.parametrize("old, new, match", [
    ("i_c_na = ", "i_c_na = \"", "not TOML"),
    ("variant = \"bare\"", "variant = \"clamp\"", "variant"),
    ("dirty = true", "dirty = 1", "dirty"),
    ("# Generated by: python3", "# Written by: python3", "not written by"),
])
def test_results_garbled_fails(tmp_path, old, new, match):
    path = _case(tmp_path, "results.toml")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sim_ramp.RampError, match=match):
        sim_ramp.read_results(path)


def test_results_missing_file_and_case_twice_fail(tmp_path):
    with pytest.raises(sim_ramp.RampError, match="missing"):
        sim_ramp.read_results(tmp_path / "none.toml")
    path = _case(tmp_path, "results.toml")
    text = path.read_text()
    first = text[text.index("[[case]]"):text.index("[[case]]", text.index("[[case]]") + 1)]
    path.write_text(text + "\n" + first)
    with pytest.raises(sim_ramp.RampError, match="twice"):
        sim_ramp.read_results(path)


# ---------------------------------------------------------------- against the model

def test_compare_band_just_past_each_limit():
    # 20 mV predicted: band 30 % = 6 mV; 5 mV predicted: band 3 mV (the floor).
    assert sim_ramp.compare(25.9, 0.020) == (True, pytest.approx(6.0))
    assert sim_ramp.compare(26.1, 0.020)[0] is False
    assert sim_ramp.compare(14.1, 0.020)[0] is True
    assert sim_ramp.compare(13.9, 0.020)[0] is False
    assert sim_ramp.compare(7.9, 0.005) == (True, pytest.approx(3.0))
    assert sim_ramp.compare(8.1, 0.005)[0] is False
    # a factor of 2 on the pedestal is caught either way
    assert sim_ramp.compare(40.0, 0.020)[0] is False
    assert sim_ramp.compare(10.0, 0.020)[0] is False


@pytest.mark.parametrize("bad", [float("nan"), None, True, "20"])
def test_compare_garbled_input_fails(bad):
    with pytest.raises(sim_ramp.RampError, match="not a number"):
        sim_ramp.compare(bad, 0.02)
    with pytest.raises(sim_ramp.RampError, match="not a number"):
        sim_ramp.compare(20.0, bad)


def test_worst_pedestal_in_both_orders():
    assert sim_ramp.worst_pedestal({"pedestal_1_mv": 24.8, "pedestal_2_mv": 25.4}) == 25.4
    assert sim_ramp.worst_pedestal({"pedestal_1_mv": 25.4, "pedestal_2_mv": 24.8}) == 25.4


def test_run_levels_take_the_lesser_drop():
    figures = {"x_normal_v": 0.515, "x_flip_1_v": 0.706, "x_flip_2_v": 0.707, "peak_stretched_1_v": 0.680,
               "peak_stretched_2_v": 0.679}
    assert sim_ramp.run_levels(figures) == {"v_floor": 0.515, "v_switch": pytest.approx(0.027)}
    figures.update(x_flip_1_v=0.709, x_flip_2_v=0.704)
    assert sim_ramp.run_levels(figures)["v_switch"] == pytest.approx(0.024)


def test_predicted_needs_a_known_variant():
    with pytest.raises(sim_ramp.RampError, match="variant"):
        sim_ramp.predicted(None, "clamp")


# ---------------------------------------------------------------- sizes and deck

def test_load_reads_the_ramp_core():
    table = sim_ramp.load(SIZING)
    assert table["ramp_core"]["cascode_units"] == 4
    assert table["ramp_core"]["cascode"].fingers == 4 and table["ramp_core"]["cascode"].l == 0.35
    assert table["reference"]["n_c"] == 66


@pytest.mark.parametrize("old, new, match", [
    (r"^cascode_units = .*$", "", "cascode_units"),
    (r"^cascode_diode = .*$", "", "cascode_diode"),
    (r"^t_ov_ns = .*$", "", "t_ov_ns"),
    (r"^\[ramp_core\]$", "[elsewhere]", "ramp_core"),
])
def test_load_fails_without_a_ramp_core_entry(tmp_path, old, new, match):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(old, new, SIZING.read_text(), flags=re.M))
    with pytest.raises(sizes.SizingError, match=match):
        sim_ramp.load(path)


@pytest.mark.parametrize("value, ok", [("31.2", True), ("31.3", False), ("0.1", True), ("0", False), ("-0.1", False)])
def test_load_t_ov_just_inside_and_past_half_a_period(tmp_path, value, ok):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"^t_ov_ns = .*$", f"t_ov_ns = {value}", SIZING.read_text(), flags=re.M))
    if ok:
        assert sim_ramp.load(path)["ramp_core"]["t_ov_ns"] == float(value)
    else:
        with pytest.raises(sizes.SizingError, match="t_ov_ns"):
            sim_ramp.load(path)


def test_load_fails_on_a_fraction_of_a_unit(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("cascode_units = 4", "cascode_units = 2.5"))
    with pytest.raises(sizes.SizingError, match="whole number"):
        sim_ramp.load(path)


class _Model:
    pedestal_bare = 0.04
    pedestal_normal_bare = 0.003
    pedestal = 0.02
    pedestal_normal = 0.001


def test_predicted_is_over_the_normal_half():
    point = sim_ramp.Point(594.6e-9, 0.48, 52.3e-15, _Model())
    assert sim_ramp.predicted(point, "bare") == pytest.approx(0.037)
    assert sim_ramp.predicted(point, "cascode") == pytest.approx(0.019)


def _deck(variant, t_ov_ns=None, f=sim_ramp.F):
    table = sim_ramp.load(SIZING)
    if t_ov_ns is not None:
        table["ramp_core"]["t_ov_ns"] = t_ov_ns
    point = sim_ramp.Point(594.6e-9, 0.48, 52.3e-15, _Model())
    return sim_ramp.deck(CORNER, variant, table, point, f, kit=Path("nokit"))


def _line(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_deck_bare_puts_the_array_on_x():
    text = _deck("bare")
    array = _line(text, "XA")
    assert array[1:5] == ["x", "vbias", "vdd", "vdd"] and "mult=66" in array and "m=66" in array
    # the drawn drains: 33 regions of 0.28 x 0.42 um shared by 66 fingers
    assert "ad=0.0588" in array and "pd=0.7" in array
    assert "XC" not in [line.split()[0] for line in text.splitlines() if line.strip()]
    assert _line(text, "cwire")[1] == "x"
    assert ".lib nokit/libs.tech/combined/sky130.lib.spice tt" in text


def test_deck_cascode_puts_the_array_on_y():
    text = _deck("cascode")
    assert _line(text, "XA")[1] == "y"
    assert _line(text, "XC")[1:5] == ["x", "vcas", "y", "vdd"] and "mult=4" in _line(text, "XC")
    assert _line(text, "XD")[1:4] == ["vcas", "vcas", "vdd"]
    assert float(_line(text, "ib")[3]) == pytest.approx(4 * 594.6e-9 / 66, rel=1e-4)
    assert _line(text, "cwire")[1] == "y" and _line(text, "cshort")[1] == "x"
    # out_1 ramps while bpsk is high: its switch's gate is bpsk_b, its reset's a copy of bpsk_b 4 ns later
    assert _line(text, "XS1")[1:3] == ["out_1", "bpsk_b"] and _line(text, "XR1")[1:3] == ["out_1", "rst_1"]
    assert _line(text, "XR2")[1:3] == ["out_2", "rst_2"]


def _pwl(text, name):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(name + " "))
    points = []
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        points.append(tuple(float(v) for v in line[2:].replace(")", " ").split()))
    return points


def test_deck_reset_copies_are_delayed_by_t_ov():
    text = _deck("cascode")
    for rst, bpsk in (("vr1", "vbb"), ("vr2", "vb")):
        delayed, steering = _pwl(text, rst), _pwl(text, bpsk)
        assert len(delayed) == len(steering) > 20
        assert all(t_r == pytest.approx(t + 4e-9, abs=1e-15) and v_r == v for (t_r, v_r), (t, v) in zip(delayed, steering))
    # the run lasts t_ov longer, so the last release is measured
    assert "tran 2e-11 5.05e-07" in text
    # without the overlap the resets sit on bpsk_b and bpsk themselves
    plain = _deck("cascode", t_ov_ns=0.0)
    assert _line(plain, "XR1")[1:3] == ["out_1", "bpsk_b"] and _line(plain, "XR2")[1:3] == ["out_2", "bpsk"]
    assert "rst_1" not in plain and "xr_" not in plain


def test_deck_t_ov_just_inside_and_past_the_half():
    # 21 MHz: half 23.81 ns, less the peak window's 2 ns start
    _deck("bare", t_ov_ns=21.7, f=21e6)
    with pytest.raises(sim_ramp.RampError, match="no ramp"):
        _deck("bare", t_ov_ns=21.9, f=21e6)


def test_deck_unknown_variant_fails():
    with pytest.raises(sim_ramp.RampError, match="variant"):
        _deck("clamp")


def test_halves_hold_one_stretched_half_on_each_capacitor():
    found = sim_ramp.halves()
    stretched = [h for h in found if h["kind"] == "stretched"]
    assert sorted(h["ramp"] for h in stretched) == ["out_1", "out_2"]
    assert all(h["end"] - h["start"] == pytest.approx(62.5e-9) for h in stretched)
    after = [k for k, h in enumerate(found) if h["kind"] == "after"]
    assert all(found[k - 1]["kind"] == "stretched" and found[k]["ramp"] != found[k - 1]["ramp"] for k in after)
