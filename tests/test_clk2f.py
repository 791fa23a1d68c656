import math

import pytest

from osslinkcells.analysis import clk2f

ALTERNATING = [k % 2 for k in range(24)]
EQUAL = [1] * 24


@pytest.mark.parametrize("x, alternating, equal", [(0.3, 2, 4), (0.7, 2, 2), (1.2, 1, 2)])
def test_merged_events_by_hand(x, alternating, equal):
    # past the first period every period has the same count
    assert set(clk2f.merged_events(ALTERNATING, x)[1:-1]) == {alternating}
    assert set(clk2f.merged_events(EQUAL, x)[1:-1]) == {equal}


def test_merged_events_just_past_each_bound():
    assert set(clk2f.merged_events(ALTERNATING, 0.999)[1:-1]) == {2}
    assert set(clk2f.merged_events(ALTERNATING, 1.001)[1:-1]) == {1}
    assert set(clk2f.merged_events(EQUAL, 0.499)[1:-1]) == {4}
    assert set(clk2f.merged_events(EQUAL, 0.501)[1:-1]) == {2}


@pytest.mark.parametrize("x, bounds", [(0.0, (0.5, 1.0)), (-1.0, (0.5, 1.0)), (0.7, (1.0, 0.5)), (0.7, (0.0, 1.0))])
def test_merged_events_refuses_bad_figures(x, bounds):
    with pytest.raises(clk2f.Clk2fError):
        clk2f.merged_events(EQUAL, x, *bounds)


def test_merged_events_refuses_a_garbled_pattern():
    with pytest.raises(ValueError):
        clk2f.merged_events([1, 2, 0], 0.7)


def test_events_per_period_and_states_by_hand():
    # p = 1 past T: 2 - 1 = 1 event, x_eq = 0.7 * 2 / 1 = 1.4 holds; p = 0 under T/2: 4 events, x_eq = 0.35 holds
    assert clk2f.events_per_period(1.0, 1.5) == pytest.approx(1.0)
    assert clk2f.events_per_period(0.0, 0.3) == pytest.approx(4.0)
    stuck, runaway = clk2f.states(1.0)
    assert (stuck.x_eq, stuck.holds, runaway.holds) == (pytest.approx(1.4), True, False)
    stuck, runaway = clk2f.states(0.0)
    assert (runaway.x_eq, runaway.holds, stuck.holds) == (pytest.approx(0.35), True, False)
    assert clk2f.stuck_density() == pytest.approx(0.6)


def test_stuck_just_either_side_of_its_density():
    assert clk2f.states(0.61)[0].holds
    assert not clk2f.states(0.59)[0].holds


def test_acquire_from_zero_on_equal_bits_but_not_on_alternating():
    locked, _ = clk2f.acquire(EQUAL * 3, math.inf, 4)
    assert locked is not None
    locked, trace = clk2f.acquire(ALTERNATING * 3, math.inf, 4)
    assert locked is None and trace[-1] == pytest.approx(1.4, rel=0.02)


def test_acquire_refuses_a_lag_under_one_period():
    with pytest.raises(clk2f.Clk2fError):
        clk2f.acquire(EQUAL, math.inf, 0.5)


def test_band_and_cusp_by_hand():
    h, e = clk2f.band(0.65, 0.39, 0.50)
    assert (h, e) == (pytest.approx(0.13), pytest.approx(0.02))
    c = clk2f.cusp(h, e, 1.0, 21e6)
    # 2 * 0.11 / (1.0 * 2 pi 21 MHz) = 1.667 ns
    assert c.height == pytest.approx(0.11)
    assert c.duration == pytest.approx(1.667e-9, rel=1e-3)


@pytest.mark.parametrize("e", [0.02, -0.02])
def test_cusp_takes_the_nearer_threshold_in_both_senses(e):
    assert clk2f.cusp(0.1, e, 0.4, 16e6).height == pytest.approx(0.08)


def test_comparator_current_by_hand_and_without_overdrive():
    # 0.0337 * 5 fF * 1 V / (0.1 V * 1.56 ns) = 1.08 uA
    c = clk2f.Cusp(0.1, 1.56e-9)
    assert clk2f.comparator_current(c, 0.0337, 1.0) == pytest.approx(1.08e-6, rel=1e-2)
    assert math.isinf(clk2f.comparator_current(clk2f.cusp(0.05, 0.06, 1.0, 21e6), 0.0337, 1.0))


def test_band_refuses_swapped_trips():
    with pytest.raises(clk2f.Clk2fError):
        clk2f.band(0.39, 0.65, 0.5)
