from __future__ import annotations

import dataclasses
import math
import tomllib

import pytest

from osslinkcells import sizes
from osslinkcells.analysis import bias, pick, schmitt, window
from osslinkcells.analysis.pick import CornerFigures, SizingError

NS = 1e-9


def _row(corner: str = "tt_27c", **values) -> CornerFigures:
    """A CornerFigures of made-up figures: zero unless given."""
    fields = {f.name: 0.0 for f in dataclasses.fields(CornerFigures)}
    fields["corner"] = corner
    fields.update(values)
    return CornerFigures(**fields)


# ---------------------------------------------------------------- mirror

def test_mirror_units_by_hand():
    n_c, n_r = pick.mirror_units(2.12)
    assert n_c >= 50
    assert abs(n_c / n_r - 2.12) / 2.12 < 0.01
    # 53 / 25 = 2.12 exactly is the least N_r that reaches it
    assert (n_c, n_r) == (53, 25)


@pytest.mark.parametrize("k", [0.5, 1.0, 2.12, 2.5, 3.7, 100.0])
def test_one_step_is_at_most_two_percent(k):
    n_c, n_r = pick.mirror_units(k)
    assert 1 / n_c <= 0.02
    assert abs(n_c / n_r - k) / k < 0.01


def test_mirror_units_just_past_fifty():
    # A step of 2 % allows 50 units for k = 1; a step of 1/50.5 needs 51.
    assert pick.mirror_units(1.0) == (50, 50)
    n_c, n_r = pick.mirror_units(1.0, step_max=1 / 50.5)
    assert n_c == 51 and n_c / n_r == pytest.approx(1.0)


def test_mirror_units_of_no_ratio_raises():
    with pytest.raises(SizingError, match="positive"):
        pick.mirror_units(0.0)
    with pytest.raises(SizingError, match="positive"):
        pick.mirror_units(-2.0)


def test_mirror_units_out_of_reach_raises():
    """k = 0.2 needs N_r = 250 for N_c = 50; the search stops at N_r = 199, where 50/199 = 0.251
    is 26 % off k. A ratio it cannot reach must be an error, never a silent 26 % step of I_c."""
    try:
        n_c, n_r = pick.mirror_units(0.2)
    except SizingError:
        return
    assert abs(n_c / n_r - 0.2) / 0.2 < 0.01, f"mirror_units(0.2) returned {n_c}/{n_r} = {n_c / n_r:.4f}"


# ---------------------------------------------------------------- centre

def test_centre_by_hand():
    # One corner, t = 50 ns in 40..60 ns: s = 1; t = 25 ns: s = 2.
    assert pick.centre([50 * NS], [40 * NS], [60 * NS]) == pytest.approx(1.0, rel=1e-9)
    assert pick.centre([25 * NS], [40 * NS], [60 * NS]) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_centre_equalises_the_worst_margins(order):
    # Both corners in 30..70 ns, t_M 40 and 50 ns: the worst lower margin is 40 s - 30 (the
    # short t_M), the worst upper 70 - 50 s (the long one); equal at s = 100/90 = 1.1111,
    # each margin 14.44 ns.
    t, lo, hi = [40 * NS, 50 * NS], [30 * NS, 30 * NS], [70 * NS, 70 * NS]
    t, lo, hi = ([x[i] for i in order] for x in (t, lo, hi))
    s = pick.centre(t, lo, hi)
    assert s == pytest.approx(100 / 90, rel=1e-9)
    lower = min(s * a - b for a, b in zip(t, lo))
    upper = min(b - s * a for a, b in zip(t, hi))
    assert lower == pytest.approx(upper, abs=1e-18)
    assert lower == pytest.approx(14.444 * NS, rel=1e-4)


def test_centre_with_unequal_bounds_by_hand():
    # Corner A: t 40 ns in 35..60 ns; corner B: t 50 ns in 30..70 ns. The worst lower margin is
    # A's 40 s - 35, the worst upper B's 70 - 50 s: equal at s = 105/90 = 1.1667, where A's
    # lower and B's upper are 11.67 ns and B's lower (28.33) and A's upper (13.33) are greater.
    s = pick.centre([40 * NS, 50 * NS], [35 * NS, 30 * NS], [60 * NS, 70 * NS])
    assert s == pytest.approx(105 / 90, rel=1e-9)
    assert pick.centre([50 * NS, 40 * NS], [30 * NS, 35 * NS], [70 * NS, 60 * NS]) == pytest.approx(s, rel=1e-12)


def test_centre_refuses_unequal_lists_and_no_balance():
    with pytest.raises(SizingError, match="equal lists"):
        pick.centre([40 * NS, 50 * NS], [30 * NS], [70 * NS, 70 * NS])
    with pytest.raises(SizingError, match="equal lists"):
        pick.centre([40 * NS], [30 * NS], [70 * NS, 70 * NS])
    with pytest.raises(SizingError, match="equal lists"):
        pick.centre([], [], [])
    # The scale is searched over 0.1 to 10: a balance at s = 0.11 is found, one at s = 0.09 is not.
    assert pick.centre([100 * NS], [10 * NS], [12 * NS]) == pytest.approx(0.11, rel=1e-9)
    with pytest.raises(SizingError, match="balances"):
        pick.centre([100 * NS], [8 * NS], [10 * NS])
    with pytest.raises(SizingError, match="balances"):
        pick.centre([1 * NS], [10 * NS], [10.2 * NS])


# ---------------------------------------------------------------- worst

def test_worst_in_both_orders():
    a, b = _row("ss_0c", margin=1 * NS), _row("ff_100c", margin=3 * NS)
    assert pick.worst([a, b], lambda r: r.margin) is a
    assert pick.worst([b, a], lambda r: r.margin) is a
    with pytest.raises(SizingError, match="no rows"):
        pick.worst([], lambda r: r.margin)


# ---------------------------------------------------------------- input bias

def _scheme(name: str, delta: float) -> schmitt.Scheme:
    return schmitt.Scheme(name, 0.55, 0.45, 0.5, 0.05, delta)


def _deltas(fixed: tuple[float, float], rc_servo: tuple[float, float], replica: float = 0.0) -> dict:
    """Two corners; replica and servo at a least |delta| that the pick must not take."""
    return {corner: {"fixed": _scheme("fixed", fixed[i]), "replica": _scheme("replica", replica),
                     "servo": _scheme("servo", 0.0), "rc_servo": _scheme("rc_servo", rc_servo[i])}
            for i, corner in enumerate(("tt_27c", "ss_0c"))}


def test_input_bias_fixed_better():
    # worst |delta|: fixed 0.02, rc_servo 0.05 (its sign negative)
    assert pick.pick_input_bias(_deltas(fixed=(0.01, -0.02), rc_servo=(-0.05, 0.005))) == "fixed"


def test_input_bias_rc_servo_better():
    # the same values swapped between the schemes: worst |delta| fixed 0.05, rc_servo 0.02
    assert pick.pick_input_bias(_deltas(fixed=(-0.05, 0.005), rc_servo=(0.01, -0.02))) == "rc_servo"


def test_input_bias_judges_the_worst_corner_not_the_first():
    # fixed is better at the first corner (0.001 < 0.03) but worse at the second (0.04 > 0.03)
    assert pick.pick_input_bias(_deltas(fixed=(0.001, 0.04), rc_servo=(0.03, 0.03))) == "rc_servo"


# ---------------------------------------------------------------- stretch verdict

def test_stretch_met():
    # 11 to 21 MHz at delta 0 and no delays: 45.45 ns < t_M < 47.62 ns
    rows = [_row("tt_27c", t_m=46.5 * NS), _row("ss_0c", t_m=46.0 * NS)]
    assert pick.stretch_verdict(rows)["verdict"] == "met"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stretch_not_met_names_the_corner(order):
    rows = [_row("tt_27c", t_m=46.5 * NS), _row("ss_0c", t_m=45.0 * NS)]
    rows = [rows[i] for i in order]
    verdict = pick.stretch_verdict(rows)
    assert verdict["verdict"] == "not met"
    assert "1 of 2 corners" in verdict["why"]
    assert "ss_0c" in verdict["why"]
    assert "45.5 to 47.6 ns" in verdict["why"]


def test_stretch_just_past_each_bound():
    lo, hi = window.bounds(11e6, 21e6, 0.0, 0.0, 0.0)
    assert pick.stretch_verdict([_row(t_m=lo * 1.001)])["verdict"] == "met"
    assert pick.stretch_verdict([_row(t_m=lo * 0.999)])["verdict"] == "not met"
    assert pick.stretch_verdict([_row(t_m=hi * 0.999)])["verdict"] == "met"
    assert pick.stretch_verdict([_row(t_m=hi * 1.001)])["verdict"] == "not met"


def test_stretch_empty_window():
    # |delta| 0.05, t_r = t_d = 1 ns: 0.55/11 MHz + 1 ns = 51 ns lies above 0.95/21 MHz - 1 ns = 44.2 ns
    verdict = pick.stretch_verdict([_row(t_m=46.5 * NS, delta=-0.05, t_r=1 * NS, t_d=1 * NS)])
    assert verdict["verdict"] == "not met"
    assert "empty window" in verdict["why"]


# ---------------------------------------------------------------- least amplitude

def _att() -> float:
    return schmitt.attenuation(pick.C_C, schmitt.input_capacitance(pick.SCHMITT))


def test_least_amplitude_by_hand():
    # Trips 0.55 and 0.45 V about vdd/2: the fixed bias has delta = 0 at any amplitude that
    # crosses both, A_sin >= 50 mV; t_M = 45 ns lies in 31.25 + 1 .. 62.5 - 2 ns. The least
    # peak at vin is then 50 mV / attenuation, rounded up to the 10 mV grid.
    att = _att()
    row = _row(t_m=45 * NS, t_r=1 * NS, t_d=2 * NS)
    expected = math.ceil(0.05 / att / 0.01 - 1e-6) * 0.01
    assert pick.least_amplitude(row, schmitt.Trips(0.55, 0.45), "fixed", 1.0) == pytest.approx(expected, abs=1e-6)


def test_least_amplitude_grows_with_an_offset_centre():
    # Trips 0.60 and 0.50 V: the fixed bias at 0.5 V must reach 0.60 V, 100 mV at sin, and its
    # delta, not zero, must fit the window too.
    row = _row(t_m=45 * NS, t_r=1 * NS, t_d=2 * NS)
    centred = pick.least_amplitude(row, schmitt.Trips(0.55, 0.45), "fixed", 1.0)
    offset = pick.least_amplitude(row, schmitt.Trips(0.60, 0.50), "fixed", 1.0)
    assert offset > centred
    assert offset >= 0.1 / _att() - 1e-6


def test_least_amplitude_outside_the_window_raises():
    # t_M = 20 ns is under (1/2)/16 MHz = 31.25 ns at any amplitude
    with pytest.raises(SizingError, match="tt_27c"):
        pick.least_amplitude(_row(t_m=20 * NS), schmitt.Trips(0.55, 0.45), "fixed", 1.0)


# ---------------------------------------------------------------- the sizing file

def test_write_sizing_reads_back(tmp_path):
    design = bias.Design()
    chosen = pick.Pick(design, 1e6, [], "b", "fixed", 53, 25, [])
    path = tmp_path / "sizing.toml"
    pick.write_sizing(chosen, path)
    text = path.read_text()
    assert text.splitlines()[0].startswith(pick.GENERATOR)
    found = sizes.load(path)
    assert (found["clinv"]["n"].w, found["clinv"]["n"].l) == (design.wn, design.ln)
    assert (found["clinv"]["lim"].w, found["clinv"]["lim"].l) == (design.wlim, design.llim)
    # I_lim 0.2 uA is 200 nA
    assert found["clinv"]["i_lim_na"] == pytest.approx(200.0)
    block = tomllib.loads(text)["block"]
    assert (block["ic_units"], block["ref_units"]) == (53, 25)
    assert block["input_bias"] == "fixed"
    assert block["r_mohm"] == pytest.approx(1.0)
    # 1 MOhm of res_high_po at 0.35 um and 27 C: 1e6 / (928.57 * 0.998469) = 1078.6 um
    assert block["r_high_po_um"] == pytest.approx(1078.6, rel=1e-3)
    assert block["r_xhigh_po_um"] == 0.0
