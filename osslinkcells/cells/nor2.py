from __future__ import annotations

from ..layout import Box, Cell, LayoutError
from ..primitives import mos
from ..tech import rules
from . import rows

PORTS = ["a", "b", "y", "vdd", "vss"]

# Region nets left to right; None: the uncontacted node between series gates
N_REGIONS = ("vss", "y", "vss")
P_REGIONS = ("vdd", None, "y")


def strip_width(size: mos.MosSize) -> float:
    """Width of a strip of two single-finger gates."""
    return round(2 * mos.END + 2 * size.l + mos.MID, 6)


def _strip(layout, name: str, size: mos.MosSize, regions: tuple, near: str) -> Cell:
    """One strip of two gates (ports g0, g1) and a strap port per contacted net."""
    size.check()
    if size.fingers != 1:
        raise LayoutError(f"{name}: nor2 draws one finger per device, got {size.fingers} fingers "
                          "(a second finger of a and b would need crossing gate straps)")
    return mos.strip(layout, name, size, regions, near, joined=False)


def _contact_x(placed, index: int, size: mos.MosSize) -> float:
    """x of the contact column of region index (0 = left end) of a placed strip, not mirrored about y."""
    half = rules.LICON_1 / 2
    if index == 0:
        return round(placed.dx + rules.LICON_5C + half, 6)
    if index == 2:
        return round(placed.dx + strip_width(size) - rules.LICON_5C - half, 6)
    return round(placed.dx + mos.END + size.l + mos.MID / 2, 6)


def _gate_join(cell: Cell, lower: Box, upper: Box, net: str) -> Box:
    if min(lower.x1, upper.x1) - max(lower.x0, upper.x0) < rules.M1_1 - 1e-9:
        raise LayoutError(f"nor2: the gate bars of {net} overlap by less than m1.1 ({rules.M1_1} um); "
                          "the n and p gate lengths are too far apart for a straight strap")
    return rows.join_vertical(cell, lower, upper)


def draw(layout, sizes: dict, name: str = "nor2") -> Cell:
    n, p = sizes["n"], sizes["p"]
    cell = Cell(layout, name)
    frame = rows.Rows(n.w, p.w)
    sn = _strip(layout, f"{name}_mn", n, N_REGIONS, near="y")
    sp = _strip(layout, f"{name}_mp", p, P_REGIONS, near="y")
    mn = cell.place(sn, 0.0, frame.y_n)
    mp = cell.place(sp, 0.0, frame.y_p, mirror_y=True)
    width = max(strip_width(n), strip_width(p))
    vss, vdd = frame.rails(cell, -rows.MARGIN, round(width + rows.MARGIN, 6))
    rows.jumper(cell, mn.port("vss"), vss)
    rows.jumper(cell, mp.port("vdd"), vdd)
    a = _gate_join(cell, mn.port("g0"), mp.port("g0"), "a")
    b = _gate_join(cell, mn.port("g1"), mp.port("g1"), "b")
    y = rows.met2_link(cell, (_contact_x(mn, 1, n), mn.port("y").cy), (_contact_x(mp, 2, p), mp.port("y").cy))
    cell.port("a", a)
    cell.port("b", b)
    cell.port("y", y)
    cell.port("vdd", vdd)
    cell.port("vss", vss)
    return cell
