from __future__ import annotations

import dataclasses
import math
import numbers
import statistics

SCHMITT_INVERTS = True        # bpsk is high while sin is low
PH_TR_IDLE_HIGH = True        # ph_tr idles high, falls at a decision
DFF_EDGE = "fall"             # the DFF samples bpsk_b on ph_tr's falling edge
BIT_ONE_PHASE = 0.0           # bit 1 is phase 0: its period starts with the positive half
LATENCY_BITS = 0              # data sampled in bit k's period is bit k
SAMPLE_AT = 0.95              # fraction of a period at which data is sampled
PREAMBLE_PERIODS = 16         # periods at a run's start that are never judged
STRETCHED_FROM = 0.75         # a half longer than this (in periods) is stretched, else normal


class ProtocolError(ValueError):
    """A pattern or a record that the protocol cannot read."""


def _bits(bits) -> list[int]:
    found = list(bits)
    if not found or any(b not in (0, 1) for b in found):
        raise ProtocolError(f"bits must be a non-empty sequence of 0 and 1, got {found[:8]!r}")
    return found


def phases(bits) -> list[float]:
    """The carrier phase of each bit's period: 0 for a 1, pi for a 0 (as a fraction of pi: 0.0 or 1.0)."""
    return [0.0 if b == 1 else 1.0 for b in _bits(bits)]


def flips(bits) -> list[int]:
    """Indices k of the periods that start with a phase flip (bit k differs from bit k-1)."""
    b = _bits(bits)
    return [k for k in range(1, len(b)) if b[k] != b[k - 1]]


def halves(bits) -> list[tuple[float, float, int]]:
    """The digitized carrier as sin's sign: (start, length, sign) in periods, with
    the two equal halves at each flip merged into one stretched half of length 1."""
    b = _bits(bits)
    out: list[list] = []
    for k, bit in enumerate(b):
        first = 1 if bit == 1 else -1
        for start, sign in ((k, first), (k + 0.5, -first)):
            if out and out[-1][2] == sign:
                out[-1][1] += 0.5
            else:
                out.append([float(start), 0.5, sign])
    return [tuple(h) for h in out]


def bpsk_b_level(sin_sign: int) -> int:
    """bpsk_b is in phase with sin (the Schmitt inverts, the inverter inverts back)."""
    return 1 if sin_sign > 0 else 0


@dataclasses.dataclass(frozen=True)
class Decisions:
    """A behavioural model of the block's logic: ph_tr falls (in periods) and data after each."""
    ph_tr_falls: list[float]
    data: list[tuple[float, int]]          # (time in periods, new data level)


def decide(bits, t_m: float, delta: float = 0.0) -> Decisions:
    """The block's logic on the digitized carrier, t_M in periods: a half of
    length L trips its ramp when L > t_M; each trip is a ph_tr fall at
    start + t_M, and the DFF takes bpsk_b's level of that half. delta
    lengthens the positive halves of sin and shortens the negative ones."""
    if not 0 < t_m:
        raise ProtocolError(f"t_M = {t_m} periods must be positive")
    falls, data = [], []
    for start, length, sign in halves(bits):
        stretched = length + (delta if sign > 0 else -delta)
        if stretched > t_m:
            falls.append(start + t_m)
            data.append((start + t_m, bpsk_b_level(sign)))
    return Decisions(falls, data)


def sample(decisions: Decisions, n_bits: int, first: int = 0) -> list[int | None]:
    """data sampled at SAMPLE_AT of each bit's period (bit k at k + SAMPLE_AT,
    shifted by LATENCY_BITS); None before the first decision."""
    out: list[int | None] = []
    for k in range(n_bits):
        t = k + LATENCY_BITS + SAMPLE_AT
        level = None
        for when, value in decisions.data:
            if when <= t:
                level = value
        out.append(level)
    return out[first:] if first else out


def count_errors(bits, data_samples, ph_tr_falls) -> int:
    """Bit errors of one run, judged from period PREAMBLE_PERIODS on:
    1. each judged bit whose sampled data differs from the sent bit;
    2. each ph_tr fall in a judged period that starts with no phase flip;
    3. each judged phase flip whose period holds other than exactly one ph_tr fall.
    Data is judged from the first flip in the judged periods: the DFF's state
    before it is not judged. A sample of None in a judged bit is an error."""
    b = _bits(bits)
    samples = list(data_samples)
    if len(samples) != len(b):
        raise ProtocolError(f"{len(samples)} data samples for {len(b)} bits")
    per_period: dict[int, int] = {}
    for t in ph_tr_falls:
        if not 0 <= t < len(b):
            raise ProtocolError(f"a ph_tr fall at {t} periods lies outside the pattern of {len(b)} bits")
        per_period[int(t)] = per_period.get(int(t), 0) + 1
    judged_flips = [k for k in flips(b) if k >= PREAMBLE_PERIODS]
    if not judged_flips:
        raise ProtocolError(f"the pattern of {len(b)} bits holds no phase flip after its "
                            f"{PREAMBLE_PERIODS} preamble periods: nothing to judge")
    errors = sum(1 for k in range(judged_flips[0], len(b)) if samples[k] != b[k])
    errors += sum(n for k, n in per_period.items() if k >= PREAMBLE_PERIODS and k not in judged_flips)
    errors += sum(1 for k in judged_flips if per_period.get(k, 0) != 1)
    return errors


# ---------------------------------------------------------------- decision margin

def _number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _levels(name: str, values) -> list[float]:
    """values as floats; none, or one that is not a finite number, raises."""
    if isinstance(values, (str, bytes)):
        raise ProtocolError(f"{name} must be numbers, got {values!r}")
    try:
        found = list(values)
    except TypeError:
        raise ProtocolError(f"{name} must be a sequence of numbers, got {values!r}") from None
    if not found:
        raise ProtocolError(f"no {name}")
    bad = [v for v in found if not _number(v)]
    if bad:
        raise ProtocolError(f"{name} hold {bad[0]!r}, not a finite number")
    return [float(v) for v in found]


def half_kind(length: float) -> str:
    """'stretched' for a half longer than STRETCHED_FROM periods, else 'normal'; length in periods."""
    if not _number(length) or not length > 0:
        raise ProtocolError(f"a half of {length!r} periods")
    return "stretched" if length > STRETCHED_FROM else "normal"


def in_run_v_m(levels_at_trips) -> float:
    """V_M in a run (V): the median of the ramp's levels at its clinv output's falls through vdd/2."""
    return statistics.median(_levels("ramp levels at the clinv's trips", levels_at_trips))


def decision_margin(normal_peaks, stretched_peaks, v_m: float) -> float:
    """The decision margin of one ramp (V): min(V_M - every normal peak, every stretched peak - V_M),
    V_M the in-run level. A ramp without both kinds of half has no margin."""
    normal = _levels("normal peaks", normal_peaks)
    stretched = _levels("stretched peaks", stretched_peaks)
    (v_m,) = _levels("V_M", [v_m])
    return min(v_m - max(normal), min(stretched) - v_m)
