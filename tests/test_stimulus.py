from __future__ import annotations

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from osslinkcells import protocol

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


def test_prbs7_has_period_127_and_is_balanced():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64            # a maximal-length sequence: 64 ones, 63 zeros
    with pytest.raises(ValueError):
        stimulus.prbs7(8, seed=0)


def test_pattern_has_flips_back_to_back_and_runs():
    bits = stimulus.pattern()
    body = bits[len(stimulus.PREAMBLE):]
    assert len(body) == stimulus.PATTERN_BITS
    flips = protocol.flips(body)
    assert any(b - a == 1 for a, b in zip(flips, flips[1:])), "two flips one period apart"
    longest = max(len(run) for run in "".join(map(str, body)).replace("10", "1 0").replace("01", "0 1").split())
    assert longest >= 4, "a long run of equal bits"


def test_committed_include_is_current():
    assert (ROOT / "tests" / "cases" / "bpsk_prbs64.spice").read_text() == stimulus.include(stimulus.pattern())


def test_read_bits_round_trip_and_refusals(tmp_path):
    path = tmp_path / "s.spice"
    path.write_text(stimulus.include([1, 0, 0, 1]))
    assert stimulus.read_bits(path) == ([1, 0, 0, 1], len(stimulus.PREAMBLE))
    path.write_text("* nothing here\n")
    with pytest.raises(protocol.ProtocolError):
        stimulus.read_bits(path)
    path.write_text("* bits: 1 2 0\n* preamble: 0\n")
    with pytest.raises(protocol.ProtocolError):
        stimulus.read_bits(path)


def test_carrier_in_ngspice_follows_the_bits(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    bits = [1, 1, 0, 1, 0, 0, 1]
    (tmp_path / "stim.spice").write_text(stimulus.include(bits))
    t = 62.5e-9
    deck = "\n".join([
        "stimulus check", ".param tper=62.5n amp=0.4", ".include stim.spice", "r1 vin 0 1k",
        ".control", "set num_threads=1", f"tran 0.1n {len(bits) * t:g}",
        *[f"meas tran v{k}a find v(vin) at={(k + 0.25) * t:g}" for k in range(len(bits))],
        *[f"meas tran v{k}b find v(vin) at={(k + 0.75) * t:g}" for k in range(len(bits))],
        ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0].startswith("v") and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    for k, bit in enumerate(bits):
        first = 1 if bit == 1 else -1                  # protocol: bit 1 starts with the positive half
        assert values[f"v{k}a"] == pytest.approx(0.4 * first, abs=0.01), k
        assert values[f"v{k}b"] == pytest.approx(-0.4 * first, abs=0.01), k
