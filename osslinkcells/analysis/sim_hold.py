from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import sys
import tomllib
from pathlib import Path

import jinja2

from .. import sizes
from ..netlist import reference as reference_netlist
from ..netlist import render
from ..primitives import mim
from . import cascode, fit, hold, pick, reference, second, sim_link, sim_ramp, sim_reference, sim_tracking

ROOT = sizes.ROOT
BENCH = ROOT / "benches" / "analysis"
DECK = BENCH / "hold.sp.j2"
RUN = ROOT / "build" / "second" / "hold"
COMMAND = "python3 -m osslinkcells.analysis.sim_hold"
CORNERS = ("tt_27c", "ss_0c", "ff_100c")
F = 16e6
PULSES = 8                 # clk2f pulses T/2 apart before the long gap
WIDTH = 3e-9               # s: a clk2f pulse, at vdd/2
EDGE = 0.1e-9              # s
TRIP_WINDOW = 3e-6         # s after the last pulse; a hold not tripped by then fails the run
C_VBIAS = 1e-12            # F: vbias held as the reference's C_P holds it (ideal)
T_STEP, T_MAX = 0.1e-9, 0.5e-9
MAX_STEPS = 200_000        # time points; a run stopped short is an error
JOBS = 2                   # ngspice processes at once, at most
TIMEOUT_S = 1200           # a hung process only
TOLERANCE = 0.15           # the model's peak and trip time against the run's

NEEDS = {"hold": (("reset",), ("n_h", "c_units")), "block": ((), ("c_unit_w", "c_unit_l")),
         "clinv": (("lim",), ("i_lim_na",))}


class HoldError(RuntimeError):
    """No ngspice or kit, a failed or stopped run, a figure missing or unparsed, or a results file garbled."""


# ---------------------------------------------------------------- stimulus

def pulses(gap: float, f: float = F, count: int = PULSES, width: float = WIDTH) -> list[float]:
    """Each clk2f pulse's start (s, at vdd/2): `count` pulses T/2 apart from 0, then one `gap` after
    the last of them; none after that (the carrier's loss)."""
    half = 0.5 / f
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise HoldError(f"the pulse train needs a whole count >= 2 before the gap, got {count!r}")
    if not 0 < width < half - EDGE:
        raise HoldError(f"a {width * 1e9:g} ns pulse does not fit between pulses {half * 1e9:g} ns apart")
    if not gap >= half:
        raise HoldError(f"the long gap {gap * 1e9:g} ns is shorter than T/2 = {half * 1e9:g} ns")
    return [k * half for k in range(count)] + [(count - 1) * half + gap]


def intervals(starts: list[float], width: float = WIDTH) -> list[tuple[float, float]]:
    """(from, to) of each interval between pulses: one pulse's end to the next one's start."""
    return [(a + width, b) for a, b in zip(starts, starts[1:])]


def clk2f_points(starts: list[float], vdd: float, width: float = WIDTH, edge: float = EDGE) -> list[tuple[float, float]]:
    """clk2f's pwl: the first pulse high from 0 (the run starts with the hold emptied), each edge `edge` long
    about its time at vdd/2."""
    if not starts or starts[0] != 0:
        raise HoldError("the first pulse must start at 0")
    points = [(0.0, vdd)]
    for k, start in enumerate(starts):
        if k:
            points += [(start - edge / 2, 0.0), (start + edge / 2, vdd)]
        points += [(start + width - edge / 2, vdd), (start + width + edge / 2, 0.0)]
    return points


def figure_names(count: int = PULSES) -> list[str]:
    return (["t_end_ns"] + [f"peak_{k}" for k in range(count)]
            + ["j_min_v", "gap_start_v", "hold_start_v", "t_trip_ns", "v_m_run_v", "v_m_dc_v"])


# ---------------------------------------------------------------- sizes and the hand model

def load(path: Path | str = sizes.SIZING) -> dict:
    """The hold's sizes ([hold]: n_h, c_units, reset), the MIM unit of C1, the reference's unit and N_c,
    the clinv's limiter, and the clinv and inv cells rendered from the same file."""
    found = sizes.load(path, needs=NEEDS)
    for name in ("n_h", "c_units"):
        value = found["hold"][name]
        if value != int(value):
            raise sizes.SizingError(f"{path}: [hold] {name} must be a whole number, got {value!r}")
        found["hold"][name] = int(value)
    ref = reference_netlist.load(path)
    found["unit"], found["n_c"] = ref["unit"], ref["n_c"]
    cell_sizes = sizes.load(path)
    found["cells"] = "".join(render.render(cell, cell_sizes) for cell in ("clinv", "inv"))
    return found


@dataclasses.dataclass(frozen=True)
class Hand:
    """The hand model at one corner and carrier frequency: I_c, I_lim, V_M, t_M and t_d from the reference
    on the sizing's loop; C_unit and the hold's C_par as the pick takes them."""
    i_c: float
    i_lim: float
    n_c: int
    v_m: float
    t_m: float
    t_d: float
    c_unit: float
    c_par: float

    @property
    def gap(self) -> float:
        """s: normal operation's longest interval between clk2f pulses, t_M + t_d."""
        return self.t_m + self.t_d


def hand(corner: dict, f: float = F, path: Path | str = sizes.SIZING, table: dict | None = None) -> Hand:
    table = fit.load() if table is None else table
    try:
        i_c, i_lim = sim_link.hand_currents(corner, f, path, table)
    except sim_link.LinkError as error:
        raise HoldError(str(error)) from error
    ref = reference_netlist.load(path)
    clinv = sizes.load(path)["clinv"]
    loop = pick.loop_for(ref["n_1"], ref["n_s"], ref["n_c"], ref["n_t"], ref["c_h_units"], ref["c_p_units"])
    design = pick.design_for(clinv["i_lim_na"] * 1e-9, clinv["p"].w, 0.0)
    point = reference.solve(loop, design, corner, table, f)
    if point.i_c != i_c or point.i_lim != i_lim:
        raise HoldError(f"{corner['name']}: the reference's point and sim_link's hand currents differ")
    # t_d does not depend on delta
    t_d = pick.corner_figures(design, "c", 1.0, corner, table, 0.0, f=f, point=point).t_d
    return Hand(i_c, i_lim, ref["n_c"], point.v_m, point.t_m, t_d, loop.cap(1), pick.hold_c_par(design))


# ---------------------------------------------------------------- deck and run

def deck(corner: dict, table: dict, point: Hand, f: float = F, kit: Path | None = None) -> str:
    kit = sim_reference.kit_path() if kit is None else kit
    vdd = float(corner["vdd"])
    starts = pulses(point.gap, f)
    spans = intervals(starts)
    unit, found = table["unit"], table["hold"]
    unit_drain, unit_source = sim_ramp._per_finger(cascode.device_geometry(unit))
    reset_drain, reset_source = sim_ramp._per_finger(cascode.device_geometry(found["reset"]))
    last_end = starts[-1] + WIDTH
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(DECK.name).render(
        corner=corner["name"], process=corner["process"], temp=corner["temp"], vdd=vdd, f_mhz=f / 1e6, kit=kit,
        cells=table["cells"], device=sim_ramp._device, mos=render.mos, unit=unit, unit_drain=unit_drain,
        unit_source=unit_source, i_unit=point.i_c / point.n_c, c_vbias=C_VBIAS, n_h=found["n_h"],
        mim=mim.MODEL, c_unit_w=table["block"]["c_unit_w"], c_unit_l=table["block"]["c_unit_l"],
        c_units=found["c_units"], c_wire=pick.C_WIRE_NET, reset=found["reset"], reset_drain=reset_drain,
        reset_source=reset_source, i_lim=point.i_lim, lim=table["clinv"]["lim"], pulses=starts, width=WIDTH,
        clk2f=clk2f_points(starts, vdd), intervals=spans, gap_start=spans[-1][0] + EDGE, last_end=last_end,
        edge=EDGE, max_steps=MAX_STEPS, t_step=T_STEP, t_max=T_MAX, t_stop=last_end + TRIP_WINDOW)


def write(folder: Path, corner: dict, table: dict, point: Hand, f: float = F) -> Path:
    """folder/<corner>_<f>mhz/hold.sp beside the kit's ngspice initialisation."""
    run = Path(folder) / f"{corner['name']}_{f / 1e6:g}mhz"
    run.mkdir(parents=True, exist_ok=True)
    try:
        sim_tracking.spinit(run)
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error
    path = run / "hold.sp"
    path.write_text(deck(corner, table, point, f))
    return path


def run_ngspice(path: Path) -> str:
    try:
        return sim_tracking.run_ngspice(path, timeout=TIMEOUT_S)
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error


def parse(text: str, t_stop: float, count: int = PULSES) -> dict[str, float]:
    """Every figure of the deck, once and finite; a run stopped short of t_stop (s) raises."""
    try:
        found = sim_tracking.figures(text, figure_names(count))
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error
    stop = t_stop * 1e9
    if abs(found["t_end_ns"] - stop) > 1e-6 * stop:
        raise HoldError(f"run ended at {found['t_end_ns']:g} ns, short of {stop:g} ns: the step limit stopped it")
    return found


def summary(figures: dict[str, float], count: int = PULSES) -> dict[str, float]:
    """The greatest peak before the loss, the greatest over the T/2 intervals, the long gap's, and the trip."""
    peaks = [figures[f"peak_{k}"] for k in range(count)]
    return {"peak_v": max(peaks), "peak_half_v": max(peaks[:-1]),
            "peak_gap_v": peaks[-1], "gap_start_v": figures["gap_start_v"], "hold_start_v": figures["hold_start_v"],
            "j_min_v": figures["j_min_v"], "t_trip_ns": figures["t_trip_ns"], "v_m_run_v": figures["v_m_run_v"],
            "v_m_dc_v": figures["v_m_dc_v"]}


def simulate(corner: dict, point: Hand, table: dict, folder: Path | str = RUN, f: float = F) -> dict:
    """One corner's results case, the bench fed from the hand model's `point`."""
    deck_path = write(Path(folder), corner, table, point, f)
    last_end = pulses(point.gap, f)[-1] + WIDTH
    found = summary(parse(run_ngspice(deck_path), last_end + TRIP_WINDOW))
    return {"corner": corner["name"], "f_mhz": f / 1e6, "vdd_v": float(corner["vdd"]),
            "n_h": table["hold"]["n_h"], "c_units": table["hold"]["c_units"], "n_c": point.n_c,
            "i_c_na": point.i_c * 1e9, "i_lim_na": point.i_lim * 1e9, "v_m_hand_v": point.v_m,
            "t_m_ns": point.t_m * 1e9, "t_d_ns": point.t_d * 1e9, "gap_ns": point.gap * 1e9, "width_ns": WIDTH * 1e9,
            "pulses": PULSES + 1, **found}


# ---------------------------------------------------------------- against the model

@dataclasses.dataclass(frozen=True)
class Model:
    peak: float            # V: after the case's long gap
    t_trip: float          # s: from the last pulse to the hold ramp at the hand V_M


def _figure(case: dict, name: str) -> float:
    try:
        return second.figure(case, name)
    except second.SecondError as error:
        raise HoldError(str(error)) from error


def model(case: dict, unit: hold.Hold, c_unit: float) -> Model:
    """The hand model's figures for a results case, as the pick computes them: hold.peak over the
    case's gap (t_M + t_d, pulse to pulse) and hold.t_trip to the hand V_M, I_c / N_c each unit.
    A hold other than the case's, or a figure missing or not a number, raises."""
    if (unit.n_h, unit.c_units) != (case.get("n_h"), case.get("c_units")):
        raise HoldError(f"{case.get('corner', '?')}: the run's hold has n_h = {case.get('n_h')!r}, "
                        f"{case.get('c_units')!r} MIM units; the model's {unit.n_h}, {unit.c_units}")
    i_unit = _figure(case, "i_c_na") * 1e-9 / _figure(case, "n_c")
    try:
        return Model(hold.peak(unit, i_unit, c_unit, _figure(case, "gap_ns") * 1e-9),
                     hold.t_trip(unit, i_unit, c_unit, _figure(case, "v_m_hand_v")))
    except hold.HoldError as error:
        raise HoldError(str(error)) from error


@dataclasses.dataclass(frozen=True)
class Row:
    figure: str
    predicted: float
    simulated: float
    ok: bool


def comparison(case: dict, unit: hold.Hold, c_unit: float, tolerance: float = TOLERANCE) -> list[Row]:
    """The peak before the loss (V) and the trip time (ns) against the model, each within `tolerance`;
    and no trip before the loss (j_h's least over vdd/2)."""
    found = model(case, unit, c_unit)
    peak, trip, j_min, vdd = (_figure(case, name) for name in ("peak_v", "t_trip_ns", "j_min_v", "vdd_v"))
    try:
        peak_ok = second.within_relative(found.peak, peak, tolerance)
        trip_ok = second.within_relative(found.t_trip * 1e9, trip, tolerance)
    except second.SecondError as error:
        raise HoldError(str(error)) from error
    return [Row("peak_v", found.peak, peak, peak_ok), Row("t_trip_ns", found.t_trip * 1e9, trip, trip_ok),
            Row("j_min_v", vdd / 2, j_min, j_min > vdd / 2)]


# ---------------------------------------------------------------- results file

RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing": str, "sizing_sha256": str, "kit": str,
            "deck": str}
CASE_KEYS = {"corner": str, "f_mhz": float, "vdd_v": float, "n_h": int, "c_units": int, "n_c": int, "i_c_na": float,
             "i_lim_na": float, "v_m_hand_v": float, "t_m_ns": float, "t_d_ns": float, "gap_ns": float,
             "width_ns": float, "pulses": int, "peak_v": float, "peak_half_v": float, "peak_gap_v": float,
             "gap_start_v": float, "hold_start_v": float, "j_min_v": float, "t_trip_ns": float, "v_m_run_v": float,
             "v_m_dc_v": float}


def _check(where: str, table, keys: dict) -> None:
    try:
        sim_tracking._check_keys(where, table, keys)
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error
    extra = set(table) - set(keys)
    if extra:
        raise HoldError(f"{where}: unknown keys {', '.join(sorted(extra))}")


def check_results(data: dict) -> dict:
    """The parsed results when [run] and every case hold all their keys, each of its kind, counts of at
    least one, the gap t_M + t_d and the peak the greater of its two; else raises."""
    _check("[run]", data.get("run"), RUN_KEYS)
    found = data.get("case")
    if not isinstance(found, list) or not found:
        raise HoldError("the results hold no [[case]]")
    seen = set()
    for case in found:
        where = f"[[case]] {case.get('corner', '?') if isinstance(case, dict) else '?'}"
        _check(where, case, CASE_KEYS)
        if case["corner"] in seen:
            raise HoldError(f"{where} appears twice")
        seen.add(case["corner"])
        for name in ("n_h", "c_units", "n_c", "pulses"):
            if case[name] < 1:
                raise HoldError(f"{where}: {name} must be at least 1, got {case[name]}")
        if abs(case["t_m_ns"] + case["t_d_ns"] - case["gap_ns"]) > 1e-6 * case["gap_ns"]:
            raise HoldError(f"{where}: gap_ns {case['gap_ns']} is not t_m_ns + t_d_ns")
        if case["peak_v"] != max(case["peak_half_v"], case["peak_gap_v"]):
            raise HoldError(f"{where}: peak_v {case['peak_v']} is not the greater of peak_half_v and peak_gap_v")
    return data


def results_text(run: dict, found: list[dict], path: Path | str, options: str) -> str:
    """The results file: a generated-by line, then [run] and one [[case]] per corner."""
    lines = [f"# Generated by: {COMMAND} --write {path} ({options}); do not edit", "", "[run]"]
    try:
        lines += [f"{key} = {sim_tracking._toml_value(run[key])}" for key in RUN_KEYS]
        for case in found:
            lines += ["", "[[case]]"]
            lines += [f"{key} = {sim_tracking._toml_value(case[key])}" for key in CASE_KEYS]
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise HoldError(f"results file {path} is missing or was not written by {COMMAND} --write")
    try:
        return check_results(tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise HoldError(f"results file {path} is not TOML: {error}") from error


# ---------------------------------------------------------------- main

def _percent(predicted: float, simulated: float) -> str:
    return f"{(simulated / predicted - 1) * 100:+.1f} %"


def report(case: dict, unit: hold.Hold, c_unit: float) -> list[str]:
    """The printed lines of one case against the model, misses named MISS; beside them the run's rise over
    the long gap and the model from the run's own start level to its in-run V_M."""
    rows = {row.figure: row for row in comparison(case, unit, c_unit)}
    peak, trip, j_min = rows["peak_v"], rows["t_trip_ns"], rows["j_min_v"]
    i_unit = case["i_c_na"] * 1e-9 / case["n_c"]
    own = hold.t_trip(unit, i_unit, c_unit, case["v_m_run_v"] - case["hold_start_v"]) * 1e9
    word = {True: "agrees", False: "MISS"}
    return [
        f"{case['corner']}: I_c {case['i_c_na']:.1f} nA (unit {i_unit * 1e9:.3f} nA), "
        f"I_lim {case['i_lim_na']:.1f} nA, gap t_M + t_d = {case['t_m_ns']:.2f} + {case['t_d_ns']:.2f} ns",
        f"  peak before the loss {peak.simulated:.4f} V (T/2 intervals {case['peak_half_v']:.4f} V, long gap "
        f"{case['peak_gap_v']:.4f} V); model {peak.predicted:.4f} V, {_percent(peak.predicted, peak.simulated)}: "
        f"{word[peak.ok]}",
        f"  the long gap's rise {(case['peak_gap_v'] - case['gap_start_v']) * 1e3:.1f} mV from "
        f"{case['gap_start_v'] * 1e3:.1f} mV after its reset",
        f"  trip {trip.simulated:.1f} ns after the last pulse; model {trip.predicted:.1f} ns, "
        f"{_percent(trip.predicted, trip.simulated)}: {word[trip.ok]}; the model from the run's "
        f"{case['hold_start_v'] * 1e3:.1f} mV to its in-run V_M {own:.1f} ns",
        f"  hold at the trip (in-run V_M) {case['v_m_run_v']:.4f} V; the clinv's DC trip {case['v_m_dc_v']:.4f} V; "
        f"hand V_M {case['v_m_hand_v']:.4f} V",
        f"  j_h least before the loss {j_min.simulated:.4f} V: {'no trip' if j_min.ok else 'MISS: a trip'} "
        "before the loss"]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="The hold ramp after the carrier's loss: its peak "
                                     "before the loss, its trip time and in-run V_M, against the hand model.")
    parser.add_argument("--corners", help=f"corner names, comma-separated (default {','.join(CORNERS)})")
    parser.add_argument("--out", type=Path, default=RUN)
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--limits", type=Path, default=sim_reference.LIMITS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write", type=Path, help=f"run {', '.join(CORNERS)} and write the results file here")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    if args.write and args.corners:
        parser.error(f"--write runs {', '.join(CORNERS)}: give no --corners")
    try:
        known = sim_reference.corners(args.limits)
        table = load(args.sizing)
    except (sim_reference.ReferenceError, sizes.SizingError) as error:
        raise HoldError(str(error)) from error
    names = [name.strip() for name in args.corners.split(",")] if args.corners else list(CORNERS)
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise HoldError(f"no corner {', '.join(unknown) or '(none given)'} in {args.limits}")
    device_table = fit.load()
    points = {name: hand(known[name], F, args.sizing, device_table) for name in names}
    # the tree as the runs start: a results file written meanwhile is no change to the code that ran
    try:
        commit, dirty = sim_tracking.git_state() if args.write else ("", False)
    except sim_tracking.TrackingError as error:
        raise HoldError(str(error)) from error

    def launch(name: str) -> dict:
        return simulate(known[name], points[name], table, args.out)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(launch, names))
    misses = []
    for name, case in zip(names, found):
        unit = hold.Hold(case["n_h"], case["c_units"], points[name].c_par)
        print("\n".join(report(case, unit, points[name].c_unit)))
        misses += [f"{name} {row.figure}" for row in comparison(case, unit, points[name].c_unit) if not row.ok]
    if misses:
        print(f"misses: {', '.join(misses)}")
    if args.write:
        run = {"command": " ".join([COMMAND, *argv]), "commit": commit, "dirty": dirty, "sizing": str(args.sizing),
               "sizing_sha256": sim_reference.sha256(args.sizing), "kit": str(sim_reference.kit_path()),
               "deck": str(DECK.relative_to(ROOT))}
        options = f"sizing {args.sizing}, limits {args.limits}"
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(results_text(run, found, args.write, options))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
