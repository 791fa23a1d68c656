from __future__ import annotations

import argparse
import concurrent.futures
import importlib.util
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import jinja2

from .. import protocol, sizes
from ..netlist import render
from ..primitives import mim
from . import fit, pick, reference, sim_reference, sim_tracking

ROOT = sizes.ROOT
BENCH = ROOT / "benches" / "analysis"
LINK = ROOT / "benches" / "link.sp"
POST = ROOT / "benches" / "link_post.py"
RUN = ROOT / "build" / "second" / "link"
COMMAND = "python3 -m osslinkcells.analysis.sim_link"
CELLS = ("schmitt", "inv", "clinv", "nor2", "dff")
CORNERS = ("tt_27c", "ss_0c", "sf_0c")     # the results file's cases
C_C = 1e-12                # F: ideal, as the schmitt bench's
R_SERVO = 10e6             # ohm: ideal, as the schmitt bench's
# sin's start: the front end alone, read as the schmitt bench reads v_bias
SETTLE = 40e-6             # s
SETTLE_PERIODS = 16
SETTLE_DRIFT = 10e-6       # s: the same mean this much earlier
BIAS_STEP = 0.5e-9         # s
SIN_DRIFT_MAX_MV = 2.0     # sin still moving more than this: not settled
JOBS = 2                   # ngspice processes at once, at most
TIMEOUT_S = 3600           # a hung process only
SIN_IC = re.compile(r"^\.ic[ \t]+v\(xdut\.sin\)[ \t]*=[ \t]*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# The deck's own t_high_ns and t_low_ns time the 20th rise and fall from the run's start, which
# a PRBS's stretched halves and bpsk's first level make a stretched half or a negative span; the
# results take bpsk's mean high and low over the judged normal halves instead.
DECK_FIGURES = ("power_uw", "t_high_ns", "t_low_ns")
BIAS_FIGURES = ("v_m_dc_v", "sin_bias_v", "sin_drift_mv")


class LinkError(RuntimeError):
    """No ngspice or kit, a failed run, a record or results file missing or garbled."""


def post_module():
    """benches/link_post.py: the link bench's own reading of its record."""
    if not POST.is_file():
        raise LinkError(f"{POST} is missing")
    spec = importlib.util.spec_from_file_location("link_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- the link deck

def spice_number(word: str) -> float:
    """An ngspice number with its scale suffix (62.5n, 0.4, 10meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise LinkError(f"{word!r} is not an ngspice number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def deck_params(text: str) -> dict[str, float]:
    """tper and amp from the link deck's .param lines; either missing raises."""
    found = {}
    for line in PARAM.findall(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = spice_number(value)
    missing = [name for name in ("tper", "amp") if name not in found]
    if missing:
        raise LinkError(f"the link deck sets no {', '.join(missing)}")
    if not found["tper"] > 0:
        raise LinkError(f"the link deck's tper {found['tper']} s must be positive")
    return {"tper": found["tper"], "amp": found["amp"], "f": round(1 / found["tper"], 3)}


def link_deck(text: str, header: str, sin_start: float, root: Path = ROOT) -> str:
    """The link deck's body under the stand-in: the header after its title line, sin's .ic at
    sin_start and $ROOT filled in. A deck without exactly one .ic of xdut.sin raises."""
    if len(SIN_IC.findall(text)) != 1:
        raise LinkError("the link deck must set sin's start in exactly one '.ic v(xdut.sin)=' line")
    title, _, body = text.partition("\n")
    body = SIN_IC.sub(lambda _: f".ic v(xdut.sin)={sin_start:.6g}", body)
    return f"{title}\n{header}{body.replace('$ROOT', str(root))}"


# ---------------------------------------------------------------- I_c and I_lim

def hand_currents(corner: dict, f: float, path: Path | str = sizes.SIZING, table: dict | None = None) -> tuple[float, float]:
    """(I_c, I_lim) in A of the hand model's reference at corner and carrier f on the sizing at
    `path`; a sizing whose reference or clinv the hand model's loop does not describe raises."""
    found = sizes.load(path, needs={
        "clinv": (("n", "p", "lim"), ("i_lim_na",)),
        "block": ((), ("c_units", "c_unit_w", "c_unit_l")),
        "reference": (("unit", "m1", "pair", "tail"),
                      ("n_1", "n_s", "n_c", "n_t", "c_s_units", "c_h_units", "c_p_units", "c_unit_w", "c_unit_l"))})
    ref, clinv, block = found["reference"], found["clinv"], found["block"]
    counts = {}
    for name in ("n_1", "n_s", "n_c", "n_t", "c_s_units", "c_h_units", "c_p_units"):
        if ref[name] != int(ref[name]):
            raise LinkError(f"{path}: [reference] {name} must be a whole number, got {ref[name]!r}")
        counts[name] = int(ref[name])
    loop = pick.loop_for(counts["n_1"], counts["n_s"], counts["n_c"], n_t=counts["n_t"],
                         c_h_units=counts["c_h_units"], c_p_units=counts["c_p_units"])
    design = pick.design_for(clinv["i_lim_na"] * 1e-9, clinv["p"].w, 0.0)
    drawn = {"reference unit": (ref["unit"], loop.unit), "M_1": (ref["m1"], loop.m1), "pair": (ref["pair"], loop.pair),
             "tail": (ref["tail"], loop.tail), "C_s units": (counts["c_s_units"], loop.c_s_units),
             "reference MIM unit": ((ref["c_unit_w"], ref["c_unit_l"]), loop.c_unit),
             "clinv n": ((clinv["n"].w, clinv["n"].l), (design.wn, design.ln)),
             "clinv p": (clinv["p"].l, design.lp), "clinv lim": ((clinv["lim"].w, clinv["lim"].l), (design.wlim, design.llim))}
    differ = [name for name, (a, b) in drawn.items() if a != b]
    if differ:
        raise LinkError(f"{path}: the hand model's loop does not describe the sizing's {', '.join(differ)}")
    try:
        point = reference.solve(loop, design, corner, fit.load() if table is None else table, f)
    except (reference.ReferenceError, fit.FitError, ValueError) as error:
        raise LinkError(f"the hand model gives no I_c at {corner['name']}: {error}") from error
    return point.i_c, point.i_lim


# ---------------------------------------------------------------- rendering and runs

def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True)


def _cap(name: str, top: str, bot: str, spec) -> str:
    w, l, count = spec
    return f"{name} {top} {bot} {mim.MODEL} W={w:g} L={l:g} mult={count} m={count}"


def stand_in(path: Path | str, i_c: float, i_lim: float, c_x: float = 0.0) -> tuple[str, str]:
    """(the cells' subcircuits, the stand-in bpsk_demod) rendered from the sizing at `path`; c_x (F)
    an ideal capacitor on x, none at 0."""
    if not c_x >= 0:
        raise LinkError(f"C_x = {c_x} F must not be negative")
    cell_sizes = sizes.load(path)
    found = sizes.load(path, needs={"block": (("switch", "reset"), ("c_units", "c_unit_w", "c_unit_l"))})
    block = found["block"]
    if block["c_units"] != int(block["c_units"]):
        raise LinkError(f"{path}: [block] c_units must be a whole number, got {block['c_units']!r}")
    cells = "".join(p if p.endswith("\n") else p + "\n" for p in (render.render(c, cell_sizes) for c in CELLS))
    demod = _env().get_template("demod.sp.j2").render(
        mos=render.mos, cap=_cap, c_c=C_C, r_servo=R_SERVO, i_c_na=i_c * 1e9, i_lim_na=i_lim * 1e9, c_x_ff=c_x * 1e15,
        switch=block["switch"], reset=block["reset"], lim=cell_sizes["clinv"]["lim"],
        c_ramp=(block["c_unit_w"], block["c_unit_l"], int(block["c_units"])))
    return "* Rendered by osslinkcells.analysis.sim_link: the cells of the link stand-in.\n" + cells, demod


def write(folder: Path, corner: dict, i_c: float, i_lim: float, path: Path | str = sizes.SIZING,
          c_x: float = 0.0) -> dict[str, Path]:
    """folder/<corner>/: the kit's ngspice initialisation, cells.spice, demod.spice and the pre-run
    deck bias.sp; the paths by name."""
    run = Path(folder) / corner["name"]
    run.mkdir(parents=True, exist_ok=True)
    try:
        sim_tracking.spinit(run)
    except sim_tracking.TrackingError as error:
        raise LinkError(str(error)) from error
    cells, demod = stand_in(path, i_c, i_lim, c_x)
    (run / "cells.spice").write_text(cells)
    (run / "demod.spice").write_text(demod)
    params = deck_params(LINK.read_text())
    lim = sizes.load(path)["clinv"]["lim"]
    (run / "bias.sp").write_text(_env().get_template("demod_bias.sp.j2").render(
        corner=corner["name"], process=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
        kit=sim_reference.kit_path(), cells="cells.spice", mos=render.mos, lim=lim, i_lim_na=i_lim * 1e9,
        amp=params["amp"], f_mhz=params["f"] * 1e-6, c_c=C_C, r_servo=R_SERVO, settle=SETTLE,
        periods=SETTLE_PERIODS, drift=SETTLE_DRIFT, step=BIAS_STEP))
    return {"folder": run, "bias": run / "bias.sp"}


def header(corner: dict) -> str:
    """What signoff would supply: the kit's models at the corner, the temperature, vdd, the cells."""
    return (f"* Written by {COMMAND}: the link bench on the stand-in, {corner['name']}\n"
            f".lib {sim_reference.kit_path()}/libs.tech/combined/sky130.lib.spice {corner['process']}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
            ".include cells.spice\n.include demod.spice\n")


def run_ngspice(deck: Path) -> str:
    try:
        return sim_tracking.run_ngspice(deck, timeout=TIMEOUT_S)
    except sim_tracking.TrackingError as error:
        raise LinkError(str(error)) from error


def parse(text: str, names=DECK_FIGURES) -> dict[str, float]:
    """The figures `names` of an ngspice log, each once, finite; else raises."""
    try:
        return sim_tracking.figures(text, names)
    except sim_tracking.TrackingError as error:
        raise LinkError(str(error)) from error


def judge(record: Path, t_per: float, vdd: float) -> dict:
    """bit_errors, margin_mv and each ramp's in-run V_M, peaks and trips from the link record, by
    link_post's own functions."""
    post = post_module()
    bits = post.sent_bits()
    start, stop = protocol.PREAMBLE_PERIODS * t_per, len(bits) * t_per
    try:
        rec = post.read(record)
        found = {"bit_errors": int(post.bit_errors(rec, bits, t_per, vdd)),
                 "margin_mv": float(post.margin_mv(rec, t_per, vdd, start, stop))}
        levels = post.ramp_levels(rec, t_per, vdd, start, stop)
        for name, high in (("t_high_ns", True), ("t_low_ns", False)):
            spans = [e - b for b, e in post.intervals(rec["time"], rec["bpsk"], vdd / 2, high, start, stop)
                     if protocol.half_kind((e - b) / t_per) == "normal"]
            if not spans:
                raise LinkError(f"{record}: bpsk has no normal {'high' if high else 'low'} half in the judged periods")
            found[name] = sum(spans) / len(spans) * 1e9
    except (post.PostError, protocol.ProtocolError) as error:
        raise LinkError(f"{record}: {error}") from error
    for ramp, level in levels.items():
        found[f"v_m_{ramp}_v"] = float(level["v_m"])
        found[f"trips_{ramp}"] = int(level["trips"])
        found[f"normal_peak_max_{ramp}_v"] = max(level["normal"])
        found[f"stretched_peak_min_{ramp}_v"] = min(level["stretched"])
        found[f"halves_{ramp}"] = len(level["normal"]) + len(level["stretched"])
    return found


def simulate(corner: dict, folder: Path | str = RUN, path: Path | str = sizes.SIZING,
             currents: tuple[float, float] | None = None, c_x: float = 0.0) -> dict:
    """One corner: the pre-run, then the link deck on the stand-in; its case's figures."""
    started = time.monotonic()
    text = LINK.read_text() if LINK.is_file() else ""
    if not text:
        raise LinkError(f"the link deck {LINK} is missing")
    params = deck_params(text)
    if currents is None:
        i_c, i_lim = hand_currents(corner, params["f"], path)
        source = "hand model"
    else:
        i_c, i_lim = currents
        source = "command line"
    paths = write(Path(folder), corner, i_c, i_lim, path, c_x)
    bias = parse(run_ngspice(paths["bias"]), BIAS_FIGURES)
    if abs(bias["sin_drift_mv"]) > SIN_DRIFT_MAX_MV:
        raise LinkError(f"{corner['name']}: sin moved {bias['sin_drift_mv']:.2f} mV over the last "
                        f"{SETTLE_DRIFT * 1e6:g} us of the pre-run: not settled")
    deck = paths["folder"] / "link.sp"
    deck.write_text(link_deck(text, header(corner), bias["sin_bias_v"]))
    record = paths["folder"] / "link.txt"
    record.unlink(missing_ok=True)
    printed = parse(run_ngspice(deck))
    judged = judge(record, params["tper"], corner["vdd"])
    return {"corner": corner["name"], "f_mhz": params["f"] * 1e-6, "amp_v": params["amp"], "i_c_from": source,
            "i_c_na": i_c * 1e9, "i_lim_na": i_lim * 1e9, "sin_start_v": bias["sin_bias_v"],
            "sin_drift_mv": bias["sin_drift_mv"], "v_m_dc_v": bias["v_m_dc_v"], **judged,
            "printed": printed, "wall_s": time.monotonic() - started}


# ---------------------------------------------------------------- results file

RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing": str, "sizing_sha256": str, "kit": str,
            "deck": str, "c_x_ff": float}
CASE_KEYS = {"corner": str, "f_mhz": float, "amp_v": float, "i_c_from": str, "i_c_na": float, "i_lim_na": float,
             "sin_start_v": float, "sin_drift_mv": float, "v_m_dc_v": float, "bit_errors": int, "margin_mv": float,
             **{f"{key}_{ramp}{unit}": kind for ramp in ("out_1", "out_2")
                for key, unit, kind in (("v_m", "_v", float), ("trips", "", int), ("normal_peak_max", "_v", float),
                                        ("stretched_peak_min", "_v", float), ("halves", "", int))},
             "t_high_ns": float, "t_low_ns": float}
SOURCES = ("hand model", "command line")


def _check(where: str, table, keys: dict) -> None:
    try:
        sim_tracking._check_keys(where, table, keys)
    except sim_tracking.TrackingError as error:
        raise LinkError(str(error)) from error
    extra = set(table) - set(keys)
    if extra:
        raise LinkError(f"{where}: unknown keys {', '.join(sorted(extra))}")


def check_results(data: dict) -> dict:
    """The parsed results when [run] and every case hold all their keys, each of its kind, and each
    case's margin is its ramps' least; else raises."""
    _check("[run]", data.get("run"), RUN_KEYS)
    found = data.get("case")
    if not isinstance(found, list) or not found:
        raise LinkError("the results hold no [[case]]")
    seen = set()
    for case in found:
        where = f"[[case]] {case.get('corner', '?') if isinstance(case, dict) else '?'}"
        _check(where, case, CASE_KEYS)
        if case["corner"] in seen:
            raise LinkError(f"{where} appears twice")
        seen.add(case["corner"])
        if case["i_c_from"] not in SOURCES:
            raise LinkError(f"{where}: i_c_from must be one of {', '.join(SOURCES)}, got {case['i_c_from']!r}")
        sides = []
        for ramp in ("out_1", "out_2"):
            v_m = case[f"v_m_{ramp}_v"]
            sides += [v_m - case[f"normal_peak_max_{ramp}_v"], case[f"stretched_peak_min_{ramp}_v"] - v_m]
        if abs(min(sides) * 1e3 - case["margin_mv"]) > 1e-3:
            raise LinkError(f"{where}: margin_mv {case['margin_mv']} is not its ramps' least, {min(sides) * 1e3:.4f}")
    return data


def results_text(run: dict, found: list[dict], path: Path | str, options: str) -> str:
    """The results file: a generated-by line, then [run] and one [[case]] per corner."""
    lines = [f"# Generated by: {COMMAND} --write {path} ({options}); do not edit", "", "[run]"]
    lines += [f"{key} = {sim_tracking._toml_value(run[key])}" for key in RUN_KEYS]
    for case in found:
        lines += ["", "[[case]]"]
        lines += [f"{key} = {sim_tracking._toml_value(case[key])}" for key in CASE_KEYS]
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise LinkError(f"results file {path} is missing or was not written by {COMMAND} --write")
    try:
        return check_results(tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise LinkError(f"results file {path} is not TOML: {error}") from error


# ---------------------------------------------------------------- main

def currents_arg(text: str) -> tuple[str, tuple[float, float]]:
    """CORNER=I_C_NA,I_LIM_NA as (corner, (I_c, I_lim) in A); both positive, else raises."""
    name, _, values = text.partition("=")
    words = values.split(",")
    try:
        i_c, i_lim = (float(word) for word in words)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=I_C_NA,I_LIM_NA") from None
    if not name or not (0 < i_c < math.inf and 0 < i_lim < math.inf):
        raise argparse.ArgumentTypeError(f"{text!r}: a corner and two positive currents in nA")
    return name, (i_c * 1e-9, i_lim * 1e-9)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="The link bench on a stand-in of bpsk_demod "
                                     "with an ideal I_c: bit errors, margin, in-run V_M and the ramps' peaks.")
    parser.add_argument("--corner", action="append", help="corner name (repeat; default tt_27c)")
    parser.add_argument("--currents", action="append", type=currents_arg, metavar="CORNER=I_C_NA,I_LIM_NA",
                        help="I_c and I_lim in nA at a corner in place of the hand model's (repeat)")
    parser.add_argument("--c-x-ff", type=float, default=0.0, help="an ideal capacitor on x, fF (default none)")
    parser.add_argument("--out", type=Path, default=RUN)
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--limits", type=Path, default=sim_reference.LIMITS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write", type=Path, help=f"run {', '.join(CORNERS)} and write the results file here")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    if args.write and args.corner:
        parser.error(f"--write runs {', '.join(CORNERS)}: give no --corner")
    if not args.c_x_ff >= 0:
        parser.error("--c-x-ff must not be negative")
    try:
        table = sim_reference.corners(args.limits)
    except sim_reference.ReferenceError as error:
        raise LinkError(str(error)) from error
    names = list(CORNERS) if args.write else (args.corner or ["tt_27c"])
    unknown = [name for name in names if name not in table]
    if unknown:
        raise LinkError(f"no corner {', '.join(unknown)} in {args.limits}")
    given = dict(args.currents or [])
    if len(given) != len(args.currents or []) or set(given) - set(names):
        parser.error(f"--currents: each corner once, and only corners that run ({', '.join(names)})")
    # the tree as the runs start: a results file written meanwhile is no change to the code that ran
    commit, dirty = sim_reference.git_state() if args.write else ("", False)

    def launch(name: str) -> dict:
        return simulate(table[name], args.out, args.sizing, given.get(name), args.c_x_ff * 1e-15)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(launch, names))
    for case in found:
        print(f"# {case['corner']}: {case['wall_s']:.0f} s, I_c and I_lim from the {case['i_c_from']}")
        for key in CASE_KEYS:
            if key not in ("corner", "i_c_from"):
                print(f"{case['corner']}.{key} = {case[key]:.6g}")
        print(f"# {case['corner']}: the deck printed "
              + ", ".join(f"{key} = {value:.6g}" for key, value in case["printed"].items()))
    if args.write:
        run = {"command": " ".join([COMMAND, *argv]), "commit": commit, "dirty": dirty, "sizing": str(args.sizing),
               "sizing_sha256": sim_reference.sha256(args.sizing), "kit": str(sim_reference.kit_path()),
               "deck": str(LINK.relative_to(ROOT)), "c_x_ff": float(args.c_x_ff)}
        options = f"sizing {args.sizing}, limits {args.limits}, deck {run['deck']}, C_x {args.c_x_ff:g} fF"
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(results_text(run, found, args.write, options))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
