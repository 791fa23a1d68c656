from __future__ import annotations

import argparse
import concurrent.futures
import math
import re
import shutil
import tomllib
from pathlib import Path

from .. import build, sizes
from . import fit, sim_reference, sim_tracking

ROOT = sizes.ROOT
BENCHES = {"clinv": ROOT / "benches" / "clinv.sp", "schmitt": ROOT / "benches" / "schmitt.sp"}
FIGURES = {"clinv": ("v_m_v", "t_recover_ns"),
           "schmitt": ("v_h_v", "v_l_v", "delta", "delta_drift", "t_high_ns", "t_low_ns", "t_rise_ns", "t_fall_ns",
                       "v_bias_v")}
COMMAND = "python3 -m osslinkcells.analysis.sim_cells"
OUT = ROOT / "build" / "second" / "cells"
RUN_KEYS = {"command": str, "commit": str, "dirty": bool, "sizing_sha256": str, "kit": str}
CORNER_KEYS = {"corner": str, "process": str, "temp": float, "vdd": float}
PARALLEL = 2              # ngspice processes at once
KIT_PREFIX = "sky130_fd_pr__"
INCLUDE = re.compile(r"^\.include\s+\$ROOT/build/netlist/([A-Za-z0-9_]+\.spice)\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+[A-Za-z_]+=\s*\S+)*\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*error\b", re.I)


class CellsError(RuntimeError):
    """No ngspice, a deck this runner cannot wrap, a failed run, or a figure missing or unparsed."""


def _reference(call, *args):
    """sim_reference's helper, its failure raised as a CellsError."""
    try:
        return call(*args)
    except sim_reference.ReferenceError as error:
        raise CellsError(str(error)) from error


def kit_path() -> Path:
    return _reference(sim_reference.kit_path)


# ---------------------------------------------------------------- wrapper deck

def body(text: str) -> tuple[list[str], list[str]]:
    """(the deck's lines after its title, the build netlists it includes). A deck that brings its
    own models, temperature or cells, or reads $ROOT other than for a build netlist, raises."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise CellsError("the deck has no title line")
    kept, includes = [], []
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        match = INCLUDE.match(line.strip())
        if match:
            includes.append(match.group(1))
            continue
        if first in (".lib", ".include", ".inc", ".temp", ".subckt") or "$ROOT" in line:
            raise CellsError(f"the deck's line {line.strip()!r} is signoff's to supply; this runner cannot wrap it")
        kept.append(line)
    return kept, includes


def cells_used(lines: list[str]) -> list[str]:
    """The subcircuits that the deck's X lines instantiate, kit devices left out, in order of first use."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        names = [w for w in words[1:] if "=" not in w]
        if len(names) < 2:
            raise CellsError(f"instance line {line.strip()!r} names no subcircuit")
        cell = names[-1]
        if not cell.lower().startswith(KIT_PREFIX) and cell not in found:
            found.append(cell)
    return found


def wrapper(text: str, corner: dict, netlists: Path, kit: Path) -> str:
    """The bench's body under the kit's corner section, .temp, .param vdd and its cells' netlists."""
    lines, includes = body(text)
    cells = cells_used(lines)
    files = [netlists / name for name in includes] + [netlists / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CellsError(f"netlist(s) missing: {', '.join(missing)}")
    head = [f"* {text.splitlines()[0].strip()}; {corner['name']}",
            f".lib {kit / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {corner['process']}",
            f".temp {corner['temp']:g}",
            f".param vdd={corner['vdd']:g}"]
    head += [f".include {path}" for path in files]
    return "\n".join(head + lines) + "\n"


def render_netlists(folder: Path, sizing: Path | str) -> Path:
    """folder/netlist: the cells' netlists and sizing.spice rendered from `sizing`."""
    out = Path(folder) / "netlist"
    needed = set()
    for path in BENCHES.values():
        needed.update(cells_used(body(path.read_text())[0]))
    try:
        build.netlists(sorted(needed), sizes.load(sizing), out)
    except KeyError as error:
        raise CellsError(f"no netlist template for cell {error}") from error
    return out


def write(folder: Path, bench: str, corner: dict, netlists: Path, kit: Path | None = None) -> Path:
    """folder/<bench>_<corner>/<bench>.sp beside the kit's ngspice initialisation."""
    kit = kit_path() if kit is None else kit
    spinit = kit / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise CellsError(f"the kit's ngspice initialisation {spinit} is missing")
    run = Path(folder) / f"{bench}_{corner['name']}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, run / ".spiceinit")
    path = run / f"{bench}.sp"
    path.write_text(wrapper(BENCHES[bench].read_text(), corner, netlists, kit))
    return path


def run_deck(path: Path) -> str:
    """ngspice -b in the deck's folder; the log's text. No ngspice, a non-zero exit or a hang raises."""
    return _reference(sim_reference.run_deck, path)


def parse(text: str, names) -> dict[str, float]:
    """Each figure of `names` from a run's log, exactly once and finite; an error line raises."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise CellsError(f"ngspice reported {line.strip()!r}")
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = FIGURE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise CellsError(f"figure {name}: unparsed value in {line.strip()!r}")
        if name in found:
            raise CellsError(f"figure {name} printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CellsError(f"figures missing from the run: {', '.join(missing)}")
    return {name: found[name] for name in names}


def simulate(bench: str, corner: dict, folder: Path, netlists: Path) -> dict[str, float]:
    """One bench at one corner: its figures."""
    return parse(run_deck(write(folder, bench, corner, netlists)), FIGURES[bench])


# ---------------------------------------------------------------- results file

def keys() -> dict[str, type]:
    """A [[corner]]'s keys: the corner, then <bench>_<figure> for each figure."""
    found = dict(CORNER_KEYS)
    found.update((f"{bench}_{name}", float) for bench, names in FIGURES.items() for name in names)
    return found


def results_text(run: dict, found: list[dict], command: str) -> str:
    """The results file: a generated-by line, then [run] and one [[corner]] per corner."""
    lines = [f"# Generated by: {command}; do not edit", "", "[run]"]
    lines += [f"{key} = {sim_tracking._toml_value(run[key])}" for key in RUN_KEYS]
    for row in found:
        missing = [key for key in keys() if key not in row]
        if missing:
            raise CellsError(f"corner {row.get('corner', '?')} lacks {', '.join(missing)}")
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {sim_tracking._toml_value(float(row[key]) if kind is float else row[key])}"
                  for key, kind in keys().items()]
    text = "\n".join(lines) + "\n"
    check_results(tomllib.loads(text))
    return text


def check_results(data: dict) -> dict:
    """The parsed results when [run] and every corner hold all their keys, each of its kind; else raises."""
    run = data.get("run")
    if not isinstance(run, dict):
        raise CellsError("the results hold no [run]")
    for key, kind in RUN_KEYS.items():
        if not isinstance(run.get(key), kind):
            raise CellsError(f"[run] {key} must be {kind.__name__}, got {run.get(key)!r}")
    found = data.get("corner")
    if not isinstance(found, list) or not found:
        raise CellsError("the results hold no [[corner]]")
    seen = set()
    for row in found:
        if not isinstance(row, dict):
            raise CellsError("a [[corner]] is not a table")
        where = f"[[corner]] {row.get('corner', '?')}"
        for key, kind in keys().items():
            value = row.get(key)
            if kind is float:
                good = isinstance(value, float) and math.isfinite(value)
            else:
                good = isinstance(value, kind)
            if not good:
                raise CellsError(f"{where}: {key} is missing or not a {kind.__name__}: {value!r}")
        extra = set(row) - set(keys())
        if extra:
            raise CellsError(f"{where}: unknown keys {', '.join(sorted(extra))}")
        if row["corner"] in seen:
            raise CellsError(f"{where} appears twice")
        seen.add(row["corner"])
    return data


def read_results(path: Path | str) -> dict:
    """The results file at `path`, checked; a missing, foreign, garbled or short file raises."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if not text.startswith(f"# Generated by: {COMMAND} --write"):
        raise CellsError(f"results file {path} is missing or was not written by {COMMAND} --write")
    try:
        return check_results(tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise CellsError(f"results file {path} is not TOML: {error}") from error


def by_corner(data: dict) -> dict[str, dict]:
    """A checked results file's rows by corner name."""
    return {row["corner"]: row for row in data["corner"]}


def git_state() -> tuple[str, bool]:
    return _reference(sim_reference.git_state)


def sha256(path: Path | str) -> str:
    return _reference(sim_reference.sha256, path)


def choose(table: list[dict], names: str | None) -> list[dict]:
    """The corners named in a comma list (all of `table` for None), in the list's order."""
    if names is None:
        return list(table)
    known = {corner["name"]: corner for corner in table}
    wanted = [name.strip() for name in names.split(",")]
    unknown = [name for name in wanted if name not in known]
    if unknown or not all(wanted) or len(set(wanted)) != len(wanted):
        raise CellsError(f"--corners {names!r}: unknown, empty or repeated names; known: {', '.join(known)}")
    return [known[name] for name in wanted]


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--corners", help="comma list of corner names (default: all of the corner list)")
    parser.add_argument("--config", type=Path, default=fit.CONFIG, help="corner list")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--sizing", type=Path, default=sizes.SIZING)
    parser.add_argument("--write", type=Path, help="write the results file here")
    args = parser.parse_args(argv)
    chosen = choose(fit.corners(args.config), args.corners)
    # the tree as the runs start: a results file written meanwhile is no change to the code that ran
    commit, dirty = git_state() if args.write else ("", False)
    netlists = render_netlists(args.out, args.sizing)
    jobs = [(bench, corner) for corner in chosen for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        figures = list(pool.map(lambda job: simulate(job[0], job[1], args.out, netlists), jobs))
    rows = {corner["name"]: {"corner": corner["name"], "process": corner["process"], "temp": corner["temp"],
                             "vdd": corner["vdd"]} for corner in chosen}
    for (bench, corner), found in zip(jobs, figures):
        rows[corner["name"]].update((f"{bench}_{name}", value) for name, value in found.items())
        print(f"{corner['name']} {bench}: " + " ".join(f"{name} = {value:.6g}" for name, value in found.items()))
    if args.write:
        command = (f"{COMMAND} --write {args.write} (corners {','.join(rows)}, sizing {args.sizing}, "
                   f"benches {', '.join(str(path.relative_to(ROOT)) for path in BENCHES.values())})")
        run = {"command": command, "commit": commit, "dirty": dirty, "sizing_sha256": sha256(args.sizing),
               "kit": str(kit_path())}
        text = results_text(run, list(rows.values()), command)
        args.write.parent.mkdir(parents=True, exist_ok=True)
        args.write.write_text(text)
        print(f"wrote {args.write}")


if __name__ == "__main__":
    main()
