from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import sizes
from ..primitives import mim
from . import render

DEVICES = ("unit", "m1", "lim_copy", "lim_diode", "pair", "load", "tail", "tail_diode", "pass_n", "pass_p", "reset",
           "startup", "startup_limit", "clk_n", "clk_p", "sense_n", "sense_p", "sense_limit")
NUMBERS = ("n_1", "n_s", "n_c", "n_t", "c_s_units", "c_h_units", "c_p_units", "c_unit_w", "c_unit_l", "sense_stack",
           "startup_stack")
COUNTS = ("n_1", "n_s", "n_c", "n_t", "c_s_units", "c_h_units", "c_p_units", "sense_stack", "startup_stack")


def load(path: Path | str = sizes.SIZING) -> dict:
    """The [reference] table: devices as MosSize, unit and MIM counts as int, the MIM unit's W and L in um."""
    table = sizes.load(path, needs={"reference": (DEVICES, NUMBERS)})["reference"]
    for name in COUNTS:
        if table[name] != int(table[name]):
            raise sizes.SizingError(f"{path}: [reference] {name} must be a whole number, got {table[name]!r}")
        table[name] = int(table[name])
    return table


def units(size, count: int):
    """`count` devices of `size` as one line's fingers (mult=N m=N)."""
    return dataclasses.replace(size, fingers=size.fingers * count)


def render_reference(path: Path | str = sizes.SIZING) -> str:
    """The reference subckt with the sizes of the sizing file at `path`."""
    table = load(path)

    def cap(name: str, top: str, bot: str, count: int) -> str:
        return (f"{name} {top} {bot} {mim.MODEL} W={table['c_unit_w']:g} L={table['c_unit_l']:g} "
                f"mult={count} m={count}")

    context = dict(table, cap=cap, units_1=units(table["unit"], table["n_1"]),
                   units_s=units(table["unit"], table["n_s"]), units_t=units(table["unit"], table["n_t"]))
    return render.render("reference", {"reference": context})
