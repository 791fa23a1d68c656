from __future__ import annotations

import dataclasses
import math

from ..layout import Box, Cell, LayoutError, Placed, via_stack
from ..layout.cell import snap_up
from ..primitives import mos
from ..tech import rules
from . import rows

PORTS = ["d", "clk", "q", "vdd", "vss"]

# Columns left to right: ("inv", gate, out) or ("gate", left, right, nfet gate, pfet gate)
COLUMNS = (
    ("inv", "clk", "clkb"),
    ("inv", "clkb", "clkp"),
    ("gate", "d", "m1", "clkp", "clkb"),      # master input, clk high
    ("inv", "m1", "m2"),
    ("inv", "m2", "mf"),
    ("gate", "mf", "m1", "clkb", "clkp"),     # master feedback, clk low
    ("gate", "m2", "s1", "clkb", "clkp"),     # slave input, clk low
    ("inv", "s1", "s2"),
    ("inv", "s2", "sf"),
    ("gate", "sf", "s1", "clkp", "clkb"),     # slave feedback, clk high
    ("inv", "s1", "q"),
)
TRACKS = {"m1": "n", "s1": "n", "m2": "p"}    # met2 track side per net
CLKB, CLKP = "clkb", "clkp"                   # met2 band, met3 band

VIA_PAD = snap_up(rules.VIA_1A + 2 * rules.VIA_5A)      # met1/met2 pad of a via (via.5a, m2.5)
STACK_PAD = snap_up(rules.VIA2_1A + 2 * rules.VIA2_4A)  # met2 pad under a via2 (via2.4a)
MET3_PAD = snap_up(rules.VIA2_1A + 2 * rules.M3_4)      # met3 pad over a via2 (m3.4)
# Track centre to gate bar centre
TRACK_OFFSET = snap_up(STACK_PAD / 2 + rules.M2_2 + VIA_PAD / 2)
assert mos.END - rules.M1_1 >= rules.M1_2 - 1e-9        # an edge line passes the gate bar by m1.2


@dataclasses.dataclass
class Column:
    spec: tuple
    x: float
    mn: Placed
    mp: Placed
    left: Box | None = None       # met1 edge lines
    right: Box | None = None
    left_bars: dict | None = None  # straps each line joins, by row
    right_bars: dict | None = None

    @property
    def kind(self) -> str:
        return self.spec[0]

    @property
    def gate_net(self) -> str | None:
        return self.spec[1] if self.kind == "inv" else None

    @property
    def left_net(self) -> str | None:
        return self.spec[1] if self.kind == "gate" else None

    @property
    def right_net(self) -> str:
        return self.spec[2]


def _check(sizes: dict) -> None:
    n, p = sizes["n"], sizes["p"]
    for size in (n, p):
        size.check()
        if size.fingers != 1:
            raise LayoutError(f"dff draws one finger per device, got {size.fingers} fingers of {size.model} "
                              "(a second finger puts a source stripe where a column's edge line runs)")
    if abs(n.l - p.l) > 1e-9:
        raise LayoutError(f"dff needs equal n and p gate lengths (n {n.l} um, p {p.l} um): the edge lines "
                          "run straight past both gate bars and an inverter's gate bars join straight")


def draw(layout, sizes: dict, name: str = "dff") -> Cell:
    _check(sizes)
    n, p = sizes["n"], sizes["p"]
    cell = Cell(layout, name)
    frame = rows.Rows(n.w, p.w)
    nfet = mos.draw(layout, f"{name}_mn", n, near="d")
    pfet = mos.draw(layout, f"{name}_mp", p, near="d")
    width = rows.device_width(n)
    pitch = round(width + rows.COLUMN_GAP, 6)
    cols = []
    for i, spec in enumerate(COLUMNS):
        x = round(i * pitch, 6)
        cols.append(Column(spec, x, cell.place(nfet, x, frame.y_n), cell.place(pfet, x, frame.y_p, mirror_y=True)))
    right_end = round(cols[-1].x + width, 6)
    vss, vdd = frame.rails(cell, -rows.MARGIN, round(right_end + rows.MARGIN, 6))

    # Heights of bars, gap, tracks
    gn, gp = cols[0].mn.port("g"), cols[0].mp.port("g")
    y_level = {"n": gn.cy, "p": gp.cy}
    gap = (gn.y1, gp.y0)
    y_track = {"n": round(gn.cy - TRACK_OFFSET, 6), "p": round(gp.cy + TRACK_OFFSET, 6)}

    gate_join: dict[int, Box] = {}
    for i, col in enumerate(cols):
        nd, pd = col.mn.port("d"), col.mp.port("d")
        col.right = cell.box("met1", round(col.x + width - rules.M1_1, 6), nd.y0, round(col.x + width, 6), pd.y1)
        col.right_bars = {"n": nd, "p": pd}
        if col.kind == "inv":
            rows.jumper(cell, col.mn.port("s"), vss)
            rows.jumper(cell, col.mp.port("s"), vdd)
            gate_join[i] = rows.join_vertical(cell, col.mn.port("g"), col.mp.port("g"))
        else:
            ns, ps = col.mn.port("s"), col.mp.port("s")
            col.left = cell.box("met1", col.x, ns.y0, round(col.x + rules.M1_1, 6), ps.y1)
            col.left_bars = {"n": ns, "p": ps}

    # Stubs to the next column
    for i in range(len(cols) - 1):
        here, there = cols[i], cols[i + 1]
        if there.gate_net == here.right_net:
            cell.box("met1", here.right.x0, gap[0], gate_join[i + 1].x1, gap[1])
        elif there.left_net == here.right_net:
            cell.box("met1", here.right.x0, gap[0], there.left.x1, gap[1])

    # met2 tracks
    bands: dict[str, list[tuple[float, float]]] = {"n": [], "p": []}
    for net, row in TRACKS.items():
        ends = sorted((line.cx, bars[row]) for col in cols
                      for line, bars, line_net in ((col.left, col.left_bars, col.left_net),
                                                   (col.right, col.right_bars, col.right_net))
                      if line_net == net)
        if len(ends) < 2:
            raise LayoutError(f"dff: net {net} has {len(ends)} edge line(s); a track joins two or more")
        y = y_track[row]
        for x, bar in ends:
            pad = via_stack(cell, "met1", "met2", x, y)["met1"]
            _fill_notch(cell, pad, bar)
        xs = [x for x, _ in ends]
        x0, x1 = round(xs[0] - VIA_PAD / 2, 6), round(xs[-1] + VIA_PAD / 2, 6)
        for a, b in bands[row]:
            if x0 < b + rules.M2_2 and a < x1 + rules.M2_2:
                raise LayoutError(f"dff: the met2 track of {net} runs into another on the {row} side")
        bands[row].append((x0, x1))
        cell.box("met2", x0, round(y - VIA_PAD / 2, 6), x1, round(y + VIA_PAD / 2, 6))

    _clocks(cell, cols, y_level)

    cell.port("d", next(col.left for col in cols if col.left_net == "d"))
    cell.port("clk", next(gate_join[i] for i, col in enumerate(cols) if col.gate_net == "clk"))
    cell.port("q", next(col.right for col in cols if col.right_net == "q"))
    cell.port("vdd", vdd)
    cell.port("vss", vss)
    return cell


def _fill_notch(cell: Cell, pad: Box, bar: Box) -> None:
    """met1 over a gap under m1.2 between a via pad and the strap below it, which would be a notch."""
    x0, x1 = max(pad.x0, bar.x0), min(pad.x1, bar.x1)
    y0, y1 = (bar.y1, pad.y0) if bar.y1 <= pad.y0 else (pad.y1, bar.y0)
    if x1 > x0 and 0 < y1 - y0 < rules.M1_2 - 1e-9:
        cell.box("met1", x0, y0, x1, y1)


def _clocks(cell: Cell, cols: list[Column], y_level: dict[str, float]) -> None:
    """The clkb band in met2 and the clkp band in met3, with their vias to the gate bars."""
    gates = [(i, col) for i, col in enumerate(cols) if col.kind == "gate"]
    driver = next(i for i, col in enumerate(cols) if col.kind == "inv" and col.right_net == CLKP)
    if cols[driver].gate_net != CLKB:
        raise LayoutError("dff: the clkp inverter must take clkb, where the clkb band starts")

    def centre(col: Column) -> float:
        """The gate's middle, snapped down to the grid as mos.draw puts its contact."""
        mid = col.x + mos.END + col.mn.child.port_box("g").width / 2
        return round(math.floor(mid / rules.GRID + 1e-9) * rules.GRID, 6)

    def side_of_clkb(col: Column) -> str:
        """The row whose gate bar of this transmission gate takes clkb."""
        return "n" if col.spec[3] == CLKB else "p"

    level = side_of_clkb(gates[0][1])
    other = {"n": "p", "p": "n"}

    # clkb band corners
    x = centre(cols[driver])
    via_stack(cell, "met1", "met2", x, y_level[level])
    path = [(x, level)]
    for _, col in gates:
        side = side_of_clkb(col)
        if side != level:
            jog = round(col.x - rows.COLUMN_GAP / 2, 6)
            path += [(jog, level), (jog, side)]
            level = side
        x = centre(col)
        via_stack(cell, "met1", "met2", x, y_level[side])
        path.append((x, side))
    h = VIA_PAD / 2
    for (xa, la), (xb, lb) in zip(path, path[1:]):
        ya, yb = sorted((y_level[la], y_level[lb]))
        cell.box("met2", round(min(xa, xb) - h, 6), round(ya - h, 6), round(max(xa, xb) + h, 6), round(yb + h, 6))

    # clkp stacks; the driver's sits past its out line to keep m1.2 from its gate bar.
    first = side_of_clkb(gates[0][1])
    line = cols[driver].right
    spots = [(round(line.x0 + VIA_PAD / 2, 6), y_level[other[first]])]
    spots += [(centre(col), y_level[other[side_of_clkb(col)]]) for _, col in gates]
    for sx, sy in spots:
        via_stack(cell, "met1", "met3", sx, sy)
    m = MET3_PAD / 2
    xs = [sx for sx, _ in spots]
    cell.box("met3", round(min(xs) - m, 6), round(min(y_level.values()) - m, 6),
             round(max(xs) + m, 6), round(max(y_level.values()) + m, 6))
