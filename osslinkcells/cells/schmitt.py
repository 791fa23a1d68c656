from __future__ import annotations

import math

from ..layout import Box, Cell, LayoutError, via_stack
from ..primitives import mos
from ..tech import rules
from . import rows

PORTS = ["sin", "bpsk", "vdd", "vss"]
KEYS = ("n1", "n2", "n3", "p1", "p2", "p3")

# Stack overlap: the two devices' end contact columns coincide
SHARE = round(2 * rules.LICON_5C + rules.LICON_1, 6)
assert abs(2 * mos.END - SHARE - mos.MID) < 1e-9   # the shared region is exactly MID wide


def _check(sizes: dict) -> None:
    """Refuses a missing size, a second finger, or two widths in one stack (one strip)."""
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise LayoutError(f"schmitt: size(s) {', '.join(missing)} missing; the cell needs {', '.join(KEYS)}")
    for key in KEYS:
        size = sizes[key]
        size.check()
        if size.fingers != 1:
            raise LayoutError(f"schmitt: {key} has {size.fingers} fingers; this layout draws one finger per device")
    for lower, upper, what in (("n1", "n2", "nfet"), ("p1", "p2", "pfet")):
        a, b = sizes[lower].w, sizes[upper].w
        if abs(a - b) > 1e-9:
            raise LayoutError(f"schmitt: the {what} stack shares one diffusion strip, so {lower} and {upper} "
                              f"need the same width; got {a:g} and {b:g} um")


def _stack(frame: rows.Rows, cell: Cell, name: str, lower: mos.MosSize, upper: mos.MosSize, x: float, kind: str):
    """Two devices on one strip: rail | lower | middle | upper | bpsk, the middle on the near straps."""
    place = frame.nfet if kind == "n" else frame.pfet
    first = place(cell, f"{name}1", lower, x, near="d")
    second = place(cell, f"{name}2", upper, round(x + rows.device_width(lower) - SHARE, 6), near="s")
    return first, second


def _edge_strip(cell: Cell, bar: Box, rail: Box, side: str) -> Box:
    """A met1 strip BAR wide beside a device from its outer strap to the far rail."""
    if side == "right":
        x0, x1 = bar.x1, round(bar.x1 + mos.BAR, 6)
        cell.box("met1", bar.x0, bar.y0, x1, bar.y1)
    else:
        x0, x1 = round(bar.x0 - mos.BAR, 6), bar.x0
        cell.box("met1", x0, bar.y0, bar.x1, bar.y1)
    y0, y1 = (bar.y0, rail.y0) if rail.y0 >= bar.y1 else (rail.y1, bar.y1)
    return cell.box("met1", x0, y0, x1, y1)


def _on_grid(v: float) -> float:
    """A bar's centre snapped down to the grid (x.1b): a bar of an odd number of grid steps has it between two."""
    return round(math.floor(v / rules.GRID + 1e-6) * rules.GRID, 6)


def _join_gates(cell: Cell, a: Box, b: Box) -> Box:
    """met1 across the MID region between the two gate bars of a stack (same y)."""
    return cell.box("met1", a.x0, a.y0, b.x1, a.y1)


def draw(layout, sizes: dict, name: str = "schmitt") -> Cell:
    _check(sizes)
    n1, n2, n3, p1, p2, p3 = (sizes[k] for k in KEYS)
    cell = Cell(layout, name)
    frame = rows.Rows(max(n1.w, n3.w), max(p1.w, p3.w))
    x_stack = round(rows.device_width(p3) + rows.COLUMN_GAP, 6)
    mn1, mn2 = _stack(frame, cell, f"{name}_mn", n1, n2, x_stack, "n")
    mp1, mp2 = _stack(frame, cell, f"{name}_mp", p1, p2, x_stack, "p")
    stack_end = max(mn2.dx + rows.device_width(n2), mp2.dx + rows.device_width(p2))
    mp3 = frame.pfet(cell, f"{name}_mp3", p3, 0.0, near="d")       # s = vss (outer), d = xp (near)
    mn3 = frame.nfet(cell, f"{name}_mn3", n3, round(stack_end + rows.COLUMN_GAP, 6), near="s")  # s = xn, d = vdd
    # Rails under the edge strips
    left = round(mp3.port("s").x0 - mos.BAR, 6)
    right = round(mn3.port("d").x1 + mos.BAR, 6)
    vss, vdd = frame.rails(cell, left, right)
    rows.jumper(cell, mn1.port("s"), vss)
    rows.jumper(cell, mp1.port("s"), vdd)
    _edge_strip(cell, mn3.port("d"), vdd, "right")
    _edge_strip(cell, mp3.port("s"), vss, "left")
    # Middle nodes xn, xp
    rows.join_horizontal(cell, mn1.port("d"), mn3.port("s"))
    rows.join_horizontal(cell, mp3.port("d"), mp1.port("d"))
    # sin: four input gates
    n_gate = _join_gates(cell, mn1.port("g"), mn2.port("g"))
    p_gate = _join_gates(cell, mp1.port("g"), mp2.port("g"))
    sin = rows.join_vertical(cell, n_gate, p_gate)
    # bpsk tree in met2
    x_b = rows.drain_x(mn2, n2)
    bpsk = rows.met2_link(cell, (x_b, mn2.port("d").cy), (rows.drain_x(mp2, p2), mp2.port("d").cy))
    for device in (mn3, mp3):
        gate = device.port("g")
        cx, cy = _on_grid(gate.cx), _on_grid(gate.cy)
        pad = via_stack(cell, "met1", "met2", cx, cy)["met2"]
        x0, x1 = sorted((cx, x_b))
        h = pad.height / 2
        cell.box("met2", round(x0 - h, 6), round(cy - h, 6), round(x1 + h, 6), round(cy + h, 6))
    cell.port("sin", sin)
    cell.port("bpsk", bpsk)
    cell.port("vdd", vdd)
    cell.port("vss", vss)
    return cell
