from __future__ import annotations

import math
import re
import shutil
import statistics
import subprocess

import pytest

from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize
from osslinkcells.tech import kit_root

SAMPLES = 40
SEED = 1
CURRENT = re.compile(r"^i\(v(\d+)\)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)


def drain_currents(log: str, count: int) -> list[float]:
    """The currents ngspice printed as `i(vK) = value`, K = 0 .. count - 1, in order."""
    found: dict[int, float] = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.lower().startswith("i(v"):
            continue
        match = CURRENT.match(line)
        if not match:
            raise ValueError(f"unparsed current line: {line!r}")
        index, value = int(match[1]), float(match[2])
        if index in found or not 0 <= index < count or not math.isfinite(value):
            raise ValueError(f"unexpected current line: {line!r}")
        found[index] = value
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise ValueError(f"no current printed for i(v{missing[0]}) and {len(missing) - 1} more")
    return [found[k] for k in range(count)]


def _deck(fingers: int) -> str:
    size = MosSize("nfet_01v8_lvt", 0.42, 4.0, fingers)
    lines = [f"multiplicity check: nfet_01v8_lvt W=0.42 L=4, {fingers} finger(s), {SAMPLES} samples",
             f".options seed={SEED}",
             f".lib {kit_root()}/libs.tech/combined/sky130.lib.spice tt_mm",
             ".temp 27",
             "vg g 0 0.45",
             "vd d 0 0.5"]
    for k in range(SAMPLES):
        lines += [f"v{k} d d{k} 0", render.mos(f"x{k}", f"d{k}", "g", "0", "0", size)]
    lines += [".control", "set num_threads=1", "op",
              "print " + " ".join(f"i(v{k})" for k in range(SAMPLES)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(folder, fingers: int) -> list[float]:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the multiplicity check needs it"
    folder.mkdir()
    (folder / "deck.sp").write_text(_deck(fingers))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode}: {log[-2000:]}"
    return drain_currents(log, SAMPLES)


def test_fingers_narrow_the_spread(tmp_path):
    # Both decks draw the same numbers (one seed, one instance order), so the
    # k-th samples share a draw; unpaired, 40 draws miss one of the two bands
    # for about one seed in seven (3 of seeds 1 to 20).
    one = _run(tmp_path / "one", 1)
    four = _run(tmp_path / "four", 4)
    assert statistics.stdev(one) > 0, "the samples are equal: no mismatch drawn"
    assert statistics.correlation(one, four) > 0.9, "the two decks did not draw the same numbers"
    spread = (statistics.stdev(four) / statistics.mean(four)) / (statistics.stdev(one) / statistics.mean(one))
    means = statistics.mean(four) / statistics.mean(one)
    print(f"sigma ratio = {spread:.3f}, mean ratio = {means:.4f}")
    assert 0.35 <= spread <= 0.65, f"sigma ratio {spread:.3f}, mean ratio {means:.4f}"
    assert 3.9 <= means <= 4.1, f"sigma ratio {spread:.3f}, mean ratio {means:.4f}"


# drain_currents on hand-made logs
GOOD = "Circuit: x\ni(v0) = 1.5e-08\n i(v1) = 2.5E-08 \nNo. of Data Rows : 1\n"


def test_currents_read_in_order():
    assert drain_currents(GOOD, 2) == [1.5e-08, 2.5e-08]


@pytest.mark.parametrize("line", ["i(v1) = 2.5e-0x8", "i(v1) =", "i(v1) = nan", "i(v1) 2.5e-08"])
def test_currents_garbled_line_fails(line):
    with pytest.raises(ValueError, match="unparsed"):
        drain_currents(GOOD.replace(" i(v1) = 2.5E-08 ", line), 2)


def test_currents_missing_figure_fails():
    with pytest.raises(ValueError, match=r"i\(v1\)"):
        drain_currents(GOOD.replace(" i(v1) = 2.5E-08 \n", ""), 2)
    with pytest.raises(ValueError, match=r"i\(v0\)"):
        drain_currents("", 2)


def test_currents_repeated_or_stray_figure_fails():
    with pytest.raises(ValueError, match="unexpected"):
        drain_currents(GOOD + "i(v0) = 1.5e-08\n", 2)
    with pytest.raises(ValueError, match="unexpected"):
        drain_currents(GOOD + "i(v2) = 1.5e-08\n", 2)
