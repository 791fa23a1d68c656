from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import math
import re
import shutil
import tomllib
from pathlib import Path

import jinja2

from .. import sizes
from ..netlist import reference as reference_netlist
from ..primitives import mim
from ..primitives.mos import MosSize
from ..tech import passives
from . import cascode, fit, pick, reference, sim_reference, sim_tracking

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "analysis"
RUN = ROOT / "build" / "second" / "ramp"
COMMAND = "python3 -m osslinkcells.analysis.sim_ramp"
RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing_sha256": str, "kit": str}
VARIANTS = ("bare", "cascode")
CORNERS = ("tt_27c", "ss_0c", "ff_100c", "fs_100c")
F = 16e6
EXTRA = (("fs_100c", 21e6),)    # the results file's runs past the corners at F

# Halves: four of preamble (the operating point settles), then a stretched half on each of out_1 and out_2
HALVES = ([(1, "preamble")] * 4 + [(1, "normal"), (1, "normal"), (2, "stretched"), (1, "after"), (1, "normal"),
                                   (1, "normal"), (1, "normal"), (2, "stretched"), (1, "after"), (1, "normal")])
EDGE = 0.2e-9              # s, bpsk edges
PEAK_FROM = 2e-9           # s past a half's start: the other capacitor's reset and the release's feedthrough
PEAK_PAST_END = 0.3e-9     # s: through the end edge
T_STEP, T_MAX = 20e-12, 100e-12
MAX_STEPS = 400_000        # time points; a run stopped short is an error
C_HOLD = 1e-12             # F: vbias and vcas held as the reference holds vbias (ideal)
PARALLEL = 2               # ngspice processes at once
TIMEOUT_S = 1200           # a hung process only
# The model's pedestal against the run's: 30 % or 3 mV, whichever is wider; a factor of 2 on C_x moves
# the bare pedestal by 40 to 90 %.
PED_REL, PED_ABS = 0.30, 3e-3

SUMMARY = ("i_c_na", "peak_normal_1_v", "peak_normal_2_v", "peak_stretched_1_v", "peak_stretched_2_v",
           "pedestal_1_mv", "pedestal_2_mv", "x_normal_v", "x_flip_1_v", "x_flip_2_v", "y_normal_v", "y_flip_1_v",
           "y_flip_2_v")
# With the reset overlap: x and y as the released capacitor leaves reset, after each stretched half and a normal one
RELEASE = ("x_release_1_v", "x_release_2_v", "y_release_1_v", "y_release_2_v", "x_release_normal_v",
           "y_release_normal_v")
NUMBER = sim_reference.NUMBER


class RampError(RuntimeError):
    """No ngspice or kit, a failed or stopped run, a figure missing or unparsed, or a results file garbled."""


def halves(f: float = F) -> list[dict]:
    """Each half: kind, bpsk level, the node that ramps, its start and end (s) and its peak window."""
    t_half = 0.5 / f
    out, start = [], 0.0
    for k, (n, kind) in enumerate(HALVES):
        end = start + n * t_half
        high = k % 2 == 0
        out.append({"kind": kind, "high": high, "start": start, "end": end, "ramp": "out_1" if high else "out_2",
                    "peak_from": start + PEAK_FROM, "peak_to": end + PEAK_PAST_END})
        start = end
    return out


def _bpsk(found: list[dict], vdd: float) -> list[tuple[float, float]]:
    points = [(0.0, vdd)]
    for h in found:
        level = vdd if h["high"] else 0.0
        points += [(h["end"], level), (h["end"] + EDGE, vdd - level)]
    return points


def figure_names(f: float = F, t_ov: float = 0.0) -> list[str]:
    what = ("peak", "x", "y", "xr", "yr") if t_ov > 0 else ("peak", "x", "y")
    return ["t_end_ns"] + [f"{name}_{k}" for k in range(len(halves(f))) for name in what]


# ---------------------------------------------------------------- sizes and operating point

NEEDS = {"block": (("source_unit", "switch", "reset"), ("c_units", "c_unit_w", "c_unit_l", "c_par_ff")),
         "clinv": (("p",), ("i_lim_na",)),
         "ramp_core": (("cascode", "cascode_diode"), ("cascode_units", "t_ov_ns"))}


def load(path: Path | str = sizes.SIZING) -> dict:
    """The ramp core's sizes: [block], the clinv's I_lim and pfet, [ramp_core] (t_ov_ns: the reset overlap) and
    the [reference] counts."""
    found = sizes.load(path, needs=NEEDS)
    units = found["ramp_core"]["cascode_units"]
    if units != int(units):
        raise sizes.SizingError(f"{path}: [ramp_core] cascode_units must be a whole number, got {units!r}")
    found["ramp_core"]["cascode_units"] = int(units)
    t_ov = found["ramp_core"]["t_ov_ns"]
    if not 0 <= t_ov < 0.5e9 / F:
        raise sizes.SizingError(f"{path}: [ramp_core] t_ov_ns must be from 0 to below half a period, got {t_ov!r}")
    found["reference"] = reference_netlist.load(path)
    return found


@dataclasses.dataclass(frozen=True)
class Point:
    """The analysis at one corner: I_c (A), V_M (V), C_tot (F) and the model's figures."""
    i_c: float
    v_m: float
    c_tot: float
    model: cascode.Figures


def operating_point(table: dict, corner: dict, f: float, device_table: dict | None = None, **levels) -> Point:
    """I_c and V_M from the reference model at the sizing's counts, and the cascode model at them with the sizing's
    t_ov unless levels give one; levels (v_floor, v_switch) replace the model's switch levels."""
    levels.setdefault("t_ov", table["ramp_core"]["t_ov_ns"] * 1e-9)
    device_table = fit.load() if device_table is None else device_table
    ref = table["reference"]
    design = pick.design_for(table["clinv"]["i_lim_na"] * 1e-9, table["clinv"]["p"].w, 0.0)
    loop = pick.loop_for(ref["n_1"], ref["n_s"], ref["n_c"], ref["n_t"], ref["c_h_units"], ref["c_p_units"])
    point = reference.solve(loop, design, corner, device_table, f)
    block, core = table["block"], table["ramp_core"]
    c_tot = mim_cap(block) + block["c_par_ff"] * 1e-15

    def params(size: MosSize):
        return fit.params(size.model, size.l, corner["name"], device_table, w=size.w)

    unit, switch = block["source_unit"], block["switch"]
    model = cascode.figures(corner, params(unit), params(switch), params(core["cascode"]),
                            params(core["cascode_diode"]), point.i_c, point.v_m, c_tot, f, n_c=ref["n_c"], unit=unit,
                            switch=switch, cascode=core["cascode"], diode=core["cascode_diode"],
                            units_b=core["cascode_units"], **levels)
    return Point(point.i_c, point.v_m, c_tot, model)


def mim_cap(block: dict) -> float:
    """F: one of C1/C2 at the kit's nominal MIM."""
    return passives.mim("nom").cap(block["c_unit_w"], block["c_unit_l"]) * int(block["c_units"])


# ---------------------------------------------------------------- deck

def _device(name: str, d: str, g: str, s: str, b: str, size: MosSize, count: int, drain, source) -> str:
    """A kit device line of `count` fingers (mult=N m=N) with each finger's drawn ad/pd/as/ps."""
    ad, pd = drain
    as_, ps = source
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{size.model} W={size.w:g} L={size.l:g} nf=1 "
            f"ad={ad:.5g} pd={pd:.5g} as={as_:.5g} ps={ps:.5g} mult={count} m={count}")


def _per_finger(geometry: tuple) -> tuple:
    drain, source = geometry
    return drain.per_device(), source.per_device()


def deck(corner: dict, variant: str, table: dict, point: Point, f: float = F, kit: Path | None = None) -> str:
    """The bench deck of one corner and variant ('bare': the array's drains on x; 'cascode')."""
    if variant not in VARIANTS:
        raise RampError(f"variant {variant!r} is not one of {', '.join(VARIANTS)}")
    kit = sim_reference.kit_path() if kit is None else kit
    block, core, ref = table["block"], table["ramp_core"], table["reference"]
    unit, switch, reset = block["source_unit"], block["switch"], block["reset"]
    n_c = ref["n_c"]
    drains, sources = cascode.array_geometry(n_c, unit.w)
    unit_drain, unit_source = drains.per_device(), sources.per_device()
    switch_drain, switch_source = _per_finger(cascode.device_geometry(switch))
    reset_drain, reset_source = _per_finger(cascode.device_geometry(reset))
    found = halves(f)
    t_ov = core["t_ov_ns"] * 1e-9
    if not 0 <= t_ov < 0.5 / f - PEAK_FROM:
        raise RampError(f"t_ov {t_ov * 1e9:g} ns leaves no ramp in a half at {f / 1e6:g} MHz")
    context = dict(
        variant=variant, corner=corner["name"], process=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
        f_mhz=f / 1e6, kit=kit, device=_device, unit=unit, n_c=n_c, unit_drain=unit_drain, unit_source=unit_source,
        i_unit=point.i_c / n_c, c_hold=C_HOLD, c_wire=cascode.WIRE_PER_UM * cascode.row_length(n_c, unit.l),
        array_drain="y" if variant == "cascode" else "x", cascode=None, switch=switch, reset=reset,
        switch_drain=switch_drain, switch_source=switch_source, reset_drain=reset_drain, reset_source=reset_source,
        mim=mim.MODEL, c_unit_w=block["c_unit_w"], c_unit_l=block["c_unit_l"], c_units=int(block["c_units"]),
        c_par=block["c_par_ff"] * 1e-15 - pick.C_JUNCTIONS_OUT, halves=found, bpsk=_bpsk(found, corner["vdd"]),
        t_half=0.5 / f, t_ov=t_ov, t_step=T_STEP, t_max=T_MAX, t_stop=found[-1]["end"] + t_ov + 1e-9, max_steps=MAX_STEPS)
    if variant == "cascode":
        cas, diode = core["cascode"], core["cascode_diode"]
        cas_drain, cas_source = _per_finger(cascode.device_geometry(cas))
        diode_drain, diode_source = _per_finger(cascode.device_geometry(diode))
        context.update(cascode=cas, cascode_drain=cas_drain, cascode_source=cas_source, diode=diode,
                       diode_drain=diode_drain, diode_source=diode_source,
                       i_b=core["cascode_units"] * point.i_c / n_c, c_short=cascode.WIRE_SHORT)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("ramp.sp.j2").render(**context)


def write(folder: Path, corner: dict, variant: str, table: dict, point: Point, f: float = F) -> Path:
    """folder/<corner>_<f>mhz_<variant>/ramp.sp beside the kit's ngspice initialisation."""
    spinit = sim_reference.kit_path() / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise RampError(f"the kit's ngspice initialisation {spinit} is missing")
    run = Path(folder) / f"{corner['name']}_{f / 1e6:g}mhz_{variant}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, run / ".spiceinit")
    path = run / "ramp.sp"
    path.write_text(deck(corner, variant, table, point, f))
    return path


def run_deck(path: Path) -> str:
    """ngspice -b in the deck's folder; the log's text. No ngspice, a non-zero exit or a hang raises."""
    try:
        return sim_reference.run_deck(path)
    except sim_reference.ReferenceError as error:
        raise RampError(str(error)) from error


def parse(text: str, f: float = F, t_ov: float = 0.0) -> dict[str, float]:
    """Every figure of the deck from its log, exactly once and finite; a run stopped short raises."""
    names = figure_names(f, t_ov)
    wanted = set(names)
    found: dict[str, float] = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip()
        if name not in wanted:
            continue
        value = words[1].strip() if len(words) == 2 else ""
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise RampError(f"figure {name}: unparsed value in {line.strip()!r}")
        if name in found:
            raise RampError(f"figure {name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RampError(f"figures missing from the run: {', '.join(missing[:6])}")
    stop = (halves(f)[-1]["end"] + t_ov + 1e-9) * 1e9
    if abs(found["t_end_ns"] - stop) > 1e-6 * stop:
        raise RampError(f"run ended at {found['t_end_ns']:g} ns, short of {stop:g} ns: the step limit stopped it")
    return found


def summary(figures: dict[str, float], i_c: float, f: float = F, t_ov: float = 0.0) -> dict[str, float]:
    """The results file's figures of one run: each capacitor's normal and stretched peak, the pedestal after each
    stretched half (the next normal peak over the mean of that capacitor's normal peaks), x and y at the flips;
    with the overlap, x and y as the released capacitor leaves reset."""
    found = halves(f)
    out = {"f_mhz": f / 1e6, "t_ov_ns": t_ov * 1e9, "i_c_na": i_c * 1e9}
    for side, node in ((1, "out_1"), (2, "out_2")):
        normals = [figures[f"peak_{k}"] for k, h in enumerate(found) if h["kind"] == "normal" and h["ramp"] == node]
        stretched = [k for k, h in enumerate(found) if h["kind"] == "stretched" and h["ramp"] == node]
        after = [k for k, h in enumerate(found) if h["kind"] == "after" and h["ramp"] == node]
        if not normals or len(stretched) != 1 or len(after) != 1:
            raise RampError(f"the halves hold no normal, stretched and after half on {node}")
        normal = sum(normals) / len(normals)
        out[f"peak_normal_{side}_v"] = normal
        out[f"peak_stretched_{side}_v"] = figures[f"peak_{stretched[0]}"]
        out[f"pedestal_{side}_mv"] = (figures[f"peak_{after[0]}"] - normal) * 1e3
        # the flip onto this capacitor ends the other capacitor's stretched half
        other = [k for k, h in enumerate(found) if h["kind"] == "stretched" and h["ramp"] != node][0]
        out[f"x_flip_{side}_v"] = figures[f"x_{other}"]
        out[f"y_flip_{side}_v"] = figures[f"y_{other}"]
        if t_ov > 0:
            out[f"x_release_{side}_v"] = figures[f"xr_{other}"]
            out[f"y_release_{side}_v"] = figures[f"yr_{other}"]
    last_normal = max(k for k, h in enumerate(found[:-1]) if h["kind"] == "normal" and found[k + 1]["kind"] == "normal")
    out["x_normal_v"] = figures[f"x_{last_normal}"]
    out["y_normal_v"] = figures[f"y_{last_normal}"]
    if t_ov > 0:
        out["x_release_normal_v"] = figures[f"xr_{last_normal}"]
        out["y_release_normal_v"] = figures[f"yr_{last_normal}"]
    return out


def simulate(corner: dict, variant: str, table: dict, point: Point, folder: Path | str = RUN,
             f: float = F) -> dict[str, float]:
    path = write(Path(folder), corner, variant, table, point, f)
    t_ov = table["ramp_core"]["t_ov_ns"] * 1e-9
    return summary(parse(run_deck(path), f, t_ov), point.i_c, f, t_ov)


# ---------------------------------------------------------------- against the model

def run_levels(figures: dict) -> dict:
    """The switch's floor and drop a run shows: x after a normal half, and x over out at the stretched peak."""
    drop = min(figures["x_flip_1_v"] - figures["peak_stretched_2_v"], figures["x_flip_2_v"] - figures["peak_stretched_1_v"])
    return {"v_floor": figures["x_normal_v"], "v_switch": max(drop, 0.0)}


def predicted(point: Point, variant: str) -> float:
    """The model's pedestal (V) of a variant on the run's definition: after the stretched half over after a normal one."""
    if variant not in VARIANTS:
        raise RampError(f"variant {variant!r} is not one of {', '.join(VARIANTS)}")
    m = point.model
    return m.pedestal_bare - m.pedestal_normal_bare if variant == "bare" else m.pedestal - m.pedestal_normal


def compare(simulated_mv: float, predicted_v: float) -> tuple[bool, float]:
    """(within the band, the band in mV): 30 % of the prediction or 3 mV, whichever is wider."""
    for name, value in (("simulated", simulated_mv), ("predicted", predicted_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RampError(f"the {name} pedestal is not a number: {value!r}")
    band = max(PED_REL * abs(predicted_v), PED_ABS) * 1e3
    return abs(simulated_mv - predicted_v * 1e3) <= band, band


def worst_pedestal(case: dict) -> float:
    """mV: the larger of the two capacitors' pedestals of a results case."""
    return max(case["pedestal_1_mv"], case["pedestal_2_mv"])


# ---------------------------------------------------------------- results file

def results_text(run: dict, found: list[tuple[str, str, dict]], command: str) -> str:
    """The results file: a generated-by line, [run], one [[case]] per corner and variant."""
    lines = [f"# Generated by: {command}; do not edit", "", "[run]"]
    try:
        lines += [f"{key} = {sim_tracking._toml_value(run[key])}" for key in RUN_KEYS]
        for corner, variant, figures in found:
            lines += ["", "[[case]]", f"corner = {sim_tracking._toml_value(corner)}",
                      f"variant = {sim_tracking._toml_value(variant)}"]
            keys = ("f_mhz", "t_ov_ns") + SUMMARY + (RELEASE if figures["t_ov_ns"] > 0 else ())
            lines += [f"{key} = {sim_tracking._toml_value(float(figures[key]))}" for key in keys]
    except sim_tracking.TrackingError as error:
        raise RampError(str(error)) from error
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def check_results(data: dict) -> dict:
    """The parsed results when [run] and every case hold all their keys, each of its kind; else raises."""
    run = data.get("run")
    if not isinstance(run, dict):
        raise RampError("the results hold no [run]")
    for key, kind in RUN_KEYS.items():
        if not isinstance(run.get(key), kind):
            raise RampError(f"[run] {key} must be {kind.__name__}, got {run.get(key)!r}")
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise RampError("the results hold no [[case]]")
    seen = set()
    for case in cases:
        if not isinstance(case, dict):
            raise RampError("a [[case]] is not a table")
        where = f"[[case]] {case.get('corner', '?')} {case.get('variant', '?')}"
        if not isinstance(case.get("corner"), str) or case.get("variant") not in VARIANTS:
            raise RampError(f"{where}: corner must be a name and variant one of {', '.join(VARIANTS)}")
        for key in ("f_mhz", "t_ov_ns") + SUMMARY:
            value = case.get(key)
            if isinstance(value, bool) or not isinstance(value, float) or not math.isfinite(value):
                raise RampError(f"{where}: {key} is missing or not a number: {value!r}")
        if case["t_ov_ns"] < 0:
            raise RampError(f"{where}: t_ov_ns {case['t_ov_ns']!r} is below 0")
        release = RELEASE if case["t_ov_ns"] > 0 else ()
        for key in release:
            value = case.get(key)
            if isinstance(value, bool) or not isinstance(value, float) or not math.isfinite(value):
                raise RampError(f"{where}: {key} is missing or not a number: {value!r}")
        extra = set(case) - {"corner", "variant", "f_mhz", "t_ov_ns", *SUMMARY, *release}
        if extra:
            raise RampError(f"{where}: unknown keys {', '.join(sorted(extra))}")
        key = (case["corner"], case["variant"], case["f_mhz"], case["t_ov_ns"])
        if key in seen:
            raise RampError(f"{where} appears twice")
        seen.add(key)
    return data


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise RampError(f"results file {path} is missing or was not written by {COMMAND} --write")
    try:
        return check_results(tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise RampError(f"results file {path} is not TOML: {error}") from error


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--corner", action="append", help=f"corner name (repeat; default {', '.join(CORNERS)})")
    parser.add_argument("--f-mhz", type=float, default=F / 1e6, help="carrier frequency of --corner runs")
    parser.add_argument("--out", type=Path, default=RUN)
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--limits", type=Path, default=sim_reference.LIMITS)
    parser.add_argument("--write", type=Path, help="run the results file's cases and write it here")
    args = parser.parse_args(argv)
    if args.write and (args.corner or args.f_mhz != F / 1e6):
        parser.error("--write runs its own corners: give only --out, --sizing and --limits")
    try:
        known = sim_reference.corners(args.limits)
        table = load(args.sizing)
    except (sim_reference.ReferenceError, sizes.SizingError) as error:
        raise RampError(str(error)) from error
    runs = [(name, args.f_mhz * 1e6) for name in args.corner] if args.corner else [(n, F) for n in CORNERS] + list(EXTRA)
    unknown = [name for name, _ in runs if name not in known]
    if unknown:
        raise RampError(f"no corner {', '.join(unknown)} in {args.limits}")
    device_table = fit.load()
    points = {(name, f): operating_point(table, known[name], f, device_table) for name, f in runs}
    jobs = [(name, f, variant) for name, f in runs for variant in VARIANTS]
    commit, dirty = sim_reference.git_state() if args.write else ("", False)
    t_ov = table["ramp_core"]["t_ov_ns"] * 1e-9

    def launch(job):
        name, f, variant = job
        return simulate(known[name], variant, table, points[(name, f)], args.out, f)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(launch, jobs))
    misses = []
    for (name, f, variant), figures in zip(jobs, results):
        own = operating_point(table, known[name], f, device_table, **run_levels(figures))
        model = own.model
        ped = predicted(own, variant)
        worst = worst_pedestal(figures)
        ok, band = compare(worst, ped)
        x_model = model.x_bare if variant == "bare" else model.x
        print(f"{name} {f / 1e6:g} MHz {variant}, t_ov {t_ov * 1e9:g} ns: I_c = {figures['i_c_na']:.0f} nA; normal peaks "
              f"{figures['peak_normal_1_v']:.4f} / {figures['peak_normal_2_v']:.4f} V, stretched "
              f"{figures['peak_stretched_1_v']:.4f} / {figures['peak_stretched_2_v']:.4f} V; pedestal "
              f"{figures['pedestal_1_mv']:.1f} / {figures['pedestal_2_mv']:.1f} mV; x before the flip "
              f"{figures['x_flip_1_v']:.4f} / {figures['x_flip_2_v']:.4f} V (after a normal half {figures['x_normal_v']:.4f} V); "
              f"y before the flip {figures['y_flip_1_v']:.4f} V, after a normal half {figures['y_normal_v']:.4f} V")
        if t_ov > 0:
            print(f"  at release: x {figures['x_release_1_v']:.4f} / {figures['x_release_2_v']:.4f} V after the stretched "
                  f"halves, {figures['x_release_normal_v']:.4f} V after a normal one; y {figures['y_release_1_v']:.4f} / "
                  f"{figures['y_release_2_v']:.4f} V, {figures['y_release_normal_v']:.4f} V")
        alone = points[(name, f)].model
        dx, dy = (model.dx_bare, 0.0) if variant == "bare" else (model.dx, model.dy)
        print(f"  model at the run's switch levels (floor {model.v_floor:.4f} V, drop {model.v_switch:.4f} V): pedestal "
              f"{ped * 1e3:.1f} mV (band {band:.1f} mV): {'agrees' if ok else 'MISS'}; x before the flip {x_model:.4f} V; "
              f"y {model.bias.y:.4f} V, rise {model.y_rise * 1e3:.0f} mV; excess at release x {dx * 1e3:.1f} mV, "
              f"y {dy * 1e3:.1f} mV")
        print(f"  model alone (floor {alone.v_floor:.4f} V, drop {alone.v_switch:.4f} V): pedestal "
              f"{predicted(points[(name, f)], variant) * 1e3:.1f} mV; ceiling {alone.ceiling:.4f} V, stretched peak "
              f"{(alone.peak_bare if variant == 'bare' else alone.peak):.4f} V, V_M + 60 mV {alone.v_m + 0.06:.4f} V")
        if not ok:
            misses.append(f"{name} {f / 1e6:g} MHz {variant}")
    if args.write:
        command = f"{COMMAND} --write {args.write} (sizing {args.sizing}, limits {args.limits})"
        run = {"command": command, "commit": commit, "dirty": dirty, "sizing_sha256": sim_reference.sha256(args.sizing),
               "kit": str(sim_reference.kit_path())}
        text = results_text(run, [(n, v, r) for (n, _, v), r in zip(jobs, results)], command)
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(text)
    if misses:
        print(f"misses past the band: {', '.join(misses)}")


if __name__ == "__main__":
    main()
