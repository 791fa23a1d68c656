from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from osslinkcells import protocol  # noqa: E402

COLUMNS = ("data", "ph_tr", "out_1", "out_2", "j_1", "j_2", "bpsk")
STIMULUS = ROOT / "tests" / "cases" / "bpsk_prbs64.spice"


class PostError(RuntimeError):
    """The run's record is missing or garbled."""


def read(path: Path) -> dict[str, np.ndarray]:
    """wrdata's columns: a time column before each vector's values."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing: the run wrote no record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} is garbled: {error}") from error
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 10:
        raise PostError(f"{path}: {table.shape} is not {len(COLUMNS)} vectors with their times")
    out = {"time": table[:, 0]}
    for i, name in enumerate(COLUMNS):
        out[name] = table[:, 2 * i + 1]
    return out


def crossings(t: np.ndarray, v: np.ndarray, level: float, falling: bool) -> np.ndarray:
    """Times at which v crosses level (falling or rising), by linear interpolation."""
    above = v > level
    idx = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def intervals(t: np.ndarray, v: np.ndarray, level: float, high: bool, start: float, stop: float):
    """(begin, end) of each whole interval inside [start, stop] where v is high (or low)."""
    rises, falls = crossings(t, v, level, False), crossings(t, v, level, True)
    begins, ends = (rises, falls) if high else (falls, rises)
    out = []
    for b in begins:
        later = ends[ends > b]
        if len(later) and start <= b and later[0] <= stop:
            out.append((float(b), float(later[0])))
    return out


RAMPS = (("out_1", "j_1", True), ("out_2", "j_2", False))   # ramp, its clinv output, charging while bpsk is high


def ramp_levels(rec: dict, t_per: float, vdd: float, start: float, stop: float) -> dict[str, dict]:
    """Per ramp: its in-run V_M and the peaks of its normal and stretched halves (V), over the
    whole halves of bpsk in [start, stop]; PostError if a clinv never trips."""
    t, half = rec["time"], vdd / 2
    found = {}
    for ramp, trip, high in RAMPS:
        trips = crossings(t, rec[trip], half, True)
        trips = trips[(trips >= start) & (trips <= stop)]
        if len(trips) == 0:
            raise PostError(f"{trip} never fell in the pattern: no V_M for {ramp}")
        peaks = {"normal": [], "stretched": []}
        try:
            v_m = protocol.in_run_v_m(np.interp(trips, t, rec[ramp]))
            for b, e in intervals(t, rec["bpsk"], half, high, start, stop):
                mask = (t >= b) & (t <= e)
                peaks[protocol.half_kind((e - b) / t_per)].append(float(rec[ramp][mask].max()))
        except protocol.ProtocolError as error:
            raise PostError(f"{ramp}: {error}") from error
        found[ramp] = {"v_m": v_m, "trips": len(trips), **peaks}
    return found


def margin_mv(rec: dict, t_per: float, vdd: float, start: float, stop: float) -> float:
    """The least decision margin over both ramps (mV); PostError if a clinv never trips or a ramp
    lacks a normal or a stretched half."""
    margins = []
    for ramp, levels in ramp_levels(rec, t_per, vdd, start, stop).items():
        try:
            margins.append(protocol.decision_margin(levels["normal"], levels["stretched"], levels["v_m"]))
        except protocol.ProtocolError as error:
            raise PostError(f"{ramp}: {error}") from error
    return min(margins) * 1e3


def bit_errors(rec: dict, bits: list[int], t_per: float, vdd: float) -> int:
    """protocol.count_errors on the record: data sampled once a bit, ph_tr's falls by period."""
    t, half = rec["time"], vdd / 2
    falls = crossings(t, rec["ph_tr"], half, True) / t_per
    falls = [float(x) for x in falls if x < len(bits)]
    samples = []
    for k in range(len(bits)):
        at = (k + protocol.LATENCY_BITS + protocol.SAMPLE_AT) * t_per
        if at > t[-1]:
            raise PostError(f"the run ends at {t[-1]:.3g} s, before bit {k}'s sample at {at:.3g} s")
        samples.append(1 if np.interp(at, t, rec["data"]) > half else 0)
    return protocol.count_errors(bits, samples, falls)


def sent_bits(path: Path = STIMULUS) -> list[int]:
    """The stimulus's bits; its preamble must be the one protocol.py leaves unjudged."""
    sys.path.insert(0, str(ROOT / "benches"))
    import stimulus
    bits, preamble = stimulus.read_bits(path)
    if preamble != protocol.PREAMBLE_PERIODS:
        raise PostError(f"{path}: a preamble of {preamble} periods, where the bit counter "
                        f"leaves {protocol.PREAMBLE_PERIODS} unjudged")
    return bits


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    t_per = float(os.environ.get("LINK_TPER", "62.5e-9"))
    bits = sent_bits()
    rec = read(folder / "link.txt")
    print(f"bit_errors = {bit_errors(rec, bits, t_per, vdd)}")
    start, stop = protocol.PREAMBLE_PERIODS * t_per, len(bits) * t_per
    try:
        print(f"margin_mv = {margin_mv(rec, t_per, vdd, start, stop):.3f}")
    except PostError as error:
        print(f"link_post: no margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
