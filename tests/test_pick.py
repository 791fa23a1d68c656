from __future__ import annotations

import dataclasses
import math
import tomllib

import pytest

from osslinkcells import sizes
from osslinkcells.analysis import bias, pick, schmitt, window
from osslinkcells.analysis.pick import CornerFigures, SizingError
from osslinkcells.primitives.mos import MosSize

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

def _pick() -> pick.Pick:
    loop = pick.loop_for(25, 16, 52, n_t=2, c_h_units=2, c_p_units=30)
    return pick.Pick(bias.Design(), [], "c", "fixed", 52, 16, [], loop)


def test_write_sizing_reads_back(tmp_path):
    from osslinkcells.netlist import clk2f, reference
    chosen = _pick()
    design = chosen.design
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
    assert block["bias_scheme"] == "c"
    assert block["input_bias"] == "fixed"
    assert not any(key.startswith("r_") for key in block)
    ref = reference.load(path)
    assert (ref["n_1"], ref["n_s"], ref["n_c"], ref["c_h_units"], ref["c_p_units"]) == (25, 16, 52, 2, 30)
    assert tomllib.loads(text)["reference"]["n_t"] == 2
    assert ref["m1"] == pick.REF_M1 and ref["sense_n"] == pick.REF_STARTUP_DEVICES["sense_n"]
    # every device and number the reference's netlist reads, and no other
    table = tomllib.loads(text)["reference"]
    assert set(reference.DEVICES) | set(reference.NUMBERS) <= set(table)
    assert set(table) - set(reference.DEVICES) - set(reference.NUMBERS) == {"clk2f_source", "t_m_over_t"}
    assert clk2f.load(path)["stages"] == pick.CLK2F_STAGES
    assert clk2f.load(path)["delay_n"] == pick.CLK2F["delay_n"]


def test_write_sizing_without_a_loop_raises(tmp_path):
    chosen = dataclasses.replace(_pick(), loop=None)
    with pytest.raises(SizingError, match="no reference loop"):
        pick.write_sizing(chosen, tmp_path / "sizing.toml")


# ---------------------------------------------------------------- carrier periods

def test_period_count_by_hand():
    # 2 runs of 41.2 us at 16 MHz: 659.2 periods each, rounded up to 660
    rows, total = pick.period_count((("a", 2, 41.2, 16.0), ("b", 1, 1.0, 16.0)))
    assert rows == [("a", 2, 1320), ("b", 1, 16)]
    assert total == 1336


def test_period_count_rounds_up_just_past_a_whole_period():
    assert pick.period_count((("a", 1, 1.0001, 16.0),))[1] == 17
    assert pick.period_count((("a", 1, 1.0, 16.0),))[1] == 16


@pytest.mark.parametrize("row", [("a", 0, 1.0, 16.0), ("a", 1, 0.0, 16.0), ("a", 1, 1.0, -16.0)])
def test_period_count_refuses_an_empty_row(row):
    with pytest.raises(SizingError, match="period count"):
        pick.period_count((row,))


def test_period_count_of_the_plan_is_under_its_bound():
    assert pick.period_count()[1] < pick.PERIODS_MAX


# ---------------------------------------------------------------- clk2f power

def test_clk2f_power_by_hand():
    # p = 0: 2 bpsk edges a period, each a half cycle of the chain; 2 pulses a period
    pair = {k: pick.gate_cap(pick.CLK2F[f"{k}_n"]) + pick.gate_cap(pick.CLK2F[f"{k}_p"])
            for k in ("edge", "delay", "gate", "out")}
    chain = 3 * pair["delay"] + 2 * pair["edge"] + 2 * pair["gate"] + 5 * pick.C_WIRE_NET
    pulse = pair["out"] + 3 * pick.C_WIRE_NET + pick.clk2f_load()
    f = 16e6
    assert pick.clk2f_power(1.0, f, 0.0) == pytest.approx(chain * f + pulse * 2 * f, rel=1e-12)
    # p = 1: one bpsk edge and two ph_tr edges a period
    assert pick.clk2f_power(1.0, f, 1.0) == pytest.approx(chain * 1.5 * f + pulse * 2 * f, rel=1e-12)


def test_clk2f_power_grows_with_flips_and_refuses_a_density_past_one():
    assert pick.clk2f_power(1.0, 16e6, 1.0) > pick.clk2f_power(1.0, 16e6, 0.0)
    with pytest.raises(SizingError, match="flip density"):
        pick.clk2f_power(1.0, 16e6, 1.01)
    with pytest.raises(SizingError, match="flip density"):
        pick.clk2f_power(1.0, 16e6, -0.01)


def test_gate_cap_counts_fingers():
    one = pick.gate_cap(MosSize("nfet_01v8_lvt", 0.42, 0.35))
    assert pick.gate_cap(MosSize("nfet_01v8_lvt", 0.42, 0.35, 4)) == pytest.approx(4 * one)


# ---------------------------------------------------------------- merged source

def test_merged_source_locks_on_equal_bits_not_on_the_preamble():
    found = pick.merged_source(16.0)
    assert found["acquisition"]["equal"] is not None
    assert found["acquisition"]["alternating"] is None
    rows = {r["data"]: r for r in found["rows"]}
    assert rows["alternating"]["stuck_holds"] and not rows["equal"]["stuck_holds"]
    assert rows["equal"]["runaway_holds"] and not rows["alternating"]["runaway_holds"]
    assert all(r["window"] == pytest.approx(2.0) for r in rows.values())


# ---------------------------------------------------------------- loop filter

def _fake_loop_models(monkeypatch, settle_by_cp: dict, zeta: float = 1.0, ripple: float = 0.001):
    from osslinkcells.analysis import reference
    monkeypatch.setattr(pick, "size_loop", lambda design, loop, table, corners, **options: loop)
    monkeypatch.setattr(reference, "solve", lambda loop, design, c, table, f: None)
    monkeypatch.setattr(reference, "dynamics", lambda loop, point, corner, table:
                        reference.Dynamics(1e-9, 15.0, 1e-7, 1e6, zeta, ripple))

    def transient(loop, c, table, f, design=None):
        settle = settle_by_cp[loop.c_p_units]
        if settle is None:
            raise reference.ReferenceError("not settled")
        return reference.Settling(settle, 0.0, 1e-7)
    monkeypatch.setattr(reference, "transient", transient)


@pytest.mark.parametrize("settles", [(1.0e-6, 1.5e-6), (1.5e-6, 1.0e-6)])
def test_pick_loop_takes_the_least_settling_in_both_orders(monkeypatch, settles):
    _fake_loop_models(monkeypatch, {10: settles[0], 20: settles[1]})
    loop, tried = pick.pick_loop(bias.Design(), pick.loop_for(25, 16, 52), {}, [{"name": "tt_27c"}],
                                 {"n_t": (1,), "c_h_units": (4,), "c_p_units": (10, 20)})
    assert loop.c_p_units == (10 if settles[0] < settles[1] else 20)
    assert [t[2] for t in tried] == [10, 20]


def test_pick_loop_skips_an_unsettled_loop_and_a_low_zeta(monkeypatch):
    _fake_loop_models(monkeypatch, {10: None, 20: 1.9e-6})
    loop, _ = pick.pick_loop(bias.Design(), pick.loop_for(25, 16, 52), {}, [{"name": "tt_27c"}],
                             {"n_t": (1,), "c_h_units": (4,), "c_p_units": (10, 20)})
    assert loop.c_p_units == 20
    _fake_loop_models(monkeypatch, {10: 1e-6}, zeta=pick.ZETA_MIN * 0.99)
    with pytest.raises(SizingError, match="no loop filter"):
        pick.pick_loop(bias.Design(), pick.loop_for(25, 16, 52), {}, [{"name": "tt_27c"}],
                       {"n_t": (1,), "c_h_units": (4,), "c_p_units": (10,)})
    _fake_loop_models(monkeypatch, {10: 1e-6}, ripple=pick.RIPPLE_MAX * 1.01)
    with pytest.raises(SizingError, match="no loop filter"):
        pick.pick_loop(bias.Design(), pick.loop_for(25, 16, 52), {}, [{"name": "tt_27c"}],
                       {"n_t": (1,), "c_h_units": (4,), "c_p_units": (10,)})


# ---------------------------------------------------------------- candidate choice

# rows of (margin over 14 to 18 MHz, margin at 11 and 21 MHz, recovery left, reference power)
GOOD_A = (4e-9, 1e-9, 10e-9, 0.5e-6)
GOOD_B = (6e-9, 2e-9, 10e-9, 0.8e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_least_power_of_the_good_in_both_orders(order):
    rows = [[GOOD_A, GOOD_B][i] for i in order]
    assert rows[pick.choose(rows)] == GOOD_A


def test_choose_breaks_a_power_tie_by_the_greater_margin():
    rows = [(4e-9, 1e-9, 10e-9, 0.5e-6), (5e-9, 1e-9, 10e-9, 0.5e-6)]
    assert pick.choose(rows) == 1
    assert pick.choose(rows[::-1]) == 0


def test_choose_just_past_each_bound():
    low_power = 0.1e-6
    # margin just under MARGIN_MIN, margin at the ends zero, no recovery left: each loses to GOOD_B
    for bad in [(pick.MARGIN_MIN * 0.999, 1e-9, 10e-9, low_power), (4e-9, 0.0, 10e-9, low_power),
                (4e-9, 1e-9, 0.0, low_power)]:
        assert pick.choose([bad, GOOD_B]) == 1
    assert pick.choose([(pick.MARGIN_MIN, 1e-12, 1e-12, low_power), GOOD_B]) == 0


def test_choose_without_a_good_candidate_takes_the_greatest_margin():
    rows = [(2e-9, -1e-9, 10e-9, 0.1e-6), (2.5e-9, -1e-9, 10e-9, 0.9e-6)]
    assert pick.choose(rows) == 1
    assert pick.choose(rows[::-1]) == 0


def test_choose_refuses_no_candidate_and_no_recovery():
    with pytest.raises(SizingError, match="no candidates"):
        pick.choose([])
    with pytest.raises(SizingError, match="recovery"):
        pick.choose([(4e-9, 1e-9, -1e-9, 0.1e-6)])


def test_least_margins_in_both_orders():
    margins = {"tt_27c": [3.0, 5.0], "ss_0c": [4.0, 2.0]}
    assert pick.least_margins(margins, (14e6, 18e6)) == {14e6: 3.0, 18e6: 2.0}
    assert pick.least_margins(dict(reversed(list(margins.items()))), (14e6, 18e6)) == {14e6: 3.0, 18e6: 2.0}
    with pytest.raises(SizingError):
        pick.least_margins({})


# ---------------------------------------------------------------- hold, range edges, area

def test_write_sizing_writes_the_hold(tmp_path):
    from osslinkcells.analysis import hold
    chosen = dataclasses.replace(_pick(), hold=hold.Hold(2, 1, 5e-15))
    path = tmp_path / "sizing.toml"
    pick.write_sizing(chosen, path)
    table = tomllib.loads(path.read_text())["hold"]
    assert (table["n_h"], table["c_units"]) == (2, 1)
    assert table["reset"] == {"model": pick.NFET, "w": 0.42, "l": 0.35, "fingers": 1}


def test_clk2f_load_with_the_hold_adds_its_reset_and_latch_clock():
    extra = (pick.gate_cap(pick.HOLD_RESET) + pick.gate_cap(pick.DFF["n"]) + pick.gate_cap(pick.DFF["p"])
             + 2 * pick.C_WIRE_NET)
    assert pick.clk2f_load(True) - pick.clk2f_load(False) == pytest.approx(extra, rel=1e-9, abs=0)
    assert pick.clk2f_power(1.0, 16e6, 0.5, with_hold=True) > pick.clk2f_power(1.0, 16e6, 0.5, with_hold=False)


def test_edge_finds_a_hand_root_from_either_side():
    # margin = 30 MHz - f: closes at 30 MHz whether searched up or down
    up = pick.edge(lambda f: 30e6 - f, 16e6, 40e6, steps=40)
    down = pick.edge(lambda f: f - 30e6, 40e6, 16e6, steps=40)
    assert up == pytest.approx(30e6, abs=1.0)
    assert down == pytest.approx(30e6, abs=1.0)
    assert 30e6 - up > 0 and down - 30e6 > 0      # the returned end is inside the window


def test_edge_refuses_ends_of_one_sign():
    with pytest.raises(SizingError, match="closed at 16 MHz"):
        pick.edge(lambda f: -1.0, 16e6, 40e6)
    with pytest.raises(SizingError, match="still open at 40 MHz"):
        pick.edge(lambda f: 1.0, 16e6, 40e6)
    # zero margin at the start is closed: a window of no width
    with pytest.raises(SizingError, match="closed"):
        pick.edge(lambda f: 16e6 - f, 16e6, 40e6)


def _hold_pick():
    rows = [CornerFigures("a", 0.5, 150e-9, 660e-9, 52e-15, 44e-9, 0.0, 0.5e-9, 8e-9, 6e-9, 30e-9, 50e-9,
                          5e-9, 10e6, 30e6, 15e-9, 20e-9, 0.35, 0.7, 0.36, 0.8, 0.1)]
    return dataclasses.replace(_pick(), rows=rows, loop=pick.loop_for(17, 20, 66))


def _fake_hold_models(monkeypatch, half: float):
    from osslinkcells.analysis import reference
    point = reference.Point("a", 16e6, "nom", 180e-9, 153e-9, 660e-9, 153e-9, 36e-9, 0.5, 0.6, 0.5, 52e-15, 44e-9)
    monkeypatch.setattr(pick, "frequency_points", lambda pick_, table, corners: {("a", 16e6): point})
    monkeypatch.setattr(pick, "relaxation", lambda table, corners: {"a": (half, half)})


def test_pick_hold_takes_the_fewest_units_that_meet(monkeypatch):
    # 10 nA a unit into 8 fF + 5 fF to 0.5 V: 650 ns for one unit, 325 ns for two
    _fake_hold_models(monkeypatch, half=5e-6)
    pick_ = _hold_pick()
    monkeypatch.setattr(pick, "hold_c_par", lambda design: 13e-15 - pick_.loop.cap(1))
    unit, rows, tried = pick.pick_hold(pick_, {}, [{"name": "a"}],
                                       {"n_h": (1, 2), "c_units": (1,)})
    assert unit.n_h == 1 and rows[0].t_loss < pick.HOLD_LOSS_MAX
    assert [t[:2] for t in tried] == [(1, 1), (2, 1)]
    # a relaxation half under twice t_hold of one unit leaves two units
    _fake_hold_models(monkeypatch, half=1.0e-6)
    unit, _, _ = pick.pick_hold(pick_, {}, [{"name": "a"}], {"n_h": (1, 2), "c_units": (1,)})
    assert unit.n_h == 2
    _fake_hold_models(monkeypatch, half=0.5e-6)
    with pytest.raises(SizingError, match="no hold"):
        pick.pick_hold(pick_, {}, [{"name": "a"}], {"n_h": (1, 2), "c_units": (1,)})


def _window_row(name, t_m, lo, hi):
    return CornerFigures(name, 0.5, 150e-9, 600e-9, 52e-15, t_m, 0.0, 0.5e-9, 8e-9, 6e-9, lo, hi, 0.0,
                         10e6, 30e6, 15e-9, 20e-9, 0.35, 0.7, 0.36, 0.8, 0.1)


def test_balanced_scale_by_hand():
    # one row: t_M 44, window 25 to 54 ns: centred at 39.5 ns, s = 39.5 / 44
    row = _window_row("a", 44e-9, 25e-9, 54e-9)
    assert pick.balanced_scale([row]) == pytest.approx(39.5 / 44, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_balanced_scale_takes_the_least_side_of_each_in_both_orders(order):
    # a: lower side binds (lo 30); b: upper side binds (hi 50); s t = 40 meets both at 10 ns
    rows = [_window_row("a", 40e-9, 30e-9, 60e-9), _window_row("b", 40e-9, 20e-9, 50e-9)]
    rows = [rows[k] for k in order]
    s = pick.balanced_scale(rows)
    assert s == pytest.approx(1.0, rel=1e-9, abs=0)
    assert min(min(s * r.t_m - r.lo, r.hi - s * r.t_m) for r in rows) == pytest.approx(10e-9, rel=1e-6, abs=0)


def test_balanced_scale_refuses_a_window_out_of_reach():
    with pytest.raises(SizingError, match="do not meet"):
        pick.balanced_scale([_window_row("a", 10e-9, 30e-9, 60e-9)])
    with pytest.raises(SizingError, match="no rows"):
        pick.balanced_scale([])
