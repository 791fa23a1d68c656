from __future__ import annotations

from pathlib import Path

import jinja2

from ..primitives.mos import MosSize

TEMPLATES = Path(__file__).resolve().parent / "templates"


def mos(name: str, d: str, g: str, s: str, b: str, size: MosSize) -> str:
    """One kit device line. N fingers are `mult=N m=N`: m scales the current and
    the LVS count, mult the kit's mismatch (its default 1 gives one finger's spread)."""
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{size.model} "
            f"W={size.w:g} L={size.l:g} nf=1 mult={size.fingers} m={size.fingers}")


def render(cell: str, sizes: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(f"{cell}.spice.j2").render(mos=mos, **sizes[cell])


def params(sizes: dict) -> str:
    """Every size as `.param CELL_DEVICE_w/l/m`, and plain numbers as `.param CELL_NAME`.
    A bench writes a device's count as `mult={CELL_DEVICE_m} m={CELL_DEVICE_m}`."""
    lines = ["* Sizes of design/sizing.toml as parameters for the benches. Rendered by osslinkcells.netlist.render."]
    for cell, table in sizes.items():
        for key, value in table.items():
            if isinstance(value, MosSize):
                lines.append(f".param {cell}_{key}_w={value.w:g} {cell}_{key}_l={value.l:g} {cell}_{key}_m={value.fingers}")
            else:
                lines.append(f".param {cell}_{key}={value:g}")
    return "\n".join(lines) + "\n"
