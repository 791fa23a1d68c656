from __future__ import annotations

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osslinkcells import protocol

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("link_post", ROOT / "benches" / "link_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

T = 62.5e-9
PRE = protocol.PREAMBLE_PERIODS
BITS = [(k + 1) % 2 for k in range(PRE)] + [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1] * 2


def synthetic(bits, t_m=0.71, v_m=0.5, step=0.002, trip=None):
    """bpsk (inverted sin sign), ramps of slope v_m / t_m per period on the
    capacitor of each bpsk level, j falling when its ramp passes `trip`
    (default v_m), and ph_tr/data from protocol.decide, all on a grid of
    `step` periods."""
    n = len(bits) + 1
    t = np.arange(0, n, step)
    sign = np.zeros_like(t)
    for start, length, s in protocol.halves(bits):
        sign[(t >= start) & (t < start + length)] = s
    bpsk = (sign < 0).astype(float)           # the Schmitt inverts
    out = {1: np.zeros_like(t), 2: np.zeros_like(t)}
    level = {1: 1.0, 2: 0.0}                  # out_1 ramps while bpsk is high
    for i in range(1, len(t)):
        for k in (1, 2):
            if bpsk[i] == level[k]:
                out[k][i] = out[k][i - 1] + v_m / t_m * step if bpsk[i - 1] == level[k] else 0.0
    j = {k: (out[k] < (v_m if trip is None else trip)).astype(float) for k in (1, 2)}
    dec = protocol.decide(bits, t_m)
    ph_tr = np.ones_like(t)
    for f in dec.ph_tr_falls:
        ph_tr[(t >= f) & (t < f + 0.1)] = 0.0
    data = np.zeros_like(t)
    for when, value in dec.data:
        data[t >= when] = value
    return {"time": t * T, "data": data, "ph_tr": ph_tr, "out_1": out[1], "out_2": out[2],
            "j_1": j[1], "j_2": j[2], "bpsk": bpsk}


def test_a_correct_record_counts_no_error():
    assert post.bit_errors(synthetic(BITS), BITS, T, 1.0) == 0


def test_margin_by_hand():
    # Slope V_M / t_M: a normal half (T/2) peaks at 0.5 * 0.5 / 0.71 = 0.352 V,
    # 148 mV under V_M; a stretched half (T) at 0.5 / 0.71 = 0.704 V, 204 mV over.
    rec = synthetic(BITS)
    m = post.margin_mv(rec, T, 1.0, PRE * T, len(BITS) * T)
    assert m == pytest.approx(500 - 500 * 0.5 / 0.71, abs=3)


def test_margin_picks_the_lesser_side_both_ways():
    # t_M near T/2: the normal side is the lesser; near T: the stretched side.
    near_half = post.margin_mv(synthetic(BITS, t_m=0.55), T, 1.0, PRE * T, len(BITS) * T)
    near_full = post.margin_mv(synthetic(BITS, t_m=0.95), T, 1.0, PRE * T, len(BITS) * T)
    assert near_half == pytest.approx(500 - 500 * 0.5 / 0.55, abs=3)
    assert near_full == pytest.approx(500 / 0.95 - 500, abs=3)


def test_one_flipped_data_bit_is_one_error():
    rec = synthetic(BITS)
    k = len(BITS) - 2
    t = rec["time"] / T
    rec["data"][(t >= k + 0.9) & (t < k + 1.0)] = 1 - rec["data"][(t >= k + 0.9) & (t < k + 1.0)]
    assert post.bit_errors(rec, BITS, T, 1.0) == 1


def test_a_clinv_that_never_trips_voids_the_margin():
    rec = synthetic(BITS)
    rec["j_2"][:] = 1.0
    with pytest.raises(post.PostError, match="never fell"):
        post.margin_mv(rec, T, 1.0, PRE * T, len(BITS) * T)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.read(tmp_path / "link.txt")
    (tmp_path / "link.txt").write_text("1 2 3\nx y\n")
    with pytest.raises(post.PostError):
        post.read(tmp_path / "link.txt")


def test_a_short_run_fails():
    rec = synthetic(BITS)
    cut = rec["time"] < 10 * T
    short = {k: v[cut] for k, v in rec.items()}
    with pytest.raises(post.PostError, match="ends"):
        post.bit_errors(short, BITS, T, 1.0)


def test_the_committed_stimulus_has_the_unjudged_preamble():
    bits = post.sent_bits()
    assert len(bits) == PRE + 64


def test_a_stimulus_of_another_preamble_fails(tmp_path):
    path = tmp_path / "stimulus.spice"
    for preamble in (PRE - 1, PRE + 1):
        path.write_text(f"* bits: {' '.join(str(b) for b in BITS)}\n* preamble: {preamble}\n")
        with pytest.raises(post.PostError, match="unjudged"):
            post.sent_bits(path)
    path.write_text("* preamble: 16\n")
    with pytest.raises(protocol.ProtocolError):
        post.sent_bits(path)


def test_margin_on_the_in_run_level():
    # The ramps' slope puts a DC trip of 0.5 V at t_M; the clinvs fall at 0.6 V in the run.
    # Normal peak 0.352 V, stretched 0.704 V: 104 mV on the in-run level, where 0.5 V would give 148.
    rec = synthetic(BITS, trip=0.6)
    levels = post.ramp_levels(rec, T, 1.0, PRE * T, len(BITS) * T)
    for ramp in ("out_1", "out_2"):
        assert levels[ramp]["v_m"] == pytest.approx(0.6, abs=0.002)
        assert max(levels[ramp]["normal"]) == pytest.approx(0.5 * 0.5 / 0.71, abs=0.003)
        assert min(levels[ramp]["stretched"]) == pytest.approx(0.5 / 0.71, abs=0.003)
    m = post.margin_mv(rec, T, 1.0, PRE * T, len(BITS) * T)
    assert m == pytest.approx(500 / 0.71 - 600, abs=3)


def test_a_ramp_without_normal_halves_has_no_margin():
    # alternating bits: every half after the first is stretched
    bits = [(k + 1) % 2 for k in range(PRE + 16)]
    with pytest.raises(post.PostError, match="normal peaks"):
        post.margin_mv(synthetic(bits), T, 1.0, PRE * T, len(bits) * T)
