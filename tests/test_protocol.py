from __future__ import annotations

import random

import pytest

from osslinkcells import protocol as p

PREAMBLE = [(k + 1) % 2 for k in range(p.PREAMBLE_PERIODS)]
BODY = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1] * 4      # back-to-back flips and runs
PATTERN = PREAMBLE + BODY
FIRST = p.PREAMBLE_PERIODS                                       # first judged period


def run(bits, t_m, delta=0.0):
    decisions = p.decide(bits, t_m, delta)
    return p.sample(decisions, len(bits)), decisions.ph_tr_falls


def test_halves_merge_at_a_flip():
    # bits 1 1 0: + - + - then bit 0 starts negative: its first half merges with bit 1's last.
    assert p.halves([1, 1, 0]) == [(0.0, 0.5, 1), (0.5, 0.5, -1), (1.0, 0.5, 1), (1.5, 1.0, -1), (2.5, 0.5, 1)]
    # and the other way: 0 then 1 gives a stretched positive half.
    assert p.halves([0, 1]) == [(0.0, 0.5, -1), (0.5, 1.0, 1), (1.5, 0.5, -1)]


def test_senses_written_once():
    assert p.SCHMITT_INVERTS and p.PH_TR_IDLE_HIGH and p.DFF_EDGE == "fall"
    assert p.bpsk_b_level(+1) == 1 and p.bpsk_b_level(-1) == 0
    assert p.phases([1, 0]) == [0.0, 1.0]


def test_a_correct_block_makes_no_error():
    samples, falls = run(PATTERN, t_m=0.71)
    assert p.count_errors(PATTERN, samples, falls) == 0
    # one ph_tr fall per flip, none elsewhere
    assert len(falls) == len(p.flips(PATTERN))


def test_a_fall_in_the_preamble_is_not_counted():
    # period 0 holds no flip; period FIRST - 1 gets a second fall
    samples, falls = run(PATTERN, t_m=0.71)
    assert 0 not in p.flips(PATTERN) and FIRST - 1 in p.flips(PATTERN)
    assert p.count_errors(PATTERN, samples, falls + [0.3]) == 0
    assert p.count_errors(PATTERN, samples, falls + [FIRST - 0.05]) == 0
    assert p.count_errors(PATTERN, samples, [t for t in falls if t >= FIRST]) == 0


def test_a_fall_in_the_first_judged_period_is_counted():
    bits = PREAMBLE + [PREAMBLE[-1]] + BODY[1:]          # no flip at the first judged period
    assert FIRST not in p.flips(bits)
    samples, falls = run(bits, t_m=0.71)
    assert p.count_errors(bits, samples, falls) == 0
    assert p.count_errors(bits, samples, falls + [FIRST + 0.05]) == 1


def test_data_before_the_first_judged_flip_is_not_judged():
    bits = PREAMBLE + [PREAMBLE[-1]] * 3 + BODY[3:]
    samples, falls = run(bits, t_m=0.71)
    first = judged_flips(bits)[0]
    wrong = list(samples)
    for k in range(first):
        wrong[k] = None
    assert p.count_errors(bits, wrong, falls) == 0
    wrong[first] = 1 - bits[first]
    assert p.count_errors(bits, wrong, falls) == 1


def test_no_judged_flip_is_refused():
    bits = PREAMBLE + [PREAMBLE[-1]] * 8
    with pytest.raises(p.ProtocolError, match="nothing to judge"):
        p.count_errors(bits, list(bits), [])


def test_tripping_every_half_is_counted():
    # t_M = 33 ns at 11 MHz is 0.363 periods: every half trips.
    samples, falls = run(PATTERN, t_m=0.363)
    assert p.count_errors(PATTERN, samples, falls) > 0
    # even with every sample right, the spurious falls count
    assert p.count_errors(PATTERN, list(PATTERN), falls) > 0


def judged_flips(bits):
    return [k for k in p.flips(bits) if k >= FIRST]


def test_a_flip_with_no_fall_is_an_error():
    samples, falls = run(PATTERN, t_m=0.71)
    first = judged_flips(PATTERN)[0]
    kept = [t for t in falls if int(t) != first]
    assert p.count_errors(PATTERN, samples, kept) == 1


def test_a_flip_with_two_falls_is_an_error():
    samples, falls = run(PATTERN, t_m=0.71)
    first = judged_flips(PATTERN)[0]
    assert p.count_errors(PATTERN, samples, falls + [first + 0.9]) == 1


def test_one_flipped_bit_is_one_error():
    samples, falls = run(PATTERN, t_m=0.71)
    k = len(PATTERN) - 3
    samples[k] = 1 - samples[k]
    assert p.count_errors(PATTERN, samples, falls) == 1


def test_latency_off_by_one_is_seen():
    samples, falls = run(PATTERN, t_m=0.71)
    shifted = [None] + samples[:-1]
    assert p.count_errors(PATTERN, shifted, falls) > 0


def test_no_trip_at_all_freezes_data():
    # t_M past the stretched half: nothing trips
    samples, falls = run(PATTERN, t_m=1.2)
    assert falls == []
    assert p.count_errors(PATTERN, samples, falls) >= len(judged_flips(PATTERN))


def test_window_edges_by_hand():
    # At delta = 0 the window is 0.5 < t_M < 1 (in periods): just inside passes, just outside fails.
    for t_m, ok in ((0.51, True), (0.99, True), (0.49, False), (1.01, False)):
        samples, falls = run(PATTERN, t_m)
        assert (p.count_errors(PATTERN, samples, falls) == 0) is ok, t_m


def test_duty_error_narrows_the_window():
    # delta lengthens positive halves: a t_M just above 0.5 now trips on normal positive halves.
    samples, falls = run(PATTERN, t_m=0.53, delta=0.05)
    assert p.count_errors(PATTERN, samples, falls) > 0


def test_random_patterns_fixed_seed():
    rng = random.Random(7)
    for _ in range(20):
        bits = PREAMBLE + [rng.randint(0, 1) for _ in range(64)]
        samples, falls = run(bits, t_m=0.75)
        assert p.count_errors(bits, samples, falls) == 0


@pytest.mark.parametrize("bits", [[], [0, 2, 1], "0101"])
def test_garbled_patterns_refused(bits):
    with pytest.raises(p.ProtocolError):
        p.flips(bits)


def test_short_record_refused():
    with pytest.raises(p.ProtocolError, match="samples"):
        p.count_errors(PATTERN, PATTERN[:-1], [])


def test_fall_outside_the_pattern_refused():
    with pytest.raises(p.ProtocolError, match="outside"):
        p.count_errors(PATTERN, PATTERN, [len(PATTERN) + 0.5])
    with pytest.raises(p.ProtocolError, match="outside"):
        p.count_errors(PATTERN, PATTERN, [-0.5])


def test_t_m_must_be_positive():
    with pytest.raises(p.ProtocolError):
        p.decide([1, 0], 0.0)


# ---------------------------------------------------------------- decision margin

@pytest.mark.parametrize("length, kind", [(0.5, "normal"), (0.75, "normal"), (0.7501, "stretched"),
                                          (0.7499, "normal"), (1.0, "stretched")])
def test_half_kind_just_either_side_of_the_limit(length, kind):
    assert p.half_kind(length) == kind


@pytest.mark.parametrize("length", [0, -0.5, float("nan"), float("inf"), "0.8", True, None])
def test_garbled_half_refused(length):
    with pytest.raises(p.ProtocolError):
        p.half_kind(length)


def test_in_run_level_is_the_median_of_the_trips():
    assert p.in_run_v_m([0.55, 0.53, 0.60]) == pytest.approx(0.55)
    assert p.in_run_v_m([0.60, 0.53, 0.55]) == pytest.approx(0.55)
    assert p.in_run_v_m([0.52, 0.56]) == pytest.approx(0.54)


def test_margin_uses_the_in_run_level_not_the_dc_trip():
    # A DC trip of 0.48 V, tripping in the run at 0.54 V: the normal side is 60 mV narrower.
    dc_trip, normal, stretched = 0.48, [0.36, 0.37], [0.73, 0.75]
    v_m = p.in_run_v_m([0.543, 0.541, 0.545])
    assert p.decision_margin(normal, stretched, v_m) == pytest.approx(0.173)
    assert p.decision_margin(normal, stretched, dc_trip) == pytest.approx(0.110)


def test_margin_picks_the_worst_in_both_orders():
    # the normal side the lesser, then the stretched side, each list in both orders
    for normal in ([0.30, 0.40], [0.40, 0.30]):
        for stretched in ([0.70, 0.80], [0.80, 0.70]):
            assert p.decision_margin(normal, stretched, 0.5) == pytest.approx(0.10)
            assert p.decision_margin(normal, stretched, 0.62) == pytest.approx(0.08)


def test_margin_just_past_zero():
    # a normal half just over V_M, or a stretched one just under, is a negative margin
    assert p.decision_margin([0.5001], [0.8], 0.5) == pytest.approx(-0.0001)
    assert p.decision_margin([0.3], [0.4999], 0.5) == pytest.approx(-0.0001)
    assert p.decision_margin([0.4999], [0.8], 0.5) == pytest.approx(0.0001)


@pytest.mark.parametrize("normal, stretched, v_m", [
    ([], [0.7], 0.5), ([0.3], [], 0.5), ([0.3, float("nan")], [0.7], 0.5), ([0.3], [0.7], float("inf")),
    ([0.3], ["0.7"], 0.5), ("0.3", [0.7], 0.5), ([0.3], [0.7], None), (None, [0.7], 0.5), ([True], [0.7], 0.5)])
def test_missing_or_garbled_margin_input_refused(normal, stretched, v_m):
    with pytest.raises(p.ProtocolError):
        p.decision_margin(normal, stretched, v_m)


@pytest.mark.parametrize("levels", [[], [0.5, float("nan")], None, "0.5", [None]])
def test_missing_or_garbled_trip_levels_refused(levels):
    with pytest.raises(p.ProtocolError):
        p.in_run_v_m(levels)
