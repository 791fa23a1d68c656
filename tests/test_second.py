from __future__ import annotations

from pathlib import Path

import pytest

from osslinkcells.analysis import second
from osslinkcells.analysis.second import SecondError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def results():
    return second.load(CASES / "second_results.toml")


# ---------------------------------------------------------------- reading

def test_load_reads_the_run_and_the_cases(results):
    assert results["run"]["commit"] == "0123456789abcdef"
    assert len(results["cases"]) == 3


@pytest.mark.parametrize("name, message", [
    ("second_missing.toml", "missing"),
    ("second_garbled.toml", "second_garbled"),
    ("second_no_commit.toml", r"\[run\] must hold"),
    ("second_no_generator.toml", "generator"),
])
def test_load_refuses_a_missing_or_garbled_file(name, message):
    with pytest.raises(SecondError, match=message):
        second.load(CASES / name)


def test_the_committed_results_pass_their_producers_readers():
    from osslinkcells.analysis import sim_reference, sim_tracking
    found = second.load_checked(second.REFERENCE, sim_reference.read_results, sim_reference.ReferenceError)
    assert found["cases"]
    found = second.load_checked(second.TRACKING, sim_tracking.read_results, sim_tracking.TrackingError)
    assert found["cases"]


def test_a_file_the_producer_did_not_write_fails_its_reader():
    from osslinkcells.analysis import sim_reference
    with pytest.raises(SecondError, match="second_results"):
        second.load_checked(CASES / "second_results.toml", sim_reference.read_results, sim_reference.ReferenceError)


def test_case_picks_exactly_one(results):
    # f_after_mhz None: the key is absent, so the step case does not match
    assert second.case(results, corner="tt_27c", f_mhz=16.0, f_after_mhz=None)["i_c_na"] == 600.0
    assert second.case(results, corner="tt_27c", f_after_mhz=18.0)["t_settle_us"] == 0.5
    with pytest.raises(SecondError, match="2 cases"):
        second.case(results, corner="tt_27c")
    with pytest.raises(SecondError, match="0 cases"):
        second.case(results, corner="ff_100c")


def test_figure_refuses_a_missing_or_non_finite_value(results):
    assert second.figure(second.case(results, corner="tt_27c", f_after_mhz=None), "i_c_na") == 600.0
    with pytest.raises(SecondError, match="ripple_pct"):
        second.figure(second.case(results, corner="tt_27c", f_after_mhz=None), "ripple_pct")
    with pytest.raises(SecondError, match="i_c_na"):
        second.figure(second.case(results, corner="ss_0c"), "i_c_na")
    with pytest.raises(SecondError, match="flag"):
        second.figure({"corner": "tt_27c", "flag": True}, "flag")


# ---------------------------------------------------------------- tolerances

def test_relative_just_inside_and_past_both_ways():
    assert second.within_relative(100.0, 109.9, 0.10)
    assert not second.within_relative(100.0, 110.1, 0.10)
    assert second.within_relative(100.0, 90.1, 0.10)
    assert not second.within_relative(100.0, 89.9, 0.10)
    with pytest.raises(SecondError):
        second.within_relative(0.0, 1.0, 0.10)


def test_factor_catches_a_factor_of_two_either_way():
    assert second.within_factor(1.0, 1.49, 1.5)
    assert second.within_factor(1.49, 1.0, 1.5)
    assert not second.within_factor(1.0, 2.0, 1.5)
    assert not second.within_factor(2.0, 1.0, 1.5)
    with pytest.raises(SecondError):
        second.within_factor(1.0, 0.0, 1.5)
    with pytest.raises(SecondError):
        second.within_factor(1.0, 1.0, 0.9)


def test_absolute_just_inside_and_past():
    assert second.within_absolute(0.70, 0.734, 0.035)
    assert not second.within_absolute(0.70, 0.736, 0.035)
    assert not second.within_absolute(0.736, 0.70, 0.035)


# ---------------------------------------------------------------- freshness

def test_run_name_and_freshness(results, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[block]\n")
    name, fresh = second.run_name(results, sizing)
    assert name == "`python3 -m osslinkcells.analysis.sim_reference --write x.toml` at 0123456"
    assert not fresh
    results["run"]["sizing_sha256"] = second.sha256(sizing)
    assert second.run_name(results, sizing)[1]
    with pytest.raises(SecondError, match="missing"):
        second.sha256(tmp_path / "none.toml")


def test_verdicts():
    assert second.verdict(True, True) == "agrees"
    assert second.verdict(False, True) == "MISS"
    assert second.verdict(True, False).startswith("stale")
    rows = [second.Row("a", "b", "1", "1", "0", "agrees", "r"), second.Row("a", "b", "1", "1", "0", "stale: x", "r")]
    assert second.stale(rows) and not second.stale(rows[:1])


# ---------------------------------------------------------------- cell benches, link stand-in, hold

def _dropped(tmp_path, name: str) -> Path:
    """A committed producer's case without its first line (which says it is a test case)."""
    text = (CASES / name).read_text()
    path = tmp_path / Path(name).name
    path.write_text(text.partition("\n")[2] if text.startswith("# A test case") else text)
    return path


def _pick(hold_units=(2, 1)):
    from osslinkcells.analysis import hold, pick
    loop = pick.loop_for(17, 20, 66)
    design = pick.design_for(150e-9, 0.84, 0.0)
    return pick.Pick(design, [], "c", "rc_servo", 66, 20, [], loop, hold=hold.Hold(*hold_units, 5e-15))


def test_hold_rows_judge_each_case_and_refuse_another_hold(tmp_path):
    from osslinkcells.analysis import sim_hold
    path = _dropped(tmp_path, "sim_hold/results.toml")
    results = second.load_checked(path, sim_hold.read_results, sim_hold.HoldError)
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("x")
    results["run"]["sizing_sha256"] = second.sha256(sizing)
    rows = second.hold_rows(_pick(), results, sizing)
    assert len(rows) == 3 * len(results["cases"])
    # tt_27c: the trip 396 ns against 419 simulated agrees; the peak 63 mV against 44.5 misses 15 %
    assert (rows[0].verdict, rows[1].verdict, rows[2].verdict) == ("MISS", "agrees", "agrees")
    with pytest.raises(SecondError, match="n_h"):
        second.hold_rows(_pick((1, 1)), results, sizing)


def _cells_data(delta_bench: float):
    row = {"corner": "tt_27c", "clinv_v_m_v": 0.4798, "schmitt_delta": delta_bench}
    return {"run": {"command": "c", "commit": "0123456789abcdef", "dirty": False, "sizing_sha256": "x"},
            "corner": [row]}


def test_cells_rows_just_inside_and_past_the_delta_band(table, corners, tmp_path):
    from osslinkcells.analysis import schmitt
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("x")
    data = _cells_data(0.0)
    data["run"]["sizing_sha256"] = second.sha256(sizing)
    tt = [corners["tt_27c"]]
    for model, verdict in ((0.0099, "agrees"), (-0.0099, "agrees"), (0.0101, "MISS"), (-0.0101, "MISS")):
        delays = {"tt_27c": schmitt.Delays(model, 5e-9, 4e-9, 0.5, 0.65, 0.4)}
        rows = second.cells_rows(_pick(), table, tt, data, sizing, delays)
        assert rows[-1].verdict == verdict
    # the model's V_M within 10 mV of 479.8 mV at tt_27c
    assert rows[0].verdict == "agrees"
    with pytest.raises(SecondError, match="ss_0c"):
        second.cells_rows(_pick(), table, [corners["ss_0c"]], data, sizing, delays)


def test_link_rows_predict_the_stand_in(table, corners, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("x")
    case_ = {"corner": "tt_27c", "f_mhz": 16.0, "i_c_na": 594.6, "i_lim_na": 153.2, "v_m_dc_v": 0.4807,
             "v_m_out_1_v": 0.5436, "v_m_out_2_v": 0.5436, "margin_mv": 168.1}
    results = {"run": {"command": "c", "commit": "0123456789abcdef", "dirty": False,
                       "sizing_sha256": second.sha256(sizing), "c_x_ff": 0.0}, "cases": [case_]}
    rows = second.link_rows(_pick(), table, list(corners.values()), results, sizing, {"tt_27c": -0.003})
    assert [r.figure for r in rows] == ["V_M, DC trip at the run's I_lim (mV)", "V_M in the run (mV)",
                                        "decision margin (mV)"]
    # a margin 50 mV off is a miss
    case_["margin_mv"] = float(rows[2].predicted) + 50.0
    assert second.link_rows(_pick(), table, list(corners.values()), results, sizing, {"tt_27c": -0.003})[2].verdict == "MISS"


def test_ramp_rows_judge_each_case_at_its_own_levels(table, corners, tmp_path):
    from osslinkcells.analysis import sim_ramp
    path = _dropped(tmp_path, "sim_ramp/results_overlap.toml")
    results = second.load_checked(path, sim_ramp.read_results, sim_ramp.RampError)
    sizing = CASES / "sim_ramp" / "sizing.toml"
    results["run"]["sizing_sha256"] = second.sha256(sizing)
    rows = second.ramp_rows(table, list(corners.values()), results, sizing)
    assert len(rows) == len(results["cases"])
    assert all(r.verdict in ("agrees", "MISS") for r in rows)
    # the cascode at tt_27c agrees (4.9 mV simulated), the bare x there misses (24.3 against 18.0)
    found = {r.where.split(",")[0] + r.where.split(",")[2]: r.verdict for r in rows if "16 MHz" in r.where}
    assert found["tt_27c cascode"] == "agrees" and found["tt_27c bare"] == "MISS"
    results["cases"][0]["variant"] = "nocascode"
    with pytest.raises(SecondError, match="nocascode"):
        second.ramp_rows(table, list(corners.values()), results, sizing)
