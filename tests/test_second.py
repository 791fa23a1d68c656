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
