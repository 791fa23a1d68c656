from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import jinja2

from .. import sizes
from . import sim_tracking
from ..netlist import reference
from ..netlist.render import mos

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "analysis"
RUN = ROOT / "build" / "second" / "reference"
LIMITS = ROOT / "signoff" / "bpsk_demod.limits.toml"

FIGURES = ("t_end_us", "i_c_na", "ripple_pct", "ripple_pin_pct", "i_c_drift_pct", "i_ref_ua", "v_g", "v_d1", "v_vbias",
           "overshoot_pct", "t_settle_us", "i_su_na", "t_release_us", "i1_release_na", "release_pct", "off_pct")
COMMAND = "python3 -m osslinkcells.analysis.sim_reference"
RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing_sha256": str, "kit": str}
PERIODS = 16              # carrier periods averaged at the end
STOP = 16e-6              # s: the slow corners settle in 10 us after the start-up lets go
STEP_AT = 16e-6           # s: a carrier step happens here
STEP_STOP = 22e-6         # s: and the run ends here
RAMP = 1e-6               # s: vdd from 0 to its level
DRIFT = 1e-6              # s: the same average this much earlier shows whether I_c had settled
STEP = 0.1e-9             # s: the largest time step
WIDTH = 3e-9              # s: clk2f pulse
EDGE = 0.1e-9             # s
MAX_STEPS = 2_000_000     # time points; a run that stops short of STOP is an error
PARALLEL = 4              # ngspice processes at once
TIMEOUT_S = 3600          # a hung process only; the step limit bounds a normal run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReferenceError(RuntimeError):
    """No ngspice, a failed or stopped run, or a figure missing or unparsed."""


def corners(path: Path | str = LIMITS) -> dict[str, dict]:
    """The specification's corners by name: process, vdd, temp."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"limits file {path} is missing")
    found = {c["name"]: c for c in tomllib.loads(path.read_text()).get("corner", [])}
    if not found:
        raise ReferenceError(f"limits file {path} names no corner")
    return found


def kit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReferenceError("PDK_ROOT is not set: the bench needs the sky130A kit")
    return Path(root) / "sky130A"


def startup_currents(table: dict) -> list[str]:
    """The device-current vectors of the start-up's sense branch and pull, one finger line each."""
    return [f"@m.xref.xsc0.msky130_fd_pr__{table['sense_limit'].model}[id]",
            f"@m.xref.xsu.msky130_fd_pr__{table['startup'].model}[id]"]


def deck(corner: dict, f: float, sizing: Path | str = sizes.SIZING, kit: Path | None = None,
         ramp: float = RAMP, stop: float = STOP, f_after: float | None = None) -> str:
    """The bench deck for one corner and carrier frequency f (Hz); with f_after, the carrier steps
    to f_after at STEP_AT and the run ends at STEP_STOP."""
    if kit is None:
        kit = kit_path()
    table = reference.load(sizing)
    vdd = float(corner["vdd"])
    t95 = ramp * 0.95 / vdd
    t_from = t95
    if f_after is not None:
        stop, t_from = STEP_STOP, STEP_AT
    window = stop - PERIODS / (f_after or f)
    if window - DRIFT <= max(ramp, t_from):
        raise ReferenceError(f"stop {stop:g} s leaves no settled window after a {ramp:g} s ramp")
    currents = startup_currents(table)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("reference.sp.j2").render(
        corner=corner["name"], process=corner["process"], temp=corner["temp"], vdd=vdd, f_mhz=f / 1e6,
        kit=kit, reference=reference.render_reference(sizing), mos=mos,
        units_c=reference.units(table["unit"], table["n_c"]), unit=table["unit"], n_1=table["n_1"], ramp=ramp,
        delay=0.25 / f, edge=EDGE,
        width=WIDTH, half=0.5 / f, step=STEP, stop=stop, window=window, drift=DRIFT, t_from=t_from,
        max_steps=MAX_STEPS, f_after_mhz=f_after / 1e6 if f_after else None, t_step=STEP_AT,
        half_after=0.5 / f_after if f_after else None, su_currents=currents,
        su_sum=" + ".join(f"abs({name})" for name in currents))


def write(folder: Path, corner: dict, f: float, sizing: Path | str = sizes.SIZING, **kwargs) -> Path:
    """folder/<corner>_<f>mhz[_to_<f_after>mhz][_ramp<us>]/reference.sp beside the kit's ngspice initialisation."""
    spinit = kit_path() / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise ReferenceError(f"the kit's ngspice initialisation {spinit} is missing")
    name = f"{corner['name']}_{f / 1e6:g}mhz"
    if kwargs.get("f_after"):
        name += f"_to_{kwargs['f_after'] / 1e6:g}mhz"
    if kwargs.get("ramp", RAMP) != RAMP:
        name += f"_ramp{kwargs['ramp'] * 1e6:g}us"
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, run / ".spiceinit")
    path = run / "reference.sp"
    path.write_text(deck(corner, f, sizing, **kwargs))
    return path


def run_deck(path: Path) -> str:
    """ngspice -b in the deck's folder; the log's text. No ngspice, a non-zero exit or a hang raises."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise ReferenceError("ngspice is not on PATH")
    log = path.with_suffix(".log")
    try:
        with log.open("w") as out:
            result = subprocess.run([exe, "-b", path.name], cwd=path.parent, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ReferenceError(f"ngspice on {path} hung past {TIMEOUT_S} s; see {log}") from error
    text = log.read_text()
    if result.returncode != 0:
        raise ReferenceError(f"ngspice on {path} exited with {result.returncode}; end of {log}: "
                             + " | ".join(text.strip().splitlines()[-5:]))
    return text


def parse(text: str, stop: float = STOP) -> dict[str, float]:
    """Every figure of FIGURES from a run's log, exactly once and finite; a run stopped short of
    `stop` (the step limit) raises."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip()
        if name not in FIGURES:
            continue
        value = words[1].strip() if len(words) == 2 else ""
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ReferenceError(f"figure {name}: unparsed value in {line.strip()!r}")
        if name in found:
            raise ReferenceError(f"figure {name} printed twice")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReferenceError(f"figures missing from the run: {', '.join(missing)}")
    if abs(found["t_end_us"] - stop * 1e6) > 1e-6 * stop * 1e6:
        raise ReferenceError(f"run ended at {found['t_end_us']:g} us, short of {stop * 1e6:g} us: "
                             "the step limit stopped it")
    return found


def simulate(corner: dict, f: float, folder: Path | str = RUN, sizing: Path | str = sizes.SIZING,
             **kwargs) -> dict[str, float]:
    """The figures of one run."""
    path = write(Path(folder), corner, f, sizing, **kwargs)
    stop = STEP_STOP if kwargs.get("f_after") else kwargs.get("stop", STOP)
    return parse(run_deck(path), stop)


# ---------------------------------------------------------------- results file

@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    f_mhz: float
    f_after_mhz: float | None = None
    ramp_us: float = RAMP * 1e6


def cases(names: list[str], typical: str = "tt_27c") -> list[Case]:
    """The results file's cases: every corner at 16 MHz, the typical one at 11 and 21 MHz and
    stepped from 16 to 18 MHz."""
    if typical not in names:
        raise ReferenceError(f"no corner {typical} among {', '.join(names)}")
    return ([Case(name, 16.0) for name in names] + [Case(typical, 11.0), Case(typical, 21.0)]
            + [Case(typical, 16.0, 18.0)])


def _toml_value(value) -> str:
    try:
        return sim_tracking._toml_value(value)
    except sim_tracking.TrackingError as error:
        raise ReferenceError(str(error)) from error


def results_text(run: dict, found: list[tuple[Case, dict]], command: str) -> str:
    """The results file: a generated-by line, then [run] and one [[case]] per run."""
    lines = [f"# Generated by: {command}; do not edit", "", "[run]"]
    lines += [f"{key} = {_toml_value(run[key])}" for key in RUN_KEYS]
    for case, figures in found:
        lines += ["", "[[case]]"]
        keys = {k: v for k, v in dataclasses.asdict(case).items() if v is not None}
        keys.update((name, figures[name]) for name in FIGURES)
        lines += [f"{key} = {_toml_value(float(v) if isinstance(v, int) and not isinstance(v, bool) else v)}"
                  for key, v in keys.items()]
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def check_results(data: dict) -> dict:
    """The parsed results when [run] and every case hold all their keys, each of its kind; else raises."""
    run = data.get("run")
    if not isinstance(run, dict):
        raise ReferenceError("the results hold no [run]")
    for key, kind in RUN_KEYS.items():
        if not isinstance(run.get(key), kind):
            raise ReferenceError(f"[run] {key} must be {kind.__name__}, got {run.get(key)!r}")
    found = data.get("case")
    if not isinstance(found, list) or not found:
        raise ReferenceError("the results hold no [[case]]")
    seen = set()
    for case in found:
        if not isinstance(case, dict):
            raise ReferenceError("a [[case]] is not a table")
        where = f"[[case]] {case.get('corner', '?')} {case.get('f_mhz', '?')} MHz"
        if not isinstance(case.get("corner"), str):
            raise ReferenceError(f"{where}: corner must be a name")
        for key in ("f_mhz", "ramp_us") + FIGURES + (("f_after_mhz",) if "f_after_mhz" in case else ()):
            value = case.get(key)
            if isinstance(value, bool) or not isinstance(value, float) or not math.isfinite(value):
                raise ReferenceError(f"{where}: {key} is missing or not a number: {value!r}")
        extra = set(case) - {"corner", "f_mhz", "f_after_mhz", "ramp_us", *FIGURES}
        if extra:
            raise ReferenceError(f"{where}: unknown keys {', '.join(sorted(extra))}")
        key = (case["corner"], case["f_mhz"], case.get("f_after_mhz"), case["ramp_us"])
        if key in seen:
            raise ReferenceError(f"{where} appears twice")
        seen.add(key)
    return data


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise ReferenceError(f"results file {path} is missing or was not written by {COMMAND} --write")
    try:
        return check_results(tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise ReferenceError(f"results file {path} is not TOML: {error}") from error


def git_state() -> tuple[str, bool]:
    """(HEAD's commit, whether the tree has changes); git failing raises."""
    try:
        return sim_tracking.git_state()
    except sim_tracking.TrackingError as error:
        raise ReferenceError(str(error)) from error


def sha256(path: Path | str) -> str:
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"sizing file {path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--corner", action="append", help="corner name (repeat; default tt_27c; 'all')")
    parser.add_argument("--f-mhz", type=float, action="append", help="carrier frequency (repeat; default 16)")
    parser.add_argument("--f-after-mhz", type=float, help="step the carrier to this frequency")
    parser.add_argument("--out", type=Path, default=RUN)
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--ramp-us", type=float, default=RAMP * 1e6)
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    parser.add_argument("--write", type=Path, help="run the results file's cases and write it here")
    args = parser.parse_args(argv)
    table = corners(args.limits)
    if args.write:
        if args.corner or args.f_mhz or args.f_after_mhz or args.ramp_us != RAMP * 1e6 or args.stop_us != STOP * 1e6:
            parser.error("--write runs its own cases: give only --out, --sizing and --limits")
        jobs = cases(list(table))
    else:
        names = args.corner or ["tt_27c"]
        names = list(table) if names == ["all"] else names
        unknown = [name for name in names if name not in table]
        if unknown:
            raise ReferenceError(f"no corner {', '.join(unknown)} in {args.limits}")
        jobs = [Case(name, f, args.f_after_mhz, args.ramp_us) for name in names for f in (args.f_mhz or [16.0])]

    def launch(case: Case) -> dict:
        options = {"ramp": case.ramp_us * 1e-6, "stop": args.stop_us * 1e-6,
                   "f_after": case.f_after_mhz * 1e6 if case.f_after_mhz else None}
        return simulate(table[case.corner], case.f_mhz * 1e6, args.out, args.sizing, **options)

    # the tree as the runs start: a results file written meanwhile is no change to the code that ran
    commit, dirty = git_state() if args.write else ("", False)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(launch, jobs))
    for case, figures in zip(jobs, results):
        step = f" to {case.f_after_mhz:g}" if case.f_after_mhz else ""
        print(f"{case.corner} {case.f_mhz:g}{step} MHz, ramp {case.ramp_us:g} us: "
              + " ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    if args.write:
        command = f"{COMMAND} --write {args.write} (sizing {args.sizing}, limits {args.limits})"
        run = {"command": command, "commit": commit, "dirty": dirty, "sizing_sha256": sha256(args.sizing),
               "kit": str(kit_path())}
        text = results_text(run, list(zip(jobs, results)), command)
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(text)


if __name__ == "__main__":
    main()
