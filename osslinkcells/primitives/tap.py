from __future__ import annotations

import math

from ..layout import Cell, LayoutError
from ..layout.cell import to_dbu
from ..tech import rules

HEIGHT = round(rules.LICON_1 + 2 * rules.LICON_7, 6)    # licon.7 on both sides
IMPLANT = {"p": "psdm", "n": "nsdm"}
PITCH = max(rules.LICON_1 + rules.LICON_2, rules.CT_1 + rules.CT_2)  # licon.2 and ct.2: mcon stacks on each licon


def contact(cell: Cell, cx: float, cy: float) -> None:
    """One licon1 with its mcon stacked on it, centred at (cx, cy) on the grid."""
    half = rules.LICON_1 / 2
    for cut in ("licon1", "mcon"):
        cell.box(cut, round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6))


def draw(layout, name: str, kind: str, length: float) -> Cell:
    """A tap strip from x = 0 to length, y = 0 to HEIGHT; port 'b' on its met1 rail."""
    if kind not in IMPLANT:
        raise LayoutError(f"tap kind must be 'p' or 'n', not {kind!r}")
    to_dbu(length)
    least = rules.LICON_1 + 2 * rules.LICON_7
    if length < least - 1e-9:
        raise LayoutError(f"tap strip {length} um is shorter than one contact with its enclosure ({least} um)")
    cell = Cell(layout, name)
    cell.box("tap", 0, 0, length, HEIGHT)
    count = int(math.floor((length - least) / PITCH + 1e-9)) + 1
    spare = length - least - (count - 1) * PITCH
    first = rules.LICON_7 + rules.LICON_1 / 2 + math.floor(spare / 2 / rules.GRID + 1e-9) * rules.GRID
    for i in range(count):
        contact(cell, round(first + i * PITCH, 6), HEIGHT / 2)
    cell.box("li1", 0, 0, length, HEIGHT)
    cell.port("b", cell.box("met1", 0, 0, length, HEIGHT))
    e = rules.NSD_PSD_5A
    cell.box(IMPLANT[kind], -e, -e, round(length + e, 6), round(HEIGHT + e, 6))
    return cell
