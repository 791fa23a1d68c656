from __future__ import annotations

import math
from collections.abc import Sequence

from ..layout import Cell, LayoutError
from ..layout.cell import DBU, snap_up
from ..primitives import mos, mos_cells, ring
from ..primitives.mos import MosSize
from ..tech import layer, rules

UNIT_FINGERS = 2                    # S G D G S
DUMMY = "d"                         # a dummy finger's letter in a pattern
RING = {"nfet_01v8_lvt": "p", "pfet_01v8_lvt": "n"}
HALF = rules.LICON_1 / 2
BAR = mos.BAR                       # met1 bar height (holds a via, via.5a)
GAP = mos.BAR_GAP                   # m1.2 between bars

__all__ = ["DUMMY", "RING", "UNIT_FINGERS", "check_count", "check_model", "draw_row", "fingers", "ringed",
           "spread"]


def check_model(model: str, w: float, l: float) -> None:
    """The model is one of the lvt pair, W and L legal for it and on the grid (MosSize.check)."""
    if model not in RING:
        raise LayoutError(f"unknown model {model!r}: a composite is drawn in {sorted(RING)}")
    MosSize(model, w, l, 1).check()


def check_count(what: str, value) -> None:
    """A unit count is a whole number >= 1 (a bool is not one)."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{what} {value!r} must be a whole number >= 1")


def spread(many: str, few: str, n_many: int, n_few: int) -> str:
    """n_few units of `few` spread evenly among n_many of `many`, one letter a unit; a palindrome where one exists."""
    if n_few > n_many:
        raise LayoutError(f"spread: {n_few} units of {few!r} cannot be spread among {n_many}")
    total = n_many + n_few
    middle = (total - 1) / 2
    letters = [many] * total
    for k in range(n_few):
        place = (2 * k + 1) * total / (2 * n_few) - 0.5
        snapped = math.ceil(place - 1e-9) if place < middle - 1e-9 else math.floor(place + 1e-9)
        letters[snapped] = few
    assert letters.count(few) == n_few
    return "".join(letters)


def fingers(units: str) -> str:
    """The finger pattern of a unit pattern: a dummy at each end, two fingers a unit."""
    return DUMMY + "".join(u * UNIT_FINGERS for u in units) + DUMMY


def _even(x0: float, x1: float) -> tuple[float, float]:
    """x0, x1 with x1 moved out a grid step where needed so the box's centre (a label's point) is on the grid."""
    if round((x1 - x0) / rules.GRID) % 2:
        x1 = round(x1 + rules.GRID, 6)
    return x0, x1


def _centre(g: float, l: float) -> float:
    """The gate's middle, snapped down to the grid (an L of an odd number of grid steps)."""
    return round(math.floor((g + l / 2) / rules.GRID + 1e-9) * rules.GRID, 6)


def draw_row(layout, name: str, model: str, w: float, l: float, units: str, drain: dict[str, str],
             gate: dict[str, str], diff_bars: Sequence[str], gate_bars: Sequence[str], source: str = "s",
             diode: str | None = None) -> Cell:
    """One row of units with a dummy at each end; ports on the met1 bars.

    units: a letter a unit, left to right; diff_bars and gate_bars: nets, nearest the row
    first; diode: a net nearest on both sides, joined drain to gate."""
    check_model(model, w, l)
    if not units:
        raise LayoutError("a row needs at least one unit")
    if set(diff_bars) != {drain[u] for u in units} | {source} or len(set(diff_bars)) != len(diff_bars):
        raise LayoutError(f"diffusion bars {list(diff_bars)} must name each drain net and {source!r} once")
    if set(gate_bars) != {gate[u] for u in units} or len(set(gate_bars)) != len(gate_bars):
        raise LayoutError(f"gate bars {list(gate_bars)} must name each gate net once")
    if diode is not None and (diff_bars[0] != diode or gate_bars[0] != diode):
        raise LayoutError(f"diode net {diode!r} must be the nearest diffusion bar and the nearest gate bar")
    pattern = fingers(units)
    gate_nets = [source if f == DUMMY else gate[f] for f in pattern]
    regions = [source, source]
    for u in units:
        regions += [drain[u], source]
    regions.append(source)
    implant = mos.KINDS[model][0]
    cell = Cell(layout, name)
    cell.pattern = pattern
    nf = len(pattern)
    gx = [round(mos.END + i * (l + mos.MID), 6) for i in range(nf)]
    width = round(2 * mos.END + nf * l + (nf - 1) * mos.MID, 6)
    cell.box("diff", 0, 0, width, w)
    centres = [round(rules.LICON_5C + HALF, 6)]
    centres += [round(g + l + mos.MID / 2, 6) for g in gx[:-1]]
    centres += [round(width - rules.LICON_5C - HALF, 6)]
    ys = mos._contacts(w)
    stripe_top = round(ys[-1] + HALF + rules.LI_5, 6)
    # Poly contact rows
    p0 = round(w + mos.POLY_BAR_Y, 6)
    c0 = round(p0 + rules.LICON_8, 6)
    c1 = round(c0 + rules.LICON_1, 6)
    p1 = round(c1 + rules.LICON_8, 6)
    # Bars: diffusion down, gates up
    dbar = {net: (round(-k * (BAR + GAP) - BAR, 6), round(-k * (BAR + GAP), 6)) for k, net in enumerate(diff_bars)}
    gbar = {gate_bars[0]: (round(c0 - rules.M1_5, 6), round(c1 + rules.M1_5, 6))}
    top = gbar[gate_bars[0]][1]
    for net in gate_bars[1:]:
        gbar[net] = (round(top + GAP, 6), round(top + GAP + BAR, 6))
        top = gbar[net][1]
    tied = {0: 0, nf - 1: nf}       # dummy gate -> the end region its li1 joins
    for i, (cx, net) in enumerate(zip(centres, regions)):
        for cy in ys:
            cell.box("licon1", round(cx - HALF, 6), round(cy - HALF, 6), round(cx + HALF, 6), round(cy + HALF, 6))
        mid = round(sum(dbar[net]) / 2, 6)
        high = c1 if i in tied.values() else stripe_top
        cell.box("li1", round(cx - HALF, 6), round(mid - rules.CT_1 / 2, 6), round(cx + HALF, 6), high)
        cell.box("mcon", round(cx - HALF, 6), round(mid - rules.CT_1 / 2, 6), round(cx + HALF, 6),
                 round(mid + rules.CT_1 / 2, 6))
    for net in diff_bars:
        xs = [cx for cx, n in zip(centres, regions) if n == net]
        x0, x1 = _even(round(xs[0] - HALF - rules.M1_5, 6), round(xs[-1] + HALF + rules.M1_5, 6))
        box = cell.box("met1", x0, dbar[net][0], x1, dbar[net][1])
        cell.port(net, box)
    pad = HALF + rules.LI_5          # li.5: 0.08 past the poly contact in x
    gc = [_centre(g, l) for g in gx]
    for i, (g, cx, net) in enumerate(zip(gx, gc, gate_nets)):
        cell.box("poly", g, -rules.POLY_8, round(g + l, 6), p1)
        cell.box("licon1", round(cx - HALF, 6), c0, round(cx + HALF, 6), c1)
        if i in tied:
            end = centres[tied[i]]
            x0, x1 = (round(end - HALF, 6), round(cx + pad, 6)) if i == 0 else (round(cx - pad, 6), round(end + HALF, 6))
            cell.box("li1", x0, c0, x1, c1)
            continue
        cell.box("li1", round(cx - pad, 6), c0, round(cx + pad, 6), c1)
        if net == gate_bars[0]:
            cell.box("mcon", round(cx - HALF, 6), c0, round(cx + HALF, 6), c1)
        else:
            mid = round(sum(gbar[net]) / 2, 6)
            cell.box("li1", round(cx - HALF, 6), c0, round(cx + HALF, 6), round(mid + rules.CT_1 / 2, 6))
            cell.box("mcon", round(cx - HALF, 6), round(mid - rules.CT_1 / 2, 6), round(cx + HALF, 6),
                     round(mid + rules.CT_1 / 2, 6))
    for net in gate_bars:
        xs = [cx for cx, n, f in zip(gc, gate_nets, pattern) if n == net and f != DUMMY]
        x0, x1 = _even(round(xs[0] - HALF - rules.M1_5, 6), round(xs[-1] + HALF + rules.M1_5, 6))
        box = cell.box("met1", x0, gbar[net][0], x1, gbar[net][1])
        cell.port(net, box)
    if diode is not None:
        for cx, net in zip(centres, regions):
            if net == diode:
                cell.box("met1", round(cx - HALF - rules.M1_5, 6), dbar[diode][0], round(cx + HALF + rules.M1_5, 6),
                         gbar[diode][1])
    # npc over every poly contact (licon.15), one box so no npc.2 gap arises between gates.
    cell.box("npc", round(gc[0] - HALF - rules.LICON_15, 6), round(c0 - rules.LICON_15, 6),
             round(gc[-1] + HALF + rules.LICON_15, 6), round(c1 + rules.LICON_15, 6))
    e, v = rules.NSD_PSD_5A, rules.LVTN_4B
    cell.box(implant, -e, -e, round(width + e, 6), round(w + e, 6))
    cell.box("lvtn", -v, -v, round(width + v, 6), round(w + v, 6))
    return cell


def _diff_box(row: Cell) -> tuple[float, float, float, float]:
    box = row.cell.bbox_per_layer(row.layout.layer(*layer("diff")))
    return tuple(round(v * DBU, 3) for v in (box.left, box.bottom, box.right, box.top))


def ringed(layout, name: str, row: Cell, model: str, ports: Sequence[str]) -> Cell:
    """The row at no move inside its guard ring; ports: the row's named, b or w from the ring."""
    cell = Cell(layout, name)
    placed = cell.place(row, 0.0, 0.0)
    x0, y0, x1, y1 = (round(v, 3) for v in row.bbox())
    c = mos_cells.CLEAR
    inner = (-snap_up(-x0 + c), -snap_up(-y0 + c), snap_up(x1 + c), snap_up(y1 + c))
    kind = RING[model]
    ring_cell, decl = ring.draw(layout, f"{name}_ring", kind, inner, guards=[row.name], guarded=_diff_box(row))
    rung = cell.place(ring_cell, 0.0, 0.0)
    well = ring.PORT[kind]
    for port in ports:
        cell.port(port, rung.port(well) if port == well else placed.port(port))
    cell.rings = [decl]
    cell.pattern = row.pattern
    return cell
