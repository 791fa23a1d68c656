from __future__ import annotations

import pytest

from osslinkcells.analysis import power
from osslinkcells.analysis.power import Part, PowerError

F = 16e6            # Hz: T = 62.5 ns
C = 50e-15          # F
I_C = 0.5e-6        # A


def test_static_by_hand():
    # 1.0 V * 0.5 uA = 0.5 uW
    assert power.static(1.0, 0.5e-6) == pytest.approx(0.5e-6, rel=1e-12)
    assert power.static(1.0, 0.0) == 0.0
    with pytest.raises(PowerError, match="static"):
        power.static(1.0, -1e-12)


def test_switching_by_hand():
    # 100 fF at 1 V and 16 MHz is 1.6 uW
    assert power.switching(100e-15, 1.0, 16e6) == pytest.approx(1.6e-6, rel=1e-12)
    # vdd squared: at 0.5 V a quarter, 0.4 uW
    assert power.switching(100e-15, 0.5, 16e6) == pytest.approx(0.4e-6, rel=1e-12)
    with pytest.raises(PowerError):
        power.switching(-1e-15, 1.0, 16e6)
    with pytest.raises(PowerError):
        power.switching(100e-15, 1.0, -1.0)


def test_duty_current_by_hand():
    # 1 uA for 10 ns of each 62.5 ns: 0.16 uA
    assert power.duty_current(1e-6, 10e-9, 62.5e-9) == pytest.approx(0.16e-6, rel=1e-12)
    # on for longer than the period: on the whole time, never more
    assert power.duty_current(1e-6, 100e-9, 62.5e-9) == pytest.approx(1e-6, rel=1e-12)
    with pytest.raises(PowerError):
        power.duty_current(1e-6, 10e-9, 0.0)
    with pytest.raises(PowerError):
        power.duty_current(1e-6, -1e-12, 62.5e-9)


def test_ramp_without_clipping_is_vdd_times_i_c():
    # Without a ceiling the source delivers I_c whenever a ramp runs, and ramps fill all
    # of time (normal halves T/2, stretched T): the charge per second is I_c whatever the pattern.
    for share in (0.25, 0.1, 0.4):
        assert power.ramp_clipped(C, I_C, F, 10.0, 1.0, share) == pytest.approx(1.0 * I_C, rel=1e-9)


def test_ramp_clipped_far_below_the_peaks():
    # Every ramp stops at 10 mV: P = vdd C V_ceil (ramps a second), with 2 f (1 - 1/4) = 24e6 ramps
    # a second: 1 V * 50 fF * 10 mV * 24e6 = 12 nW.
    assert power.ramp_clipped(C, I_C, F, 0.01, 1.0) == pytest.approx(12e-9, rel=1e-9)


def test_ramp_clipped_between_the_peaks():
    # Normal peak 0.5 uA * 31.25 ns / 50 fF = 0.3125 V (under a 0.5 V ceiling); stretched
    # 0.625 V, clipped to 0.5 V. A third of the ramps are stretched (1/4 of the slots, each
    # two slots long): mean peak 0.3125 * 2/3 + 0.5 * 1/3 = 0.375 V;
    # P = 1 V * 50 fF * 0.375 V * 24e6 = 0.45 uW.
    assert power.ramp_clipped(C, I_C, F, 0.5, 1.0) == pytest.approx(0.45e-6, rel=1e-9)


def test_ramp_clipped_refuses_non_positive_figures():
    for args in ((0.0, I_C, F, 0.5), (C, 0.0, F, 0.5), (C, I_C, 0.0, 0.5), (C, I_C, F, 0.0)):
        with pytest.raises(PowerError, match="positive"):
            power.ramp_clipped(*args, 1.0)


def test_total_by_hand():
    assert power.total([Part("a", 1e-6), Part("b", 0.5e-6)]) == pytest.approx(1.5e-6, rel=1e-12)


def test_over_target_greatest_excess_first_in_both_orders():
    small = Part("small excess", 2e-6, 1e-6)     # 1 uW over
    big = Part("big excess", 5e-6, 1e-6)         # 4 uW over
    under = Part("under", 0.5e-6, 1e-6)
    open_ = Part("no target", 9e-6)
    assert power.over_target([small, big, under, open_]) == [big, small]
    assert power.over_target([open_, under, big, small]) == [big, small]


def test_over_target_just_past():
    at = Part("at target", 1e-6, 1e-6)
    past = Part("just past", 1.000001e-6, 1e-6)
    assert power.over_target([at, past]) == [past]


def test_part_with_negative_or_missing_power_raises():
    Part("zero", 0.0)
    with pytest.raises(PowerError, match="ramp: power .* must be >= 0"):
        Part("ramp", -1e-12)
    with pytest.raises(PowerError, match="ramp: power nan must be >= 0"):
        Part("ramp", float("nan"))
