from __future__ import annotations

import argparse
import bisect
import concurrent.futures
import dataclasses
import hashlib
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import jinja2

from .. import sizes
from ..netlist import render
from ..netlist.clk2f import render_clk2f
from ..primitives import mim
from ..tech import layers, passives

ROOT = sizes.ROOT
BENCHES = ROOT / "benches" / "analysis"
OUT = ROOT / "build" / "second" / "tracking"
CELLS = ("inv", "clinv", "nor2", "schmitt")
VDD = 1.0
CORNER, TEMP = "tt", 27
JOBS = 4                   # ngspice processes at once, at most
T_STEP = 0.1e-9            # s: the largest time step
GM_STAND_IN = 20e-9        # S: the stand-in's integrator
START = 0.9                # a settled case starts at this fraction of the target I_c, from below
# Window k runs from (k + 0.8) T for one period and holds period k + 1's events: bpsk's
# edges just after (k + 1) T and (k + 1.5) T, or a trip near (k + 1.2) T in place of the
# edge a flip removes; no event falls near a window's edge.
WINDOW_PHASE = 0.8
MAX_WIDTH = 10e-9          # s: a clk2f pulse still high after this is no pulse
TOLERANCE = 0.05           # I_c within this of the settled I_c counts as settled
COMMAND = "python3 -m osslinkcells.analysis.sim_tracking"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class TrackingError(RuntimeError):
    """A run, record, figure or results file of the tracking bench that cannot be judged."""


# ---------------------------------------------------------------- records

def read_record(path: Path | str, scale: str = "time") -> dict[str, list[float]]:
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, its first the
    scale; a missing, short or garbled file, a header not led by `scale` or naming a column twice,
    a non-finite value or the scale running backwards raises."""
    path = Path(path)
    if not path.is_file():
        raise TrackingError(f"record {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TrackingError(f"record {path} holds fewer than two rows")
    names = lines[0].split()
    if names[0].lower() != scale or len(set(n.lower() for n in names)) != len(names):
        raise TrackingError(f"record {path}: its header is not {scale} and distinct names: {lines[0]!r}")
    columns: list[list[float]] = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise TrackingError(f"record {path} line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TrackingError(f"record {path} line {number} is not numbers: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise TrackingError(f"record {path} line {number} holds a non-finite value")
        for values_of, value in zip(columns, values):
            values_of.append(value)
    times = columns[0]
    if any(b < a for a, b in zip(times, times[1:])):
        raise TrackingError(f"record {path}: {scale} runs backwards")
    return dict(zip(names, columns))


def column(record: dict, name: str) -> list[float]:
    """A record's column, looked up without case; a missing one raises."""
    for key, values in record.items():
        if key.lower() == name.lower():
            return values
    raise TrackingError(f"record has no column {name}; it has {', '.join(record)}")


def _same_length(times, values) -> None:
    if len(times) != len(values):
        raise TrackingError(f"{len(times)} times for {len(values)} values")


def crossings(times, values, level: float) -> list[tuple[float, int]]:
    """(time, +1 rising or -1 falling) of each crossing of level, linearly interpolated."""
    _same_length(times, values)
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            t = times[k - 1] + (times[k] - times[k - 1]) * (-a) / (b - a)
            found.append((t, 1 if b >= 0 else -1))
    return found


# ---------------------------------------------------------------- clk2f events

def pulses(times, values, vdd: float, until: float | None = None, max_width: float = MAX_WIDTH) -> list[float]:
    """The rise time through vdd/2 of each clk2f pulse that rises before `until` (default: the
    record's end); such a rise that does not fall back through vdd/2 within max_width (a runt left
    high, a stuck clk2f, or the record ending) raises."""
    if until is None:
        until = times[-1] if times else 0.0
    edges = crossings(times, values, vdd / 2)
    rises = []
    for index, (t, direction) in enumerate(edges):
        if direction < 0 or t >= until:
            continue
        after = edges[index + 1] if index + 1 < len(edges) else None
        if after is None or after[0] - t > max_width:
            raise TrackingError(f"clk2f rises through vdd/2 at {t * 1e9:.3f} ns and does not fall back "
                                f"within {max_width * 1e9:g} ns: a runt or a stuck clk2f")
        rises.append(t)
    return rises


def events_per_period(times, values, vdd: float, t_first: float, period: float, n_periods: int,
                      max_width: float = MAX_WIDTH) -> list[int]:
    """clk2f's pulses in each of n_periods windows of one period from t_first; an edge on a
    window's boundary belongs to the later window."""
    if n_periods < 1 or not period > 0:
        raise TrackingError(f"no windows to count: {n_periods} of {period} s")
    t_last = t_first + n_periods * period
    if not times or times[0] > t_first or times[-1] < t_last:
        raise TrackingError(f"record spans {times[0] if times else 'nothing'} to {times[-1] if times else ''} s, "
                            f"not the judged {t_first} to {t_last} s")
    counts = [0] * n_periods
    for t in pulses(times, values, vdd, until=t_last, max_width=max_width):
        k = math.floor((t - t_first) / period)
        if 0 <= k < n_periods:
            counts[k] += 1
    return counts


def spread(counts) -> tuple[int, int]:
    """(least, greatest) events in a period; no periods raises."""
    if not counts:
        raise TrackingError("no judged periods")
    return min(counts), max(counts)


# ---------------------------------------------------------------- t_M and I_c

def t_m_ratios(times, bpsk, j_1, j_2, vdd: float, t_from: float, t_to: float, period: float) -> list[float]:
    """t_M / T of each ramp released in [t_from, t_to) that trips in its half: from the bpsk edge
    that releases it (rise for C1, fall for C2) to its clinv output falling through vdd/2 before
    bpsk's next edge."""
    if not period > 0 or not t_to > t_from:
        raise TrackingError(f"no span to judge: {t_from} to {t_to} s of period {period} s")
    for values in (j_1, j_2):
        _same_length(times, values)
    level = vdd / 2
    edges = crossings(times, bpsk, level)
    falls = {1: [t for t, d in crossings(times, j_1, level) if d < 0],
             2: [t for t, d in crossings(times, j_2, level) if d < 0]}
    ratios = []
    for index, (t, direction) in enumerate(edges):
        if not t_from <= t < t_to:
            continue
        end = edges[index + 1][0] if index + 1 < len(edges) else times[-1]
        trips = falls[1 if direction > 0 else 2]
        k = bisect.bisect_right(trips, t)
        if k < len(trips) and trips[k] < end:
            ratios.append((trips[k] - t) / period)
    return ratios


def period_means(times, values, t_first: float, period: float, n_periods: int) -> list[float]:
    """The time average of values over each of n_periods windows of one period from t_first."""
    _same_length(times, values)
    if n_periods < 1 or not period > 0:
        raise TrackingError(f"no windows to average: {n_periods} of {period} s")
    means = []
    for k in range(n_periods):
        a, b = t_first + k * period, t_first + (k + 1) * period
        if not times or times[0] > a or times[-1] < b:
            raise TrackingError(f"record does not span the window {a} to {b} s")
        total = 0.0
        for i in range(1, len(times)):
            lo, hi = max(times[i - 1], a), min(times[i], b)
            if hi <= lo:
                continue
            span = times[i] - times[i - 1]
            v_lo = values[i - 1] + (values[i] - values[i - 1]) * (lo - times[i - 1]) / span
            v_hi = values[i - 1] + (values[i] - values[i - 1]) * (hi - times[i - 1]) / span
            total += (v_lo + v_hi) / 2 * (hi - lo)
        means.append(total / period)
    return means


def drift(currents) -> float:
    """The later half's mean over the earlier half's, less 1, in %; fewer than two periods raises."""
    half = len(currents) // 2
    if half < 1:
        raise TrackingError(f"{len(currents)} periods: too few to compare halves")
    early = sum(currents[:half]) / half
    late = sum(currents[len(currents) - half:]) / half
    if not early > 0:
        raise TrackingError(f"I_c of the earlier half is {early} A")
    return (late / early - 1) * 100


def figures(text: str, names) -> dict[str, float]:
    """The `name = number` lines of an ngspice log, names lower case; a figure missing, unparsed,
    not finite or printed twice with two values raises."""
    found: dict[str, float] = {}
    wanted = {name.lower() for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise TrackingError(f"figure {name}: unparsed value in {line.strip()!r}")
        if name in found and found[name] != float(word):
            raise TrackingError(f"figure {name} printed twice, {found[name]!r} and {word}")
        found[name] = float(word)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise TrackingError(f"figures missing: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def settled_after(currents: list[float], counts: list[int], start: int, settled: float,
                  tolerance: float = TOLERANCE) -> int | None:
    """Periods from `start` until every later period has 2 events and I_c within tolerance of
    settled; None when that never holds to the end."""
    if len(currents) != len(counts):
        raise TrackingError(f"{len(currents)} currents for {len(counts)} counts")
    if not settled > 0 or not 0 <= start < len(counts):
        raise TrackingError(f"cannot judge settling from period {start} of {len(counts)} to {settled} A")
    first = None
    for k in range(len(counts) - 1, start - 1, -1):
        if counts[k] != 2 or abs(currents[k] / settled - 1) > tolerance:
            break
        first = k
    return None if first is None else first - start


# ---------------------------------------------------------------- cases

def _stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def alternating(n: int, first: int = 1) -> list[int]:
    return [(first + k) % 2 for k in range(n)]


@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    bits: tuple[int, ...]
    judged: bool = True


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    f: float
    amp: float
    data: str
    segments: tuple[Segment, ...]
    start: str = "below_target"   # START of the target I_c; "half_settled": half the settled I_c
    judged: str = "judged"        # the segment whose figures stand for the case

    @property
    def bits(self) -> list[int]:
        return [b for s in self.segments for b in s.bits]

    @property
    def tper(self) -> float:
        return 1 / self.f

    @property
    def periods(self) -> float:
        """Carrier periods simulated: the bits and half a period after them."""
        return len(self.bits) + 0.5

    def windows(self) -> list[tuple[str, int, int]]:
        """(segment, first, end) of each judged segment in period windows: window k holds period
        k + 1, so the record's first period has none."""
        found, offset = [], 0
        for segment in self.segments:
            first, end = max(offset - 1, 0), offset + len(segment.bits) - 1
            offset += len(segment.bits)
            if segment.judged:
                if end <= first:
                    raise TrackingError(f"{self.name}: segment {segment.name} has no whole period to judge")
                found.append((segment.name, first, end))
        return found


def settled_case(name: str, f: float, amp: float, data: str, settle_us: float = 4.0, judged: int = 40) -> Case:
    """A case started just below the target I_c: settle_us of `data` not judged, then `judged` periods."""
    n_settle = int(math.ceil(settle_us * 1e-6 * f))
    if data == "equal":
        bits = [1] * (n_settle + judged)
    elif data == "alternating":
        bits = alternating(n_settle + judged)
    else:
        raise TrackingError(f"{name}: no data called {data!r}")
    return Case(name, f, amp, data, (Segment("settle", tuple(bits[:n_settle]), False),
                                     Segment("judged", tuple(bits[n_settle:]))))


SETTLED = "c_settled_16mhz"      # gives the stuck case its settled I_c


def cases() -> list[Case]:
    # The stuck case: half the settled I_c on alternating data, then equal bits, then
    # alternating data again to show the lock. Even segment lengths keep the alternation whole.
    stuck = Case("c_stuck_16mhz", 16e6, 0.4, "stuck", (
        Segment("start", tuple(alternating(4)), False),
        Segment("stuck", tuple(alternating(28))),
        Segment("equal", (0,) * 64),
        Segment("relock", tuple(alternating(24)))), start="half_settled", judged="relock")
    return [
        settled_case("a_alternating_21mhz_1v", 21e6, 1.0, "alternating"),
        settled_case("a_alternating_16mhz_400mv", 16e6, 0.4, "alternating"),
        settled_case("b_equal_11mhz", 11e6, 0.4, "equal"),
        settled_case("b_alternating_11mhz", 11e6, 0.4, "alternating"),
        settled_case("b_equal_21mhz", 21e6, 0.4, "equal"),
        settled_case("b_alternating_21mhz", 21e6, 0.4, "alternating"),
        settled_case(SETTLED, 16e6, 0.4, "equal"),
        stuck,
    ]


# ---------------------------------------------------------------- rendering

def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _units(size, count: int):
    return dataclasses.replace(size, fingers=size.fingers * int(count))


def bench_sizes(path: Path | str) -> dict:
    """The bench's devices and MIM counts from the sizing file at `path`."""
    found = sizes.load(path, needs={
        "block": (("switch", "reset"), ("c_units", "c_unit_w", "c_unit_l", "c_par_ff", "c_c_pf")),
        "reference": (("unit", "m1", "lim_copy", "lim_diode"),
                      ("n_1", "n_s", "n_c", "c_s_units", "c_h_units", "c_p_units", "c_unit_w", "c_unit_l",
                       "t_m_over_t"))})
    block, reference = found["block"], found["reference"]
    for table, names in ((block, ("c_units",)), (reference, ("n_1", "n_s", "n_c", "c_s_units", "c_h_units", "c_p_units"))):
        for name in names:
            if table[name] != int(table[name]):
                raise sizes.SizingError(f"{path}: {name} must be a whole number, got {table[name]!r}")
    return found


def _cap_line():
    def cap(name: str, top: str, bot: str, spec) -> str:
        w, l, count = spec
        return f"{name} {top} {bot} {mim.MODEL} W={w:g} L={l:g} mult={count} m={count}"
    return cap


def coupling_side(c_c: float) -> float:
    """Side (um, on the 5 nm grid) of one square kit MIM of c_c farads."""
    model = passives.mim()
    side = math.sqrt(c_c / model.ca) - model.dw
    return round(side / 0.005) * 0.005


def context(found: dict, reference: str) -> dict:
    block, ref = found["block"], found["reference"]
    side = coupling_side(block["c_c_pf"] * 1e-12)
    unit_r = (ref["c_unit_w"], ref["c_unit_l"])
    return dict(
        mos=render.mos, cap=_cap_line(), vdd=VDD, corner=CORNER, temp=TEMP, kit_root=layers.kit_root(),
        switch=block["switch"], reset=block["reset"], units_c=_units(ref["unit"], ref["n_c"]),
        units_1=_units(ref["unit"], ref["n_1"]), units_s=_units(ref["unit"], ref["n_s"]), m1=ref["m1"],
        lim_copy=ref["lim_copy"], lim_diode=ref["lim_diode"],
        c_c=(side, side, 1), c_ramp=(block["c_unit_w"], block["c_unit_l"], int(block["c_units"])),
        c_s=(*unit_r, int(ref["c_s_units"])), c_h=(*unit_r, int(ref["c_h_units"])), c_p=(*unit_r, int(ref["c_p_units"])),
        c_par_ff=block["c_par_ff"], gm_standin=GM_STAND_IN, reference=reference,
        reference_cell="reference" if reference == "transistor" else "reference_standin")


def reference_netlist(path: Path | str) -> str:
    """The transistor reference rendered from `path`; a sizing file it does not render from raises."""
    from ..netlist.reference import render_reference
    try:
        return render_reference(path)
    except (sizes.SizingError, jinja2.TemplateError) as error:
        raise TrackingError(f"the transistor reference does not render from {path}: {error}") from error


def write_cells(folder: Path, path: Path | str, reference: str) -> Path:
    """The cells' subcircuits in one include: the project's cells, clk2f and the transistor reference."""
    cell_sizes = sizes.load(path)
    parts = [render.render(cell, cell_sizes) for cell in CELLS]
    parts.append(render_clk2f(path))
    if reference == "transistor":
        parts.append(reference_netlist(path))
    out = folder / "cells.spice"
    out.write_text("* Rendered by osslinkcells.analysis.sim_tracking: the cells of the tracking bench.\n"
                   + "".join(p if p.endswith("\n") else p + "\n" for p in parts))
    return out


# ---------------------------------------------------------------- running

def spinit(folder: Path) -> None:
    """The kit's ngspice initialisation as folder/.spiceinit; a kit without one raises."""
    source = layers.kit_root() / "libs.tech" / "combined" / "spinit"
    if not source.is_file():
        raise TrackingError(f"the kit's ngspice initialisation {source} is missing")
    shutil.copyfile(source, folder / ".spiceinit")


def run_ngspice(deck: Path, timeout: float = 3600) -> str:
    """ngspice's log of a batch run of deck; a missing ngspice, a crash or an error line raises."""
    if shutil.which("ngspice") is None:
        raise TrackingError("ngspice is not on PATH")
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TrackingError(f"{deck} ran past {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise TrackingError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low or "no such vector" in low \
                or "measure" in low and "failed" in low:
            raise TrackingError(f"{deck}: {line.strip()}; see {log}")
    return text


def hold_table(folder: Path, found: dict) -> tuple[list[float], list[float], list[float]]:
    """(vbias, I_c, v(d1)) from a DC sweep of the n_c units and the n_1 units into M_1."""
    folder.mkdir(parents=True, exist_ok=True)
    spinit(folder)
    record = folder / "hold.txt"
    deck = folder / "hold.sp"
    deck.write_text(_env().get_template("tracking_hold.sp.j2").render(**context(found, "stand-in"), record=record.name))
    run_ngspice(deck)
    data = read_record(record, scale="v-sweep")
    return column(data, "v-sweep"), column(data, "i(vic)"), column(data, "v(d1)")


def start_point(table, i_c: float) -> dict[str, float]:
    """.ic values for I_c = i_c: vbias, and g at d1's level for that current."""
    vbias, current, d1 = table
    for k in range(1, len(vbias)):
        a, b = current[k - 1], current[k]
        if (a - i_c) * (b - i_c) <= 0 and a != b:
            x = (i_c - a) / (b - a)
            return {"vbias": vbias[k - 1] + x * (vbias[k] - vbias[k - 1]),
                    "xref.g": d1[k - 1] + x * (d1[k] - d1[k - 1])}
    raise TrackingError(f"I_c = {i_c} A lies outside the hold sweep")


def target_current(found: dict, f: float, v_m: float = 0.5) -> float:
    """I_c for the sizing's t_M / T with C_tot of the kit's MIM formula and the estimate of C_par."""
    block = found["block"]
    c_tot = block["c_units"] * passives.mim().cap(block["c_unit_w"], block["c_unit_l"]) + block["c_par_ff"] * 1e-15
    return c_tot * v_m / (found["reference"]["t_m_over_t"] / f)


def deck_figures(case: Case) -> list[str]:
    names = ["clk2f_power_uw", "c_mim_ff", "c_tot_ff"]
    for window, _, _ in case.windows():
        names += [f"ic_ua_{window}", f"vlim_{window}", f"v_m_{window}"]
    return names


def spans(case: Case) -> list[tuple[str, float, float]]:
    """(segment, from, to) in seconds of each judged segment's windows."""
    return [(name, (first + WINDOW_PHASE) * case.tper, (end + WINDOW_PHASE) * case.tper)
            for name, first, end in case.windows()]


def write_case(case: Case, folder: Path, path: Path | str, reference: str, ic: dict[str, float]) -> Path:
    """The case's deck and its includes in folder; the deck's path."""
    if case.judged not in [name for name, _, _ in case.windows()]:
        raise TrackingError(f"{case.name}: its judged segment {case.judged} is not judged")
    folder.mkdir(parents=True, exist_ok=True)
    spinit(folder)
    found = bench_sizes(path)
    cells = write_cells(folder, path, reference)
    stim = folder / "stimulus.spice"
    stim.write_text(_stimulus().include(case.bits))
    env = _env()
    ctx = context(found, reference)
    (folder / "vm.sp").write_text(env.get_template("tracking_vm.sp.j2").render(**ctx, cells=cells.name))
    deck = folder / "tracking.sp"
    deck.write_text(env.get_template("tracking.sp.j2").render(
        **ctx, case=case.name, tper=case.tper, amp=case.amp, cells=cells.name, stimulus=stim.name,
        ic=ic, t_stop=case.periods * case.tper, t_step=T_STEP, windows=spans(case), judged=case.judged,
        record="record.txt", vm_deck="vm.sp"))
    return deck


def run_case(case: Case, folder: Path, path: Path | str, reference: str, ic: dict[str, float]) -> dict:
    """Render and run one case: its figures, per segment and per period."""
    deck = write_case(case, folder, path, reference, ic)
    n_windows = len(case.bits) - 1
    windows = spans(case)
    start = time.monotonic()
    text = run_ngspice(deck)
    wall = time.monotonic() - start
    found_figures = figures(text, deck_figures(case))
    data = read_record(folder / "record.txt")
    times = column(data, "time")
    counts = events_per_period(times, column(data, "v(clk2f)"), VDD, WINDOW_PHASE * case.tper, case.tper, n_windows)
    currents = period_means(times, column(data, "i(vic)"), WINDOW_PHASE * case.tper, case.tper, n_windows)
    bpsk, j_1, j_2 = column(data, "v(bpsk)"), column(data, "v(j_1)"), column(data, "v(j_2)")
    c_tot = found_figures["c_tot_ff"] * 1e-15
    segments = {}
    for (name, first, end), (_, t_a, t_b) in zip(case.windows(), windows):
        least, greatest = spread(counts[first:end])
        i_c = found_figures[f"ic_ua_{name}"] * 1e-6
        v_m = found_figures[f"v_m_{name}"]
        if not i_c > 0:
            raise TrackingError(f"{case.name}: I_c in {name} is {i_c} A")
        segment = {"periods_judged": end - first, "events_min": least, "events_max": greatest,
                   "i_c_ua": i_c * 1e6, "i_c_drift_pct": drift(currents[first:end]), "v_m_v": v_m,
                   "vlim_v": found_figures[f"vlim_{name}"], "t_m_over_t": c_tot * v_m / (i_c * case.tper)}
        ratios = t_m_ratios(times, bpsk, j_1, j_2, VDD, t_a, t_b, case.tper)
        segment["trips"] = len(ratios)
        if ratios:
            segment["t_m_trip_over_t"] = sum(ratios) / len(ratios)
        segments[name] = segment
    result = {"name": case.name, "f_mhz": case.f / 1e6, "amp_v": case.amp, "data": case.data,
              "start": case.start, "judged": case.judged, "segments": list(segments), "periods": case.periods,
              "clk2f_power_uw": found_figures["clk2f_power_uw"], "c_tot_ff": found_figures["c_tot_ff"],
              **segments[case.judged]}
    if len(segments) > 1:
        for name, segment in segments.items():
            result.update({f"{name}_{key}": value for key, value in segment.items()})
    return {"result": result, "counts": counts, "i_c_periods": currents, "wall_s": wall}


# ---------------------------------------------------------------- results file

RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing": str, "sizing_sha256": str, "kit": str,
            "corner": str, "reference": str, "periods": float}
CASE_KEYS = {"name": str, "f_mhz": float, "amp_v": float, "data": str, "start": str, "judged": str,
             "segments": list, "periods": float, "clk2f_power_uw": float, "c_tot_ff": float}
# A segment's figures: the judged segment's stand for the case; with several segments each is
# also given as <segment>_<figure>.
SEGMENT_KEYS = {"periods_judged": int, "events_min": int, "events_max": int, "i_c_ua": float, "i_c_drift_pct": float,
                "v_m_v": float, "vlim_v": float, "t_m_over_t": float, "trips": int}
STUCK_KEYS = {"left": bool, "periods_to_leave": int}


def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise TrackingError(f"a results figure is not finite: {value!r}")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list) and all(isinstance(v, str) for v in value):
        return "[" + ", ".join(json.dumps(v) for v in value) + "]"
    raise TrackingError(f"a results figure of type {type(value).__name__}: {value!r}")


def _table(values: dict) -> list[str]:
    return [f"{key} = {_toml_value(value)}" for key, value in values.items()]


def results_text(run: dict, results: list[dict], path: Path | str, options: str) -> str:
    """The results file: a generated-by line, then [run] and one [[case]] per case."""
    lines = [f"# Generated by: {COMMAND} --write {path} ({options}); do not edit", "", "[run]", *_table(run)]
    for result in results:
        lines += ["", "[[case]]", *_table(result)]
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def _check_keys(where: str, table, keys: dict) -> None:
    if not isinstance(table, dict):
        raise TrackingError(f"{where} is not a table")
    for key, kind in keys.items():
        if key not in table:
            raise TrackingError(f"{where} lacks {key}")
        value = table[key]
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        elif kind is int:
            good = isinstance(value, int) and not isinstance(value, bool)
        else:
            good = isinstance(value, kind)
        if not good:
            raise TrackingError(f"{where} {key} must be {kind.__name__}, got {value!r}")


def check_results(data: dict) -> dict:
    """The parsed results file when every figure is present and of its kind; else raises."""
    _check_keys("[run]", data.get("run"), RUN_KEYS)
    found = data.get("case")
    if not isinstance(found, list) or not found:
        raise TrackingError("the results hold no [[case]]")
    names = set()
    for case in found:
        where = f"[[case]] {case.get('name', '?') if isinstance(case, dict) else '?'}"
        _check_keys(where, case, CASE_KEYS)
        if case["name"] in names:
            raise TrackingError(f"{where} appears twice")
        names.add(case["name"])
        segments = case["segments"]
        if not segments or not all(isinstance(s, str) for s in segments) or case["judged"] not in segments:
            raise TrackingError(f"{where}: judged segment {case['judged']} is not among its segments {segments}")
        prefixes = [""] + ([f"{s}_" for s in segments] if len(segments) > 1 else [])
        for prefix in prefixes:
            keys = {prefix + key: kind for key, kind in SEGMENT_KEYS.items()}
            _check_keys(where, case, keys)
            if case[prefix + "trips"] > 0 or prefix + "t_m_trip_over_t" in case:
                _check_keys(where, case, {prefix + "t_m_trip_over_t": float})
            if case[prefix + "events_min"] > case[prefix + "events_max"]:
                raise TrackingError(f"{where}: {prefix}events_min is above {prefix}events_max")
        if case["start"] == "half_settled":
            _check_keys(where, case, STUCK_KEYS)
            if case["left"] != (case["periods_to_leave"] >= 0):
                raise TrackingError(f"{where}: left and periods_to_leave disagree")
    total = sum(case["periods"] for case in found)
    if abs(total - data["run"]["periods"]) > 1e-6:
        raise TrackingError(f"[run] periods {data['run']['periods']} is not the cases' {total}")
    return data


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    if not path.is_file():
        raise TrackingError(f"results file {path} is missing")
    text = path.read_text()
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise TrackingError(f"results file {path} was not written by {COMMAND}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TrackingError(f"results file {path} is not TOML: {error}") from error
    return check_results(data)


def git_state() -> tuple[str, bool]:
    """(HEAD's commit, whether the tree has changes); git failing raises."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TrackingError(f"git cannot name the commit: {error}") from error
    return head.stdout.strip(), bool(status.stdout.strip())


# ---------------------------------------------------------------- main

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Closed-loop runs of the clk2f source and the reference.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--reference", choices=("transistor", "stand-in"), default="transistor")
    parser.add_argument("--case", action="append", help="run only these cases (repeat)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write", type=Path, help="write the results file here")
    args = parser.parse_args(argv)
    # the tree as the runs start: a results file written meanwhile is no change to the code that ran
    commit, dirty = git_state() if args.write else ("", False)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    chosen = [c for c in cases() if not args.case or c.name in args.case]
    if args.case and len(chosen) != len(set(args.case)):
        parser.error(f"unknown case among {args.case}")
    if any(c.start == "half_settled" for c in chosen) and SETTLED not in [c.name for c in chosen]:
        parser.error(f"the stuck case needs {SETTLED}'s settled I_c")
    if args.reference == "transistor":
        reference_netlist(args.sizing)
    found = bench_sizes(args.sizing)
    table = hold_table(args.out / "hold", found)
    runs = {}

    def launch(case, ic):
        return run_case(case, args.out / case.name, args.sizing, args.reference, ic)

    first = [c for c in chosen if c.start == "below_target"]
    later = [c for c in chosen if c.start == "half_settled"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(launch, c, start_point(table, START * target_current(found, c.f))): c for c in first}
        for future in concurrent.futures.as_completed(futures):
            runs[futures[future].name] = future.result()
        if later:
            settled_ic = runs[SETTLED]["result"]["i_c_ua"] * 1e-6
            ic = start_point(table, settled_ic / 2)
            for case, run in zip(later, pool.map(lambda c: launch(c, ic), later)):
                equal = next(first for name, first, _ in case.windows() if name == "equal")
                back = settled_after(run["i_c_periods"], run["counts"], equal, settled_ic)
                run["result"]["left"] = back is not None
                run["result"]["periods_to_leave"] = -1 if back is None else back
                runs[case.name] = run
    results = [runs[c.name]["result"] for c in chosen]
    for case in chosen:
        run = runs[case.name]
        print(f"# {case.name}: {args.reference} reference, {case.periods:g} periods, {run['wall_s']:.0f} s")
        for key, value in run["result"].items():
            if isinstance(value, (int, float)):
                print(f"{case.name}.{key} = {value:.6g}")
        print(f"# {case.name} events: {' '.join(str(c) for c in run['counts'])}")
        print(f"# {case.name} I_c (uA): {' '.join(f'{i * 1e6:.4g}' for i in run['i_c_periods'])}")
    periods = sum(c.periods for c in chosen)
    print(f"periods_simulated = {periods:g}")
    if args.write:
        run = {"command": " ".join([COMMAND, *argv]), "commit": commit, "dirty": dirty,
               "sizing": str(args.sizing), "sizing_sha256": hashlib.sha256(args.sizing.read_bytes()).hexdigest(),
               "kit": str(layers.kit_root()), "corner": f"{CORNER}_{TEMP}c", "reference": args.reference,
               "periods": float(periods)}
        options = f"sizing {args.sizing}, {args.reference} reference, {CORNER}_{TEMP}c"
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(results_text(run, results, args.write, options))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
