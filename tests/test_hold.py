import math

import pytest

from osslinkcells.analysis import hold

C_UNIT = 8e-15
H = hold.Hold(n_h=1, c_units=1, c_par=3e-15)


def test_capacitance_and_current():
    assert H.capacitance(C_UNIT) == pytest.approx(11e-15, rel=1e-9, abs=0)
    assert H.current(9e-9) == pytest.approx(9e-9, rel=1e-9, abs=0)


def test_trip_time_is_c_v_over_i():
    # 11 fF to 0.5 V at 9 nA: 611 ns
    assert hold.t_trip(H, 9e-9, C_UNIT, 0.5) == pytest.approx(11e-15 * 0.5 / 9e-9, rel=1e-9, abs=0)


def test_peak_doubles_with_twice_the_units():
    two = hold.Hold(n_h=2, c_units=1, c_par=3e-15)
    assert hold.peak(two, 9e-9, C_UNIT, 50e-9) == pytest.approx(2 * hold.peak(H, 9e-9, C_UNIT, 50e-9), rel=1e-9, abs=0)


@pytest.mark.parametrize("bad", [hold.Hold(0, 1, 0.0), hold.Hold(1, 0, 0.0), hold.Hold(1, 1, -1e-18),
                                 hold.Hold(1.5, 1, 0.0), hold.Hold(True, 1, 0.0)])
def test_bad_sizes_fail(bad):
    with pytest.raises(hold.HoldError):
        bad.check()


@pytest.mark.parametrize("value", [0.0, -1e-9, math.nan, None, "9n"])
def test_garbled_current_fails(value):
    with pytest.raises(hold.HoldError):
        H.current(value)


def test_longest_interval_takes_the_greater_in_both_orders():
    t = 62.5e-9
    # stretched: t_M + t_chain = 44 + 8 ns against a normal half of 31.25 ns
    assert hold.longest_interval(t, 44e-9, 8e-9) == pytest.approx(52e-9, rel=1e-9, abs=0)
    # normal half longer: t_M + t_chain = 20 + 1 ns against 31.25 ns (+ delta)
    assert hold.longest_interval(t, 20e-9, 1e-9, 0.04) == pytest.approx(0.54 * t, rel=1e-9, abs=0)
    assert hold.longest_interval(t, 20e-9, 1e-9, -0.04) == pytest.approx(0.54 * t, rel=1e-9, abs=0)


def test_longest_interval_refuses_a_trip_past_the_period():
    t = 62.5e-9
    hold.longest_interval(t, 60e-9, 2.4e-9)
    with pytest.raises(hold.HoldError):
        hold.longest_interval(t, 60e-9, 2.5e-9 + 1e-12)
    with pytest.raises(hold.HoldError):
        hold.longest_interval(t, 40e-9, 1e-9, 0.5)


def test_relaxation_halves_by_hand():
    up, down = hold.relaxation_halves(0.645, 0.413, 1.0, 10e-6)
    assert up == pytest.approx(10e-6 * math.log(0.587 / 0.355), rel=1e-9, abs=0)
    assert down == pytest.approx(10e-6 * math.log(0.645 / 0.413), rel=1e-9, abs=0)
    with pytest.raises(hold.HoldError):
        hold.relaxation_halves(0.413, 0.645, 1.0, 10e-6)
    with pytest.raises(hold.HoldError):
        hold.relaxation_halves(0.645, 0.413, 1.0, 0.0)


def test_figures_at_a_hand_point():
    # I_c 660 nA over 66 units: 10 nA a unit; 11 fF to 0.5 V: 550 ns
    got = hold.figures(H, "tt_27c", 16e6, 660e-9, 66, C_UNIT, 0.5, 44e-9, 8e-9)
    assert got.t_hold == pytest.approx(550e-9, rel=1e-9, abs=0)
    assert got.t_loss == pytest.approx(602e-9, rel=1e-9, abs=0)
    assert got.peak == pytest.approx(10e-9 * 52e-9 / 11e-15, rel=1e-9, abs=0)
    assert got.margin == pytest.approx(0.5 - got.peak, rel=1e-9, abs=0)
    with pytest.raises(hold.HoldError):
        hold.figures(H, "tt_27c", 16e6, 660e-9, 0, C_UNIT, 0.5, 44e-9, 8e-9)


def _row(name, margin, t_loss, t_hold=100e-9):
    return hold.Figures(name, 16e6, 0.5, 50e-9, 0.5 - margin, t_hold, t_loss)


def test_worst_in_both_orders():
    a, b = _row("a", 0.30, 1e-7), _row("b", 0.20, 1e-7)
    assert hold.worst([a, b], lambda r: r.margin).corner == "b"
    assert hold.worst([b, a], lambda r: r.margin).corner == "b"
    with pytest.raises(hold.HoldError):
        hold.worst([], lambda r: r.margin)


def test_meets_just_past_each_bound():
    ok = _row("a", 0.060, 1.0e-6, 1.0e-6)
    assert hold.meets([ok], 0.06, 1.0e-6, 2.0e-6)
    assert not hold.meets([_row("a", 0.0599, 1.0e-6, 1.0e-6)], 0.06, 1.0e-6, 2.0e-6)
    assert not hold.meets([_row("a", 0.060, 1.001e-6, 1.0e-6)], 0.06, 1.0e-6, 2.0e-6)
    assert not hold.meets([_row("a", 0.060, 1.0e-6, 1.001e-6)], 0.06, 1.0e-6, 2.0e-6)
    with pytest.raises(hold.HoldError):
        hold.meets([], 0.06, 1e-6, 2e-6)
