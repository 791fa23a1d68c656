from __future__ import annotations

from ..layout import Cell
from . import rows

PORTS = ["in", "out", "vdd", "vss"]


def draw(layout, sizes: dict, name: str = "inv") -> Cell:
    n, p = sizes["n"], sizes["p"]
    cell = Cell(layout, name)
    frame = rows.Rows(n.w, p.w)
    mn = frame.nfet(cell, f"{name}_mn", n, 0.0, near="d")
    mp = frame.pfet(cell, f"{name}_mp", p, 0.0, near="d")
    width = max(rows.device_width(n), rows.device_width(p))
    vss, vdd = frame.rails(cell, -rows.MARGIN, round(width + rows.MARGIN, 6))
    rows.jumper(cell, mn.port("s"), vss)
    rows.jumper(cell, mp.port("s"), vdd)
    gate = rows.join_vertical(cell, mn.port("g"), mp.port("g"))
    out = rows.met2_link(cell, (rows.drain_x(mn, n), mn.port("d").cy), (rows.drain_x(mp, p), mp.port("d").cy))
    cell.port("in", gate)
    cell.port("out", out)
    cell.port("vdd", vdd)
    cell.port("vss", vss)
    return cell
