from __future__ import annotations

from ..layout import Cell
from . import rows

PORTS = ["in", "out", "vbias", "vdd", "vss"]


def draw(layout, sizes: dict, name: str = "clinv") -> Cell:
    n, p, lim = sizes["n"], sizes["p"], sizes["lim"]
    cell = Cell(layout, name)
    frame = rows.Rows(n.w, max(p.w, lim.w))
    x_inv = round(rows.device_width(lim) + rows.COLUMN_GAP, 6)
    ml = frame.pfet(cell, f"{name}_ml", lim, 0.0, near="d")          # s = vdd (outer), d = mid (near)
    mp = frame.pfet(cell, f"{name}_mp", p, x_inv, near="s")          # s = mid (near), d = out (outer)
    mn = frame.nfet(cell, f"{name}_mn", n, x_inv, near="d")          # d = out (near), s = vss (outer)
    right = round(x_inv + max(rows.device_width(n), rows.device_width(p)), 6)
    vss, vdd = frame.rails(cell, -rows.MARGIN, round(right + rows.MARGIN, 6))
    rows.jumper(cell, mn.port("s"), vss)
    rows.jumper(cell, ml.port("s"), vdd)
    rows.join_horizontal(cell, ml.port("d"), mp.port("s"))
    gate = rows.join_vertical(cell, mn.port("g"), mp.port("g"))
    out = rows.met2_link(cell, (rows.drain_x(mn, n), mn.port("d").cy), (rows.drain_x(mp, p), mp.port("d").cy))
    cell.port("in", gate)
    cell.port("out", out)
    cell.port("vbias", ml.port("g"))
    cell.port("vdd", vdd)
    cell.port("vss", vss)
    return cell
