from __future__ import annotations

from pathlib import Path

from .. import sizes
from ..sizes import SIZING, SizingError
from . import render

DEVICES = ("edge_n", "edge_p", "delay_n", "delay_p", "gate_n", "gate_p", "out_n", "out_p")
NUMBERS = ("stages",)


def load(path: Path | str = SIZING) -> dict:
    """The [clk2f] sizes; `stages` becomes a whole odd count, else raises."""
    table = sizes.load(path, needs={"clk2f": (DEVICES, NUMBERS)})["clk2f"]
    stages = table["stages"]
    if stages != int(stages) or int(stages) % 2 != 1:
        raise SizingError(f"{path}: [clk2f] stages must be a whole odd count, got {stages!r}")
    table["stages"] = int(stages)
    return table


def render_clk2f(path: Path | str = SIZING) -> str:
    """The clk2f subcircuit, sized from the [clk2f] table of `path`."""
    return render.render("clk2f", {"clk2f": load(path)})
