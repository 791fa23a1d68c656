from __future__ import annotations

import tomllib
from pathlib import Path

from .primitives.mos import MosSize

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"

# Devices and numbers per cell
NEEDS = {"inv": (("n", "p"), ()), "clinv": (("n", "p", "lim"), ("i_lim_na",)), "nor2": (("n", "p"), ()),
         "schmitt": (("n1", "n2", "n3", "p1", "p2", "p3"), ()), "dff": (("n", "p"), ())}


class SizingError(ValueError):
    """The sizing file is missing, not TOML, or lacks or garbles a size."""


def _data(path: Path) -> dict:
    """The sizing file's tables, parsed; a missing file or one not TOML raises."""
    if not path.is_file():
        raise SizingError(f"sizing file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid TOML: {error}") from error


def _positive(path: Path, cell: str, name: str, value):
    """value when a positive number (not a bool); else raises."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"{path}: [{cell}] {name} must be a positive number, got {value!r}")
    return value


def load(path: Path | str = SIZING, needs: dict | None = None) -> dict:
    """Read and check the sizing file: every device a model, W, L and a finger count.
    `needs` names other cells' devices and numbers (default: the cells of NEEDS)."""
    path = Path(path)
    data = _data(path)
    sizes: dict = {}
    for cell, (devices, numbers) in (NEEDS if needs is None else needs).items():
        table = data.get(cell)
        if not isinstance(table, dict):
            raise SizingError(f"sizing file {path} has no [{cell}] table")
        sizes[cell] = {}
        for name in devices:
            entry = table.get(name)
            if not isinstance(entry, dict) or set(entry) != {"model", "w", "l", "fingers"}:
                raise SizingError(f"{path}: [{cell}] {name} must be {{model, w, l, fingers}}, got {entry!r}")
            if not isinstance(entry["w"], (int, float)) or not isinstance(entry["l"], (int, float)) or isinstance(entry["w"], bool):
                raise SizingError(f"{path}: [{cell}] {name}: w and l must be numbers in um, got {entry!r}")
            size = MosSize(str(entry["model"]), float(entry["w"]), float(entry["l"]), entry["fingers"])
            try:
                size.check()
            except ValueError as error:
                raise SizingError(f"{path}: [{cell}] {name}: {error}") from error
            sizes[cell][name] = size
        for name in numbers:
            sizes[cell][name] = float(_positive(path, cell, name, table.get(name)))
    return sizes


BLOCK_NUMBERS = {"c_units": int, "c_unit_w": float, "c_unit_l": float}


def block(path: Path | str = SIZING) -> dict:
    """C1/C2's unit count and unit size (um) from the sizing file's [block] table."""
    path = Path(path)
    table = _data(path).get("block")
    if not isinstance(table, dict):
        raise SizingError(f"sizing file {path} has no [block] table")
    found = {}
    for name, kind in BLOCK_NUMBERS.items():
        value = _positive(path, "block", name, table.get(name))
        if kind is int and value != int(value):
            raise SizingError(f"{path}: [block] {name} must be a whole number, got {value!r}")
        found[name] = kind(value)
    return found
