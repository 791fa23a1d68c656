from __future__ import annotations

import dataclasses
import math

import pytest

from osslinkcells.analysis import bias, ekv, fit, pick, reference
from osslinkcells.analysis.reference import ReferenceError
from osslinkcells.tech import passives


def _loop(**changes) -> reference.Loop:
    return dataclasses.replace(pick.loop_for(25, 16, 52, c_h_units=4, c_p_units=30), **changes)


# ---------------------------------------------------------------- switched C_s

def test_sharing_by_hand():
    # C_h = C_s: g sits C_s / (2 * 2 C_s) = 1/4 below its top, so I_s = 4/3 C_s f_ev V_g
    assert reference.sharing(1.0, 1.0) == pytest.approx(4 / 3)
    # no C_h: half of C_s's charge, 1 / (1 - 1/2) = 2
    assert reference.sharing(1.0, 0.0) == pytest.approx(2.0)


@pytest.mark.parametrize("c_s, c_h", [(0.0, 1.0), (-1.0, 1.0), (1.0, -0.1)])
def test_sharing_refuses_bad_capacitors(c_s, c_h):
    with pytest.raises(ReferenceError):
        reference.sharing(c_s, c_h)


def test_conductance_by_hand():
    loop = _loop()
    c_s, c_h = loop.cap(1), loop.cap(4)
    assert reference.conductance(loop, 16e6) == pytest.approx(2 * 16e6 * c_s / (1 - c_s / (2 * (c_s + c_h))))
    # G grows with f: twice the carrier, twice G
    assert reference.conductance(loop, 32e6) == pytest.approx(2 * reference.conductance(loop, 16e6))
    with pytest.raises(ReferenceError, match="frequency"):
        reference.conductance(loop, 0.0)


@pytest.mark.parametrize("name, value", [("n_1", 0), ("n_s", 1.5), ("n_c", True), ("c_p_units", -1)])
def test_loop_refuses_a_count_that_is_not_a_whole_positive_number(name, value):
    with pytest.raises(ReferenceError, match=name):
        _loop(**{name: value}).check()


# ---------------------------------------------------------------- settled point

def test_solve_balances_the_loop(table, corners):
    loop = _loop()
    tt = corners["tt_27c"]
    point = reference.solve(loop, bias.Design(), tt, table, 16e6)
    g = reference.conductance(loop, 16e6)
    # I_s = G V_GS(M_1 at I_1), I_1 = N_1 / N_s I_s, I_c = N_c / N_s I_s
    assert point.i_s == pytest.approx(g * point.v_gs1, rel=1e-6)
    assert point.i_1 == pytest.approx(point.i_s * 25 / 16)
    assert point.i_c == pytest.approx(point.i_s * 52 / 16)
    p1 = fit.params(loop.m1.model, loop.m1.l, "tt_27c", table, w=loop.m1.w)
    assert ekv.ids1(p1, loop.m1.w, point.v_gs1, point.v_gs1) == pytest.approx(point.i_1, rel=1e-4)
    # t_M = C_tot V_M / I_c, its ratio to T
    assert point.t_m == pytest.approx(point.c_tot * point.v_m / point.i_c)
    assert point.ratio == pytest.approx(point.t_m * 16e6)
    assert point.v_m_over_v_gs == pytest.approx(point.v_m / point.v_gs1)


def test_solve_tracks_the_carrier(table, corners):
    # t_M / T changes little from 11 to 21 MHz (V_GS moves with I_1), I_c nearly doubles
    loop = _loop()
    low = reference.solve(loop, bias.Design(), corners["tt_27c"], table, 11e6)
    high = reference.solve(loop, bias.Design(), corners["tt_27c"], table, 21e6)
    assert 1.7 < high.i_c / low.i_c < 21 / 11 * 1.1
    assert abs(high.ratio / low.ratio - 1) < 0.1


def test_mirror_step():
    assert reference.mirror_step(52) == pytest.approx(1 / 52)
    assert reference.mirror_step(50) == pytest.approx(0.02)
    with pytest.raises(ReferenceError):
        reference.mirror_step(0)


def test_supply_current_is_the_sum_of_its_branches():
    point = reference.Point("tt_27c", 16e6, "nom", i_s=100e-9, i_1=200e-9, i_c=300e-9, i_lim=200e-9,
                            i_tail=50e-9, v_gs1=0.4, v_sg_unit=0.5, v_m=0.45, c_tot=50e-15, t_m=40e-9)
    # the tail and its diode each carry I_tail
    assert reference.supply_current(point) == pytest.approx(600e-9)


def test_c_vbias_by_hand(table):
    loop = _loop()
    p = fit.params(loop.unit.model, loop.unit.l, "tt_27c", table, w=loop.unit.w)
    c_gate = passives.gate_cap_per_um2(loop.unit.model) * 0.42 * 4.0
    # 25 + 16 + 52 + 1 units
    assert reference.units_on_vbias(loop) == 94
    assert reference.c_vbias(loop, "tt_27c", table) == pytest.approx(loop.cap(30) + 94 * c_gate * (p.n - 1) / p.n)


def test_sawtooth_charge_linear_and_saturated():
    n_ut = 0.036
    # small sawtooth: the linear OTA, I_tail h / (16 n U_T)
    small = reference.sawtooth_charge(10e-9, n_ut, 0.001)
    assert small == pytest.approx(10e-9 * 0.001 / (16 * n_ut), rel=1e-3)
    # a large one saturates: never more than I_tail / 2 over the half
    large = reference.sawtooth_charge(10e-9, n_ut, 10.0)
    assert 0.45 * 10e-9 < large < 0.5 * 10e-9
    assert reference.sawtooth_charge(10e-9, n_ut, 0.2) < 10e-9 * 0.2 / (16 * n_ut)
    for args in ((10e-9, n_ut, -0.1), (10e-9, 0.0, 0.1), (10e-9, n_ut, 0.1, 1)):
        with pytest.raises(ReferenceError, match="sawtooth"):
            reference.sawtooth_charge(*args)


# ---------------------------------------------------------------- dynamics

def test_dynamics_by_hand(table, corners):
    loop = _loop()
    point = reference.solve(loop, bias.Design(), corners["tt_27c"], table, 16e6)
    dyn = reference.dynamics(loop, point, "tt_27c", table)
    assert dyn.zeta == pytest.approx(1 / (2 * math.sqrt(dyn.k_loop * dyn.tau_g)))
    c_s, c_h = loop.cap(1), loop.cap(4)
    assert dyn.tau_g == pytest.approx((c_s + c_h) / reference.conductance(loop, 16e6))
    # ripple and zeta against C_vbias: ripple as 1 / C, zeta as sqrt C
    wide_loop = _loop(c_p_units=60)
    wide = reference.dynamics(wide_loop, point, "tt_27c", table)
    ratio = reference.c_vbias(wide_loop, "tt_27c", table) / reference.c_vbias(_loop(), "tt_27c", table)
    assert 1.2 < ratio < 2
    assert wide.ripple == pytest.approx(dyn.ripple / ratio, rel=1e-9)
    assert wide.zeta == pytest.approx(dyn.zeta * math.sqrt(ratio), rel=1e-9)


# ---------------------------------------------------------------- power-up and steps

def _fast() -> reference.Loop:
    return _loop(n_t=4, c_h_units=2, c_p_units=10)


def test_power_up_settles_to_the_settled_point(table, corners):
    loop = _fast()
    tt = corners["tt_27c"]
    found = reference.transient(loop, tt, table, 16e6, design=bias.Design())
    assert found.final == pytest.approx(reference.solve(loop, bias.Design(), tt, table, 16e6).i_c)
    assert 0 < found.t_settle < 8e-6
    assert found.overshoot > -reference.SETTLE_BAND


def test_a_step_up_in_frequency_settles_at_the_new_point(table, corners):
    loop = _fast()
    tt = corners["tt_27c"]
    found = reference.transient(loop, tt, table, 16e6, 18e6, ramp=0.0, t_end=4e-6, t_step=0.5e-6,
                                design=bias.Design())
    assert found.final == pytest.approx(reference.solve(loop, bias.Design(), tt, table, 18e6).i_c)
    assert 0 < found.t_settle < 3.5e-6


def test_a_run_too_short_to_settle_raises(table, corners):
    with pytest.raises(ReferenceError, match="not within"):
        reference.transient(_fast(), corners["tt_27c"], table, 16e6, t_end=1.2e-6, design=bias.Design())
    with pytest.raises(ReferenceError, match="before the settling"):
        reference.transient(_loop(), corners["tt_27c"], table, 16e6, t_end=0.5e-6, design=bias.Design())


@pytest.mark.parametrize("dt, t_end", [(0.0, 8e-6), (2e-9, 1e-9)])
def test_transient_refuses_a_bad_time_step(table, corners, dt, t_end):
    with pytest.raises(ReferenceError, match="time step"):
        reference.transient(_loop(), corners["tt_27c"], table, 16e6, dt=dt, t_end=t_end)
